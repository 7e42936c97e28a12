# ------------------------------------------------------------------------------
# test_ota_loop.py  Loop cuts and phase margins of the ota_loop bench
# ------------------------------------------------------------------------------

import shutil
from pathlib import Path

import numpy as np
import pytest

from flodex import ota_loop

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
STAND_IN = ["--header", str(CASES / "ota_loop_kit.cir"), "--bias", str(CASES / "ota_loop_bias.cir")]


def two_pole(gain, first_hz, second_hz):
    """Unity-gain frequency and phase margin of gain / ((1 + s/p1) (1 + s/p2))."""
    # |T| = 1 is a quadratic in x = f^2
    a = 1 / (first_hz * second_hz) ** 2
    b = 1 / first_hz ** 2 + 1 / second_hz ** 2
    x = (-b + np.sqrt(b * b - 4 * a * (1 - gain ** 2))) / (2 * a)
    crossing = np.sqrt(x)
    margin = 180 - np.degrees(np.arctan(crossing / first_hz) + np.arctan(crossing / second_hz))
    return crossing, margin


def printed_figures(text):
    found = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        found[name.strip()] = float(value)
    return found


def run(netlist, tmp_path, capsys):
    code = ota_loop.main(["--netlist", str(netlist), *STAND_IN, "--run-dir", str(tmp_path / "run")])
    captured = capsys.readouterr()
    return code, printed_figures(captured.out), captured.err


def ngspice():
    assert shutil.which("ngspice"), "ngspice is not on PATH"


# ==============================================================================
# Known answers through ngspice
# ==============================================================================
# The stand-in core has ideal two-pole loops whose second pole is the gate
# capacitance loading the 1 kOhm return, so a voltage injection alone would
# miss it. Every configuration gives the same loops.

def test_two_pole_loops_give_their_margins(tmp_path, capsys):
    ngspice()
    code, printed, errors = run(CASES / "ota_loop_two_pole.spice", tmp_path, capsys)
    assert code == 0, errors
    dm_hz, dm_margin = two_pole(100, 100e3, 10e6)
    cm_hz, cm_margin = two_pole(31.6228, 1e6, 50e6)
    assert dm_margin == pytest.approx(52.56, abs=0.01)
    for configuration in ota_loop.CONFIGURATIONS:
        assert printed[f"dm_phase_margin_{configuration}_deg"] == pytest.approx(dm_margin, abs=0.1)
        assert printed[f"cm_phase_margin_{configuration}_deg"] == pytest.approx(cm_margin, abs=0.1)
        assert printed[f"dm_ugf_{configuration}_mhz"] == pytest.approx(dm_hz / 1e6, rel=0.01)
        assert printed[f"cm_ugf_{configuration}_mhz"] == pytest.approx(cm_hz / 1e6, rel=0.01)
    assert printed["dm_phase_margin_deg"] == pytest.approx(dm_margin, abs=0.1)
    assert printed["cm_phase_margin_deg"] == pytest.approx(cm_margin, abs=0.1)
    assert printed["dc_gain_db"] == pytest.approx(40.0, abs=0.05)


def test_failed_configuration_prints_no_worst(tmp_path, capsys):
    ngspice()
    code, printed, errors = run(CASES / "ota_loop_int_fails.spice", tmp_path, capsys)
    assert code != 0
    assert "integration" in errors
    for loop in ("dm", "cm"):
        assert f"{loop}_phase_margin_reset_deg" in printed
        assert f"{loop}_phase_margin_drive_deg" in printed
        assert f"{loop}_phase_margin_integration_deg" not in printed
        assert f"{loop}_phase_margin_deg" not in printed


# ==============================================================================
# Loop cuts
# ==============================================================================

def changed_lines(path):
    _, _, _, lines = ota_loop.open_netlist(path.read_text())
    return {line.split()[0]: line.split() for line in lines}


