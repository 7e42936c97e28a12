# ------------------------------------------------------------------------------
# test_cost.py  CPU time and integration floor of the cost deck
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from flodex.converter import CODE_BITS
from flodex.cost import Run, floor_study, main, per_conversion, sndr_row

CASES = Path(__file__).parent / "cases"
LOG = (CASES / "cost_run.log").read_text()


def log(*groups):
    lines = ["Circuit: cost"]
    for tolerance, totals in groups:
        lines.append(f"cost run at reltol {tolerance}")
        for total in totals:
            lines += ["Doing analysis at TEMP = 27.000000", f"Total analysis time (seconds) = {total}"]
    return "\n".join(lines) + "\n"


# ==============================================================================
# CPU time
# ==============================================================================

def test_two_tolerances():
    # 10 s to 650 ns, 30 s to 1050 ns: 20 s for the long run less 10 s, two conversions
    costs = per_conversion(log(("1e-4", [10.0, 40.0]), ("3e-4", [48.0, 68.0])))
    assert costs["1e-4"] == pytest.approx(10.0)
    assert costs["3e-4"] == pytest.approx(6.0)


def test_order_of_tolerances_kept():
    costs = per_conversion(log(("3e-4", [8.0, 28.0]), ("1e-4", [38.0, 68.0])))
    assert list(costs) == ["3e-4", "1e-4"]
    assert costs["3e-4"] == pytest.approx(6.0)
    assert costs["1e-4"] == pytest.approx(10.0)


def test_missing_run_fails():
    with pytest.raises(ValueError, match="1 analysis times"):
        per_conversion(log(("1e-4", [10.0])))


def test_times_not_cumulative_fail():
    with pytest.raises(ValueError, match="not cumulative"):
        per_conversion(log(("1e-4", [40.0, 10.0])))


def test_no_tolerance_fails():
    with pytest.raises(ValueError, match="before any tolerance"):
        per_conversion("Total analysis time (seconds) = 3.0\n")


def test_garbled_time_fails():
    with pytest.raises(ValueError):
        per_conversion("cost run at reltol 1e-4\nTotal analysis time (seconds) = 1.2.3\n")


def test_four_settings_of_the_case_log():
    costs = per_conversion(LOG)
    assert list(costs) == ["1e-5", "3e-5", "1e-4", "3e-4"]
    assert [costs[key] for key in costs] == pytest.approx([100.0, 75.0, 20.0, 15.5])


# ==============================================================================
# Floor from readings
# ==============================================================================

GAIN = 4e-3
REFERENCE_RESIDUES = np.array([0.30, -0.20])

# Residue shifts against the reference, in LSB. The errors are
# 3e-5 (0.002, 0.001), 1e-4 (0.01, 0.03) and 3e-4 (-0.04, 0.01).
SHIFTS = {
    "1e-5": [0.0, 0.0],
    "3e-5": [0.002, 0.005],
    "1e-4": [0.01, 0.05],
    "3e-4": [-0.04, -0.07],
}


def run(shift, wrong=0, codes=(166, 166)):
    codes = np.array(codes)
    final = -(REFERENCE_RESIDUES + np.array(shift)) * GAIN
    return Run(codes, final - GAIN * (codes - 128), final, wrong)


def runs(shifts=SHIFTS, wrong=None):
    wrong = wrong or {}
    return {tolerance: run(shift, wrong.get(tolerance, 0)) for tolerance, shift in shifts.items()}


def test_known_residues_give_known_errors():
    gain, results = floor_study(LOG, runs(wrong={"3e-4": 1}), 64.0)
    assert gain == pytest.approx(GAIN, rel=1e-9)
    assert results["1e-5"]["residues"] == pytest.approx([0.30, -0.20], abs=1e-9)
    assert results["1e-4"]["residues"] == pytest.approx([0.31, -0.15], abs=1e-9)

    # A factor of 2 lost from the loop term gives 0.04, a swapped sign -0.01
    assert results["1e-4"]["errors"] == pytest.approx([0.01, 0.03], abs=1e-9)
    assert results["3e-4"]["errors"] == pytest.approx([-0.04, 0.01], abs=1e-9)
    assert results["3e-5"]["errors"] == pytest.approx([0.002, 0.001], abs=1e-9)

    assert results["3e-5"]["floor_db"] == pytest.approx(92.0793, abs=1e-3)
    assert results["1e-4"]["floor_db"] == pytest.approx(68.5575, abs=1e-3)
    assert results["3e-4"]["floor_db"] == pytest.approx(66.0587, abs=1e-3)
    assert results["1e-4"]["cpu_s"] == pytest.approx(20.0)


