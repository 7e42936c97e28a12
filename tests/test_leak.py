# ------------------------------------------------------------------------------
# test_leak.py  Tests of the top-plate leakage figures
# ------------------------------------------------------------------------------

import shutil
from pathlib import Path

import numpy as np
import pytest

from flodex import leak
from flodex.converter import DAC_BITS

CASES = Path(__file__).parent / "cases"

VDD = 1.2
GRID = 0.1e-9
PERIOD = 200e-9
VCM = 0.3
SWING = 0.5
VOLTS_PER_CODE = 7.5e-3
STEP_CODES = {"topp": 0xC0, "topn": 0x40}


# ==============================================================================
# Synthetic records
# ==============================================================================

def conversion(time, start, low_plate, loss_lsb, dip_v, step=True):
    """Plates and code of one conversion from start: a search, or a hold with one plate low.

    The low plate rises by loss_lsb codes from 50 to 124 ns and stays there until the
    DAC steps at 130 ns. It dips by dip_v from 45 to 46 ns and settles by 48 ns.
    """
    local = time - start
    inside = (local >= 0) & (local < PERIOD)
    plates = {"topp": np.full(time.size, VCM), "topn": np.full(time.size, VCM)}
    code = np.full(time.size, 0x80)
    conv = (local >= 45e-9) & (local < 145e-9)
    if low_plate is None:
        code[(local >= 55e-9) & (local < 155e-9)] = 0xC0
        return plates, code, conv, inside

    high_plate = "topn" if low_plate == "topp" else "topp"
    fraction = np.clip((local - 50e-9) / 74e-9, 0.0, 1.0)
    rise = loss_lsb * VOLTS_PER_CODE * fraction
    dip = dip_v * np.clip((48e-9 - local) / 2e-9, 0, 1)
    plates[low_plate] = np.where(conv, VCM - SWING + rise - dip, VCM)
    plates[high_plate] = np.where(conv, VCM + SWING, VCM)
    if step:
        stepped = (local >= 130e-9) & (local < 155e-9)
        code[stepped] = STEP_CODES[low_plate]
        jump = (STEP_CODES[low_plate] - 0x80) * VOLTS_PER_CODE / 2
        plates["topp"] = np.where(stepped & conv, plates["topp"] + jump, plates["topp"])
        plates["topn"] = np.where(stepped & conv, plates["topn"] - jump, plates["topn"])
    return plates, code, conv, inside


def write_run(folder, holds, step=True, drop=None, log="Simulation executed from .control section\n"):
    """A search, then one hold per (low plate, loss in LSB, dip in V) entry, in that order."""
    layout = [(None, 0.0, 0.0)] + list(holds)
    time = np.arange(0, len(layout) * PERIOD, GRID)
    table = {name: np.zeros(time.size) for name in ["topp", "topn", "conv"] + DAC_BITS}
    for index, (low_plate, loss_lsb, dip_v) in enumerate(layout):
        plates, code, conv, inside = conversion(time, index * PERIOD, low_plate, loss_lsb, dip_v,
                                                step)
        table["topp"][inside] = plates["topp"][inside]
        table["topn"][inside] = plates["topn"][inside]
        table["conv"][inside] = VDD * conv[inside]
        for position, name in enumerate(DAC_BITS):
            bit = 7 - position
            table[name][inside] = VDD * ((code[inside] >> bit) & 1)

    names = ["time"] + [name for name in table if name != drop]
    columns = [time] + [table[name] for name in names[1:]]
    lines = [" ".join(f"{name:<17}" for name in names)]
    lines += [" ".join(f"{value: .10e}" for value in row) for row in zip(*columns)]
    (folder / leak.TABLE_FILE).write_text("\n".join(lines) + "\n")
    (folder / leak.LOG_FILE).write_text(log)

    # kicked gates at -0.3 V, every other net at vcm
    kick = {name: np.full(time.size, VCM) for name in leak.KICK_COLUMNS[1:]}
    kick["vdd"] = np.full(time.size, VDD)
    for gate in leak.KICKED:
        kick[gate] = np.full(time.size, -0.3)
    lines = [" ".join(leak.KICK_COLUMNS)]
    lines += [" ".join(f"{value: .10e}" for value in row) for row in zip(time, *kick.values())]
    (folder / leak.KICK_FILE).write_text("\n".join(lines) + "\n")