def test_schematic_form_cuts_the_ota_input_and_cmfb_gates():
    devices = changed_lines(CASES / "ota_loop_schematic.spice")
    # xota's inp is sumn and its inn is sump
    assert devices["XMIP.xota"][1:5] == ["xota.foldp", "sumn_gate", "xota.tail", "xota.tail"]
    assert devices["XMIN.xota"][1:5] == ["xota.foldn", "sump_gate", "xota.tail", "xota.tail"]
    assert devices["XMQ.xota"][1:5] == ["xota.vload", "cmfb_gate", "vss", "vss"]

    # drains, sources and plates on the cut nets stay where they are
    assert devices["XMA3.xota"][1:5] == ["xota.cmfb", "xota.gatea", "xota.capa", "vss"]
    assert devices["XMFRP"][1:5] == ["sump", "rst_on", "outp", "vss"]
    assert devices["XCFP"][1:3] == ["sump", "outp"]
    assert devices["XW1"][1:3] == ["sump", "vss"]
    assert devices["XMOP.xota"][1:5] == ["outp", "xota.foldp", "vdd", "vdd"]
    assert devices["XMOP.xota"][-2:] == ["l=0.35u", "ng=2"]
    cut = [name for name, words in devices.items() if any(word.endswith("_gate") for word in words)]
    assert sorted(cut) == ["XMIN.xota", "XMIP.xota", "XMQ.xota"]


def test_flat_form_cuts_the_ota_input_and_cmfb_gates():
    text, ports, counts, lines = ota_loop.open_netlist((CASES / "ota_loop_flat.spice").read_text())
    devices = {line.split()[0]: line.split() for line in lines}
    assert devices["M$1"][1:5] == ["net7", "sumn_gate", "net3", "net3"]
    assert devices["M$2"][1:5] == ["net8", "sump_gate", "net3", "net3"]
    assert devices["X$3"][1:5] == ["net9", "cmfb_gate", "vss", "vss"]
    assert devices["M$1"][-1] == "PD=4.68U"

    assert devices["X$4"][1:5] == ["xota_cmfb", "net11", "net12", "vss"]
    assert devices["M$5"][1:5] == ["sump", "rst_on", "outp", "vss"]
    assert devices["C$9"][1:3] == ["sump", "vss"]
    assert devices["C$11"][1:3] == ["xota_cmfb", "vss"]
    cut = [name for name, words in devices.items() if any(word.endswith("_gate") for word in words)]
    assert sorted(cut) == ["M$1", "M$2", "X$3"]
    assert counts == {"sump": 1, "sumn": 1, "xota_cmfb": 1}
    assert ports[-8:] == ["sump", "sump_gate", "sumn", "sumn_gate", "xota_cmfb", "cmfb_gate", "outp", "outn"]
    assert text.startswith(".subckt flodex_filter_open topp topn vcm ibias frst rs int fb sel vdd vss ")


def test_project_schematic_cuts_the_input_pair_and_xmq():
    text = (ROOT / "spice/flodex_ota.spice").read_text() + (ROOT / "spice/flodex_filter.spice").read_text()
    _, _, counts, lines = ota_loop.open_netlist(text)
    cut = sorted(line.split()[0] for line in lines if "_gate " in line)
    assert cut == ["XMIN.xota", "XMIP.xota", "XMQ.xota"]
    assert counts == {"sump": 1, "sumn": 1, "xota.cmfb": 1}


@pytest.mark.parametrize("name, message", [
    ("ota_loop_garbled.spice", "has no .ends"),
    ("ota_loop_no_cmfb.spice", "named cmfb"),
    ("ota_loop_bias.cir", "no subcircuit flodex_filter"),
])
def test_unusable_netlist_fails(name, message, tmp_path, capsys):
    code, printed, errors = run(CASES / name, tmp_path, capsys)
    assert code != 0
    assert message in errors
    assert not printed


def test_missing_netlist_fails(tmp_path, capsys):
    code, printed, errors = run(tmp_path / "absent.spice", tmp_path, capsys)
    assert code != 0
    assert "no such file" in errors
    assert not printed


# ==============================================================================
# Margins and the worst of the configurations
# ==============================================================================