def test_verdicts():
    _, results = floor_study(LOG, runs(wrong={"3e-4": 1}), 64.0)
    assert [results[key]["passes"] for key in SHIFTS] == [True, True, False, False]
    assert [results[key]["within_mean"] for key in SHIFTS] == [True, True, True, True]
    assert results["3e-4"]["wrong"] == 1

    # Every error of 3e-5 is below the floor's bar, so a wrong decision alone fails it
    _, results = floor_study(LOG, runs(wrong={"3e-5": 2}), 64.0)
    assert not results["3e-5"]["passes"]


def test_floor_bar_follows_the_sndr_row():
    _, results = floor_study(LOG, runs(), 62.0)
    assert results["1e-4"]["passes"]
    assert not results["3e-4"]["passes"]


def test_worst_error_in_either_conversion():
    early = dict(SHIFTS, **{"1e-4": [0.06, 0.11]})
    late = dict(SHIFTS, **{"1e-4": [-0.01, 0.04]})
    _, first = floor_study(LOG, runs(early), 64.0)
    _, second = floor_study(LOG, runs(late), 64.0)
    assert first["1e-4"]["errors"] == pytest.approx([0.06, -0.01], abs=1e-9)
    assert second["1e-4"]["errors"] == pytest.approx([-0.01, 0.06], abs=1e-9)
    for results in (first, second):
        assert results["1e-4"]["worst"] == pytest.approx(0.06, abs=1e-9)
        assert results["1e-4"]["floor_db"] == pytest.approx(62.5369, abs=1e-3)
        assert not results["1e-4"]["within_mean"]


def test_gain_is_the_mean_of_the_reference_conversions():
    readings = runs()
    reference = readings["1e-5"]
    # 4 mV a code in conversion 1, 6 mV in conversion 2
    readings["1e-5"] = reference._replace(first=reference.first - np.array([0.0, 0.076]))
    gain, _ = floor_study(LOG, readings, 64.0)
    assert gain == pytest.approx(5e-3, rel=1e-9)


def test_desynchronised_logic_is_counted():
    _, results = floor_study(LOG, runs(), 64.0)
    assert [results[key]["behind"] for key in SHIFTS] == [1, 0, 0, 0]


def test_missing_setting_fails():
    cut = LOG[:LOG.index("cost run at reltol 3e-4")]
    with pytest.raises(ValueError, match="3e-4: not in the log"):
        floor_study(cut, runs(), 64.0)


def test_missing_readings_fail():
    readings = runs()
    del readings["3e-5"]
    with pytest.raises(ValueError, match="3e-5: no waveform"):
        floor_study(LOG, readings, 64.0)


def test_garbled_log_fails():
    with pytest.raises(ValueError):
        floor_study((CASES / "cost_garbled.log").read_text(), runs(), 64.0)


def test_wrong_xtrtol_fails():
    swapped = LOG.replace("cost run at reltol 3e-5 xtrtol 1", "cost run at reltol 3e-5 xtrtol 7")
    with pytest.raises(ValueError, match="xtrtol 7, need 1"):
        floor_study(swapped, runs(), 64.0)


def test_trtol_not_taken_fails():
    lost = LOG.replace("Override trtol to 7 for xspice 'A' devices\n", "", 1)
    with pytest.raises(ValueError, match="1e-4: trtol of the two runs"):
        floor_study(lost, runs(), 64.0)


def test_operating_point_fails():
    with pytest.raises(ValueError, match="operating point"):
        floor_study(LOG + "Transient op started\n", runs(), 64.0)


def test_mid_scale_reference_code_fails():
    readings = runs()
    readings["1e-5"] = run([0.0, 0.0], codes=(166, 128))
    with pytest.raises(ValueError, match="no top-plate gain"):
        floor_study(LOG, readings, 64.0)


def test_sndr_row_of_the_specification(tmp_path):
    assert sndr_row() == 64.0
    other = tmp_path / "limits.toml"
    other.write_text('[[spec]]\nname = "sndr_stretch"\nmin = 70\n')
    with pytest.raises(ValueError, match="no single sndr row"):
        sndr_row(other)


# ==============================================================================
# Floor from waveform files
# ==============================================================================

VDD = 1.2
STEP = 0.1e-9
TIME = np.arange(600e-9, 1050e-9, STEP)
COLUMNS = ["xadc.clk_buf", "xadc.cmp_clk", "xadc.outp_buf", "xadc.outn_buf", "xadc.topp", "xadc.topn"]


def pulses(intervals, edge=100e-12):
    wave = np.zeros_like(TIME)
    for start, stop in intervals:
        rise = np.clip((TIME - start) / edge, 0, 1)
        fall = np.clip((stop - TIME) / edge, 0, 1)
        wave = np.maximum(wave, VDD * np.minimum(rise, fall))
    return wave


