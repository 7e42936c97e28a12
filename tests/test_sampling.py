# ------------------------------------------------------------------------------
# test_sampling.py  Tests of the sampling bench figures
# ------------------------------------------------------------------------------

import shutil
from pathlib import Path

import numpy as np
import pytest

from flodex import sampling

CASES = Path(__file__).parent / "cases"
SECOND = 2 * sampling.SIGNAL_BIN
THIRD = 3 * sampling.SIGNAL_BIN


def write_held(folder, held, period=sampling.PERIOD_S):
    times = 455e-9 + period * np.arange(held.size)
    lines = [" read_time       held"] + [f" {t:.10e} {v:.10e}" for t, v in zip(times, held)]
    (folder / sampling.HELD_FILE).write_text("\n".join(lines) + "\n")


def tone(k, amplitude, phase=0.3, n=sampling.CONVERSIONS):
    return amplitude * np.sin(2 * np.pi * k * np.arange(n) / n + phase)


def test_third_harmonic_at_minus_80_dbc(tmp_path, capsys):
    write_held(tmp_path, tone(sampling.SIGNAL_BIN, 0.8) + tone(THIRD, 0.8e-4, 1.1))
    assert sampling.main(["--run-dir", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["sfdr_db"]) == pytest.approx(80.0, abs=0.5)
    assert float(printed["held_amplitude_v"]) == pytest.approx(0.8, rel=1e-3)


def test_cubic_distortion_of_the_bench_tone(tmp_path):
    # y = x - c x^3 with x = A sin(wt) puts c A^3 / 4 in the third harmonic
    reads = 455e-9 + sampling.PERIOD_S * np.arange(sampling.CONVERSIONS)
    fin = sampling.SIGNAL_BIN / (sampling.CONVERSIONS * sampling.PERIOD_S)
    x = 0.8 * np.sin(2 * np.pi * fin * reads + 0.7)
    c = 4 * 10 ** (-74 / 20) / 0.8 ** 2
    write_held(tmp_path, x - c * x ** 3)
    held = sampling.held_samples(tmp_path)
    fundamental = 0.8 - 3 * c * 0.8 ** 3 / 4
    expected = 20 * np.log10(fundamental / (c * 0.8 ** 3 / 4))
    assert sampling.figures(held)["sfdr_db"] == pytest.approx(expected, abs=0.05)
    assert expected == pytest.approx(74.0, abs=0.01)


def test_doubled_spur_costs_6_db(tmp_path):
    write_held(tmp_path, tone(sampling.SIGNAL_BIN, 0.8) + tone(THIRD, 1.6e-4))
    held = sampling.held_samples(tmp_path)
    assert sampling.figures(held)["sfdr_db"] == pytest.approx(74.0, abs=0.5)


def test_second_harmonic_counts_as_much_as_third(tmp_path):
    write_held(tmp_path, tone(sampling.SIGNAL_BIN, 0.8) + tone(SECOND, 0.8e-4) + tone(THIRD, 0.8e-5))
    assert sampling.figures(sampling.held_samples(tmp_path))["sfdr_db"] == pytest.approx(80.0, abs=0.5)
    write_held(tmp_path, tone(sampling.SIGNAL_BIN, 0.8) + tone(SECOND, 0.8e-5) + tone(THIRD, 0.8e-4))
    assert sampling.figures(sampling.held_samples(tmp_path))["sfdr_db"] == pytest.approx(80.0, abs=0.5)


def test_top_bin_counts_as_a_spur(tmp_path):
    top = sampling.CONVERSIONS // 2
    write_held(tmp_path, tone(sampling.SIGNAL_BIN, 0.8) + tone(top, 0.8e-3))
    assert sampling.figures(sampling.held_samples(tmp_path))["sfdr_db"] == pytest.approx(60.0, abs=0.5)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        sampling.main(["--run-dir", str(tmp_path)])


def test_garbled_line_fails(tmp_path):
    shutil.copy(CASES / "sampling_garbled.txt", tmp_path / sampling.HELD_FILE)
    with pytest.raises(ValueError):
        sampling.main(["--run-dir", str(tmp_path)])


def test_non_finite_sample_fails(tmp_path):
    held = tone(sampling.SIGNAL_BIN, 0.8)
    held[7] = np.nan
    write_held(tmp_path, held)
    with pytest.raises(ValueError):
        sampling.held_samples(tmp_path)


@pytest.mark.parametrize("count", [sampling.CONVERSIONS - 1, sampling.CONVERSIONS + 1])
def test_wrong_record_length_fails(tmp_path, count):
    write_held(tmp_path, tone(sampling.SIGNAL_BIN, 0.8, n=count))
    with pytest.raises(ValueError):
        sampling.held_samples(tmp_path)


def test_reads_half_a_conversion_apart_fail(tmp_path):
    write_held(tmp_path, tone(sampling.SIGNAL_BIN, 0.8), period=sampling.PERIOD_S / 2)
    with pytest.raises(ValueError):
        sampling.held_samples(tmp_path)


def test_no_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit) as stop:
        sampling.main([])
    assert stop.value.code != 0