FREQUENCY = np.logspace(3, 10, ota_loop.POINTS)


def two_pole_gain(gain, first_hz, second_hz):
    return gain / ((1 + 1j * FREQUENCY / first_hz) * (1 + 1j * FREQUENCY / second_hz))


def test_margin_of_a_loop_that_starts_at_180_degrees():
    # one right-half-plane pole: the phase rises from -180 degrees
    loop = 100 / ((1j * FREQUENCY / 100e3 - 1) * (1 + 1j * FREQUENCY / 10e6))
    crossing, _ = two_pole(100, 100e3, 10e6)
    expected = np.degrees(np.arctan(crossing / 100e3) - np.arctan(crossing / 10e6))
    ugf, margin, low_db = ota_loop.margin(FREQUENCY, loop)
    assert ugf == pytest.approx(crossing, rel=0.01)
    assert margin == pytest.approx(expected, abs=0.1)
    assert low_db == pytest.approx(40.0, abs=0.01)


def test_loop_without_a_crossing_fails():
    with pytest.raises(ota_loop.MeasurementError):
        ota_loop.margin(FREQUENCY, two_pole_gain(0.5, 100e3, 10e6))
    with pytest.raises(ota_loop.MeasurementError):
        ota_loop.margin(FREQUENCY, np.full(FREQUENCY.size, 10.0 + 0j))


def write_wrdata(path, columns):
    names = " ".join(f"{name} {name}" for name, _ in columns)
    rows = [" frequency " + names]
    for index, frequency in enumerate(FREQUENCY):
        values = " ".join(f"{value[index].real:.12e} {value[index].imag:.12e}" for _, value in columns)
        rows.append(f" {frequency:.12e} {values}")
    path.write_text("\n".join(rows) + "\n")


def write_runs(folder, dm_loop, cm_loop):
    """The four runs of a configuration for the given loop gains, with the
    gate side loaded as much as the return side (A = 2 T)."""
    folder.mkdir(parents=True, exist_ok=True)
    for name, loop, drive in (("dm", dm_loop, 0.5), ("cm", cm_loop, 1.0)):
        forward = 2 * loop
        voltage_ratio = forward + 1
        current_ratio = forward + 1
        gate = drive / (1 + voltage_ratio)
        back = gate - drive
        current = drive * current_ratio / (1 + current_ratio)
        if name == "dm":
            write_wrdata(folder / "dm_voltage.txt", [("v(sump)", back), ("v(sumn)", -back),
                                                     ("v(sump_gate)", gate), ("v(sumn_gate)", -gate)])
            write_wrdata(folder / "dm_current.txt", [("i(vdp)", current), ("i(vdn)", -current)])
        else:
            write_wrdata(folder / "cm_voltage.txt", [("v(cmfb)", back), ("v(cmfb_gate)", gate)])
            write_wrdata(folder / "cm_current.txt", [("i(vcp)", current)])


@pytest.mark.parametrize("dm_poles, cm_poles", [
    ({"reset": 20e6, "integration": 5e6, "drive": 40e6}, {"reset": 60e6, "integration": 90e6, "drive": 30e6}),
    ({"reset": 5e6, "integration": 40e6, "drive": 20e6}, {"reset": 30e6, "integration": 60e6, "drive": 90e6}),
])
def test_worst_configuration_is_printed(dm_poles, cm_poles, tmp_path, monkeypatch):
    def simulate(configuration, run_dir, *rest):
        folder = Path(run_dir) / configuration
        write_runs(folder, two_pole_gain(100, 100e3, dm_poles[configuration]),
                   two_pole_gain(31.6228, 1e6, cm_poles[configuration]))
        return folder, [], {}

    monkeypatch.setattr(ota_loop, "simulate", simulate)
    printed, failures, notes = ota_loop.measure(tmp_path, "header", "bias", CASES / "ota_loop_flat.spice")
    assert failures == []
    figures = printed_figures("\n".join(printed))
    dm_expected = min(two_pole(100, 100e3, pole)[1] for pole in dm_poles.values())
    cm_expected = min(two_pole(31.6228, 1e6, pole)[1] for pole in cm_poles.values())
    assert figures["dm_phase_margin_deg"] == pytest.approx(dm_expected, abs=0.1)
    assert figures["cm_phase_margin_deg"] == pytest.approx(cm_expected, abs=0.1)
    for configuration, pole in dm_poles.items():
        expected = two_pole(100, 100e3, pole)[1]
        assert figures[f"dm_phase_margin_{configuration}_deg"] == pytest.approx(expected, abs=0.1)