def write_run(path, shift, code=166, wrong_pulse=None):
    """Conversions 1 and 2 of the deck: bit trials at 50..120 ns, code valid at 145 ns."""
    starts = [450e-9 + 200e-9 * number for number in (1, 2)]
    trials = [start + 50e-9 + 10e-9 * bit for start in starts for bit in range(8)]
    final = -(REFERENCE_RESIDUES + np.array(shift)) * GAIN
    first = final - GAIN * (code - 128)

    # Top plates hold the first trial's input until the residue appears at 126 ns
    top = np.full_like(TIME, first[0])
    for index, start in enumerate(starts):
        top[TIME >= start + 40e-9] = first[index]
        top[TIME >= start + 126e-9] = final[index]

    columns = {
        "xadc.clk_buf": pulses([(10e-9 * k, 10e-9 * k + 5e-9) for k in range(60, 106)]),
        "xadc.cmp_clk": pulses([(trial, trial + 5e-9) for trial in trials]),
        "xadc.outp_buf": pulses([] if wrong_pulse is None else [(trials[wrong_pulse] + 1e-9, trials[wrong_pulse] + 5.5e-9)]),
        "xadc.outn_buf": np.zeros_like(TIME),
        "xadc.topp": top / 2,
        "xadc.topn": -top / 2,
        "valid": pulses([(start + 145e-9, start + 155e-9) for start in starts]),
    }
    for position, name in enumerate(CODE_BITS):
        level = VDD if code >> (7 - position) & 1 else 0.0
        columns[name] = np.where(TIME >= starts[0] + 144e-9, level, 0.0)

    names = ["time"] + COLUMNS + CODE_BITS + ["valid"]
    data = np.column_stack([TIME] + [columns[name] for name in names[1:]])
    header = " ".join(f"{name:>18}" for name in names)
    np.savetxt(path, data, fmt="%18.10e", header=header, comments="")


@pytest.fixture
def run_dir(tmp_path):
    (tmp_path / "run.log").write_text(LOG)
    for tolerance, shift in SHIFTS.items():
        write_run(tmp_path / f"cost_{tolerance}.txt", shift, wrong_pulse=3 if tolerance == "3e-4" else None)
    return tmp_path


def figures(text):
    return {name: float(value) for name, _, value in
            (line.partition(" = ") for line in text.splitlines() if " = " in line)}


def test_files_give_known_figures(run_dir, capsys):
    assert main(["--run-dir", str(run_dir), "--vdd", str(VDD)]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["top_plate_mv_per_code"] == pytest.approx(4.0, abs=1e-4)
    assert printed["residue1_lsb_1em5"] == pytest.approx(0.30, abs=1e-4)
    assert printed["residue2_lsb_1em5"] == pytest.approx(-0.20, abs=1e-4)
    assert printed["error1_lsb_1em4"] == pytest.approx(0.01, abs=1e-4)
    assert printed["error2_lsb_1em4"] == pytest.approx(0.03, abs=1e-4)
    assert printed["error1_lsb_3em4"] == pytest.approx(-0.04, abs=1e-4)
    assert printed["floor_db_1em4"] == pytest.approx(68.56, abs=0.01)
    assert printed["cpu_s_per_conversion_3em4"] == pytest.approx(15.5)
    assert printed["wrong_decisions_1em5"] == 0
    assert printed["wrong_decisions_3em4"] == 1
    assert [printed[f"passes_{key}"] for key in ("1em5", "3em5", "1em4", "3em4")] == [1, 1, 0, 0]
    assert "floor_db_1em5" not in printed


def test_missing_waveform_file_fails(run_dir, capsys):
    (run_dir / "cost_3e-5.txt").unlink()
    assert main(["--run-dir", str(run_dir), "--vdd", str(VDD)]) == 1
    assert "cost_3e-5.txt" in capsys.readouterr().err


def test_garbled_waveform_line_fails(run_dir, capsys):
    path = run_dir / "cost_1e-4.txt"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e-", "e-e", 1)
    path.write_text("\n".join(lines) + "\n")
    assert main(["--run-dir", str(run_dir), "--vdd", str(VDD)]) == 1
    assert "cost_1e-4.txt:501" in capsys.readouterr().err


def test_missing_column_fails(run_dir, capsys):
    path = run_dir / "cost_1e-5.txt"
    path.write_text(path.read_text().replace("xadc.outn_buf", "xadc.outn", 1))
    assert main(["--run-dir", str(run_dir), "--vdd", str(VDD)]) == 1
    assert "outn_buf" in capsys.readouterr().err
