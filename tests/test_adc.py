# ------------------------------------------------------------------------------
# test_adc.py  Tests of the overload recovery count
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from flodex.adc import recovery, sine

SETTLED = [166, 167, 166, 167, 167, 166, 167, 166, 166, 167, 167, 166]


def test_settled_codes_recover_at_once():
    assert recovery(np.array(SETTLED), 166.5, 4) == 0


def test_two_late_codes_count_two_conversions():
    back = np.array([190, 180] + SETTLED)
    assert recovery(back, 166.5, 4) == 2


def test_late_code_found_in_either_place():
    early = np.array([180] + SETTLED[1:])
    late = np.array(SETTLED[:6] + [180] + SETTLED[7:])
    assert recovery(early, 166.5, 4) == 1
    assert recovery(late, 166.5, 4) == 7


def test_too_short_a_record_fails():
    with pytest.raises(ValueError):
        recovery(np.array([166, 167, 166]), 166.5, 4)


def write_run(path, columns, rows=4):
    header = " ".join(["time"] + columns)
    lines = [header] + [" ".join([f"{k}e-9"] + ["0.3"] * len(columns)) for k in range(rows)]
    (path / "adc.txt").write_text("\n".join(lines) + "\n")


FULL = ["xadc.clk_buf", "xadc.cmp_clk", "xadc.outp_buf", "xadc.outn_buf", "xadc.topp", "xadc.topn",
        "code7", "code6", "code5", "code4", "code3", "code2", "code1", "code0", "valid"]


def test_sine_without_a_top_plate_column_fails(tmp_path):
    write_run(tmp_path, [name for name in FULL if name != "xadc.topn"])
    with pytest.raises(KeyError):
        sine(tmp_path, 1.2)


def test_sine_with_a_garbled_residue_column_fails(tmp_path):
    write_run(tmp_path, FULL)
    text = (tmp_path / "adc.txt").read_text().splitlines()
    fields = text[2].split()
    fields[FULL.index("xadc.topp") + 1] = "0.3.1"
    text[2] = " ".join(fields)
    (tmp_path / "adc.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(ValueError):
        sine(tmp_path, 1.2)


def test_sine_with_no_conversion_fails(tmp_path):
    write_run(tmp_path, FULL)
    with pytest.raises(ValueError):
        sine(tmp_path, 1.2)