def run(folder, capsys):
    status = leak.main(["--run-dir", str(folder), "--vdd", str(VDD)])
    out = capsys.readouterr().out
    printed = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    return status, {name: float(value) for name, value in printed.items()}


# ==============================================================================
# Known answers
# ==============================================================================

def test_known_loss_gives_its_lsb(tmp_path, capsys):
    write_run(tmp_path, [("topp", 1.5, 0.05), ("topn", 0.25, 0.03)])
    status, printed = run(tmp_path, capsys)
    assert status == 0
    assert printed["leak_p_lsb"] == pytest.approx(1.5, rel=1e-3)
    assert printed["leak_n_lsb"] == pytest.approx(0.25, rel=1e-3)
    assert printed["leak_lsb"] == pytest.approx(1.5, rel=1e-3)
    assert printed["plate_p_v"] == pytest.approx(VCM - SWING - 0.05, abs=1e-6)
    assert printed["plate_n_v"] == pytest.approx(VCM - SWING - 0.03, abs=1e-6)


def test_plate_that_gains_reads_negative(tmp_path, capsys):
    write_run(tmp_path, [("topp", -0.8, 0.0), ("topn", 0.3, 0.0)])
    status, printed = run(tmp_path, capsys)
    assert status == 0
    assert printed["leak_p_lsb"] == pytest.approx(-0.8, rel=1e-3)
    assert printed["leak_n_lsb"] == pytest.approx(0.3, rel=1e-3)
    assert printed["leak_lsb"] == pytest.approx(0.8, rel=1e-3)


@pytest.mark.parametrize("losses", [(1.5, 0.25), (0.25, 1.5)])
@pytest.mark.parametrize("order", [("topp", "topn"), ("topn", "topp")])
def test_worse_plate_is_picked(tmp_path, capsys, losses, order):
    by_plate = dict(zip(("topp", "topn"), losses))
    write_run(tmp_path, [(plate, by_plate[plate], 0.0) for plate in order])
    status, printed = run(tmp_path, capsys)
    assert status == 0
    assert printed["leak_p_lsb"] == pytest.approx(losses[0], rel=1e-3)
    assert printed["leak_n_lsb"] == pytest.approx(losses[1], rel=1e-3)
    assert printed["leak_lsb"] == pytest.approx(1.5, rel=1e-3)


def test_scale_comes_from_the_step(tmp_path):
    write_run(tmp_path, [("topp", 1.0, 0.0), ("topn", 1.0, 0.0)])
    p_hold, n_hold = leak.holds(leak.read_run(tmp_path), VDD)
    assert p_hold.volts_per_code == pytest.approx(VOLTS_PER_CODE, rel=1e-6)
    assert n_hold.volts_per_code == pytest.approx(VOLTS_PER_CODE, rel=1e-6)
    assert p_hold.step == pytest.approx(PERIOD + 130e-9, abs=GRID)


# ==============================================================================
# Inputs that must fail
# ==============================================================================

def assert_fails(folder, capsys):
    status, printed = run(folder, capsys)
    assert status != 0
    assert printed == {}


@pytest.mark.parametrize("column", ["topn", "conv", "dp6"])
def test_missing_column_fails(tmp_path, capsys, column):
    write_run(tmp_path, [("topp", 1.5, 0.0), ("topn", 0.25, 0.0)], drop=column)
    with pytest.raises(KeyError):
        leak.read_run(tmp_path)
    assert_fails(tmp_path, capsys)


def test_garbled_file_fails(tmp_path, capsys):
    shutil.copy(CASES / "leak_garbled.txt", tmp_path / leak.TABLE_FILE)
    (tmp_path / leak.LOG_FILE).write_text("")
    with pytest.raises(ValueError):
        leak.read_run(tmp_path)
    assert_fails(tmp_path, capsys)


def test_missing_table_fails(tmp_path, capsys):
    (tmp_path / leak.LOG_FILE).write_text("")
    assert_fails(tmp_path, capsys)


def test_known_run_prints_the_kick_stress(tmp_path, capsys):
    write_run(tmp_path, [("topp", 1.5, 0.05), ("topn", 0.25, 0.03)])
    status, printed = run(tmp_path, capsys)
    assert status == 0
    assert printed["kick_stress_v"] == pytest.approx(0.6, abs=1e-6)
    assert printed["kick_junction_v"] == pytest.approx(VDD + 0.3, abs=1e-6)