def test_worst_of_nothing_or_a_gap_is_none():
    assert ota_loop.worst([]) is None
    assert ota_loop.worst([55.0, None, 70.0]) is None
    assert ota_loop.worst([61.0, 55.0]) == 55.0
    assert ota_loop.worst([55.0, 61.0]) == 55.0


def test_garbled_ac_file_fails():
    with pytest.raises(ota_loop.MeasurementError, match="unreadable number"):
        ota_loop.read_ac(CASES / "ota_loop_ac_garbled.txt", ["v(cmfb)", "v(cmfb_gate)"])


def test_short_ac_file_fails(tmp_path):
    lines = (CASES / "ota_loop_ac_garbled.txt").read_text().splitlines()
    (tmp_path / "short.txt").write_text("\n".join([lines[0], lines[1], lines[3]]) + "\n")
    with pytest.raises(ota_loop.MeasurementError, match="points"):
        ota_loop.read_ac(tmp_path / "short.txt", ["v(cmfb)", "v(cmfb_gate)"])


# ==============================================================================
# Operating-point attempts
# ==============================================================================

def fake_runs(fallbacks):
    """A simulate that falls back to a transient operating point on the first
    fallbacks[configuration] attempts of a configuration, and the starts it got."""
    seen = {}

    def simulate(configuration, run_dir, header, bias, opened, ports, internal, start=None, hold=True):
        seen.setdefault(configuration, []).append(start)
        folder = Path(run_dir) / configuration
        write_runs(folder, two_pole_gain(100, 100e3, 10e6), two_pole_gain(31.6228, 1e6, 50e6))
        if len(seen[configuration]) <= fallbacks.get(configuration, 0):
            return folder, ["Note: Transient op started"], {}
        return folder, [], {"vdd": 1.2, "outp": 0.29, "xfilter.xota.rst_on": 1.2}

    return simulate, seen


def test_fallback_is_run_again_from_integration(tmp_path, monkeypatch):
    simulate, seen = fake_runs({"reset": 1})
    monkeypatch.setattr(ota_loop, "simulate", simulate)
    printed, failures, notes = ota_loop.measure(tmp_path, "header", "bias", CASES / "ota_loop_flat.spice")
    assert failures == []
    assert notes == ["reset: operating point found on attempt 2"]
    # the table first, then the nodes of integration between the rails
    assert seen["reset"] == [None, {"outp": 0.29}]
    assert seen["drive"] == [None]
    assert "dm_phase_margin_deg" in printed_figures("\n".join(printed))


def test_fallback_on_every_attempt_prints_no_worst(tmp_path, monkeypatch):
    simulate, seen = fake_runs({"drive": 3, "reset": 5})
    monkeypatch.setattr(ota_loop, "simulate", simulate)
    printed, failures, notes = ota_loop.measure(tmp_path, "header", "bias", CASES / "ota_loop_flat.spice")
    assert len(seen["drive"]) == 3
    assert len(seen["reset"]) == 5
    assert any(failure.startswith("drive") for failure in failures)
    assert any(failure.startswith("reset") for failure in failures)
    figures = printed_figures("\n".join(printed))
    assert "dm_phase_margin_integration_deg" in figures
    assert "dm_phase_margin_drive_deg" not in figures
    assert "cm_phase_margin_reset_deg" not in figures
    assert "dm_phase_margin_deg" not in figures
    assert "cm_phase_margin_deg" not in figures