def test_missing_kick_table_fails(tmp_path, capsys):
    write_run(tmp_path, [("topp", 1.5, 0.05), ("topn", 0.25, 0.03)])
    (tmp_path / leak.KICK_FILE).unlink()
    status, printed = run(tmp_path, capsys)
    assert status != 0
    assert "leak_lsb" not in printed


def test_missing_log_fails(tmp_path, capsys):
    write_run(tmp_path, [("topp", 1.5, 0.0), ("topn", 0.25, 0.0)])
    (tmp_path / leak.LOG_FILE).unlink()
    assert_fails(tmp_path, capsys)


def test_operating_point_in_the_log_fails(tmp_path, capsys):
    write_run(tmp_path, [("topp", 1.5, 0.0), ("topn", 0.25, 0.0)],
              log="Transient op started\nTransient op finished successfully\n")
    assert_fails(tmp_path, capsys)


def test_record_without_the_step_fails(tmp_path, capsys):
    write_run(tmp_path, [("topp", 1.5, 0.0), ("topn", 0.25, 0.0)], step=False)
    with pytest.raises(ValueError, match="no DAC step"):
        leak.holds(leak.read_run(tmp_path), VDD)
    assert_fails(tmp_path, capsys)


@pytest.mark.parametrize("holds", [[("topp", 1.5, 0.0)], [("topn", 0.25, 0.0)],
                                   [("topp", 1.5, 0.0), ("topp", 0.25, 0.0)]])
def test_record_without_both_plates_fails(tmp_path, capsys, holds):
    write_run(tmp_path, holds)
    assert_fails(tmp_path, capsys)


def test_no_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(SystemExit) as stop:
        leak.main([])
    assert stop.value.code != 0


# ==============================================================================
# Stress on the kicked gates
# ==============================================================================

def kick_table(gate_level, plate_level, width, where=("xfilt.a_late", "topn")):
    """Every net at 0.3 V, vdd at VDD, and one gate and one terminal held at given levels."""
    time = np.arange(0, 100e-9, GRID)
    table = {name: np.full(time.size, 0.3) for name in leak.KICK_COLUMNS}
    table["time"] = time
    table["vdd"] = np.full(time.size, VDD)
    gate, terminal = where
    inside = (time >= 40e-9) & (time < 40e-9 + width)
    table[gate] = np.where(inside, gate_level, 0.3)
    table[terminal] = np.where(inside, plate_level, 0.3)
    return table


def test_held_stress_reads_gate_to_terminal():
    stress, where, junction = leak.kick_stress(kick_table(-0.4, 0.8, 5e-9))
    assert stress == pytest.approx(1.2, abs=1e-9)
    assert where == "xfilt.a_late to topn"
    assert junction == pytest.approx(VDD + 0.4, abs=1e-9)


def test_stress_shorter_than_the_hold_does_not_count():
    stress, _, _ = leak.kick_stress(kick_table(-0.4, 0.8, 0.6e-9))
    assert stress < 0.8


def test_worst_gate_is_picked_in_either_order():
    first = kick_table(-0.4, 0.8, 5e-9, ("xfilt.fb_on", "topp"))
    second = kick_table(-0.2, 0.8, 5e-9, ("xcdac.rsti", "topn"))
    for one, other in ((first, second), (second, first)):
        table = dict(one)
        for name in ("xcdac.rsti", "topn") if one is first else ("xfilt.fb_on", "topp"):
            table[name] = other[name]
        stress, where, _ = leak.kick_stress(table)
        assert stress == pytest.approx(1.2, abs=1e-9)
        assert where == "xfilt.fb_on to topp"


def test_gate_above_ground_and_skipped_spans_do_not_count():
    assert leak.kick_stress(kick_table(0.1, 1.2, 5e-9))[0] < 1.2
    stress, _, _ = leak.kick_stress(kick_table(-0.4, 0.8, 5e-9), skipped=[(35e-9, 50e-9)])
    assert stress < 1.0


def test_kick_table_without_a_gate_fails():
    table = kick_table(-0.4, 0.8, 5e-9)
    del table["xfilt.b_late"]
    with pytest.raises(KeyError):
        leak.kick_stress(table)
