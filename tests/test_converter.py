# ------------------------------------------------------------------------------
# test_converter.py  Tests of code, slack and phase-gap measurements
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from flodex.converter import (CODE_BITS, codes_at_valid, comparator_slack, conversion_readings,
                              decisions, lowest_plates, phase_gaps, wrong_decisions)
from flodex.waveform import crossings, read_table

VDD = 1.2
TIME = np.arange(0, 400e-9, 0.05e-9)


def pulses(intervals, edge=100e-12):
    """0/VDD waveform high within each (start, stop), with linear edges."""
    wave = np.zeros_like(TIME)
    for start, stop in intervals:
        rise = np.clip((TIME - start) / edge, 0, 1)
        fall = np.clip((stop - TIME) / edge, 0, 1)
        wave = np.maximum(wave, VDD * np.minimum(rise, fall))
    return wave


def code_table(codes, period=100e-9, first=50e-9):
    table = {"time": TIME, "valid": pulses([(first + k * period, first + k * period + 10e-9)
                                            for k in range(len(codes))])}
    for position, name in enumerate(CODE_BITS):
        bit = 7 - position
        table[name] = pulses([(first + k * period - 1e-9, first + (k + 1) * period - 1e-9)
                              for k, code in enumerate(codes) if code >> bit & 1])
    return table


def test_codes_are_read_at_each_valid_edge():
    assert list(codes_at_valid(code_table([0, 128, 255, 37]), VDD)) == [0, 128, 255, 37]


def test_code_bit_order_is_msb_first():
    assert list(codes_at_valid(code_table([1, 128]), VDD)) == [1, 128]


def slack_table(decision_delays):
    """Comparator pulses at 50 + 10k ns, captured at the clock fall 5 ns later."""
    starts = [50e-9 + 10e-9 * k for k in range(len(decision_delays))]
    outp = [(s + d, s + 5.5e-9) for s, d in zip(starts, decision_delays) if d is not None]
    return {
        "time": TIME,
        "cmp_clk": pulses([(s, s + 5e-9) for s in starts]),
        "clk": pulses([(10e-9 * k, 10e-9 * k + 5e-9) for k in range(40)]),
        "outp": pulses(outp),
        "outn": np.zeros_like(TIME),
    }


def test_slack_is_capture_minus_decision():
    assert comparator_slack(slack_table([1e-9, 1e-9]), VDD) == pytest.approx(4e-9, abs=0.1e-9)


def test_slack_takes_the_worst_in_either_order():
    late_first = comparator_slack(slack_table([3.5e-9, 1e-9]), VDD)
    late_last = comparator_slack(slack_table([1e-9, 3.5e-9]), VDD)
    assert late_first == pytest.approx(1.5e-9, abs=0.1e-9)
    assert late_last == pytest.approx(1.5e-9, abs=0.1e-9)


def test_missing_decision_gives_negative_slack():
    assert comparator_slack(slack_table([1e-9, None, 1e-9]), VDD) < 0


def decision_table(inputs, outcomes, delay=1e-9):
    """Comparator pulses at 50 + 10k ns with the given inputs (V) and outcomes.

    An outcome is "p" (outp rises delay after the pulse), "n" (outn rises) or
    None (no decision); the latch resets when the pulse ends.
    """
    starts = [50e-9 + 10e-9 * k for k in range(len(inputs))]
    steps = np.searchsorted(np.array(starts) - 2e-9, TIME) - 1
    levels = np.where(steps >= 0, np.array(list(inputs) + [0.0])[steps], 0.0)
    return {
        "time": TIME,
        "cmp_clk": pulses([(s, s + 5e-9) for s in starts]),
        "clk": pulses([(10e-9 * k, 10e-9 * k + 5e-9) for k in range(40)]),
        "outp": pulses([(s + delay, s + 5.5e-9) for s, o in zip(starts, outcomes) if o == "p"]),
        "outn": pulses([(s + delay, s + 5.5e-9) for s, o in zip(starts, outcomes) if o == "n"]),
        "topp": 0.3 + levels / 2,
        "topn": 0.3 - levels / 2,
    }


def test_decisions_read_input_and_outcome():
    _, inputs, positive = decisions(decision_table([2e-3, -3e-3], ["p", "n"]), VDD)
    assert inputs == pytest.approx([2e-3, -3e-3], abs=1e-9)
    assert list(positive) == [True, False]


def test_correct_decisions_count_none():
    table = decision_table([2e-3, -3e-3, 10e-3, -0.7e-3], ["p", "n", "p", "n"])
    assert wrong_decisions(table, VDD) == 0


def test_one_planted_wrong_decision_counts_one():
    table = decision_table([2e-3, -3e-3, 10e-3, -0.7e-3], ["p", "p", "p", "n"])
    assert wrong_decisions(table, VDD) == 1


def test_wrong_decisions_counted_for_either_sign():
    assert wrong_decisions(decision_table([-2e-3, 3e-3], ["p", "p"]), VDD) == 1
    assert wrong_decisions(decision_table([-2e-3, 3e-3], ["n", "n"]), VDD) == 1


def test_inputs_within_the_margin_are_not_counted():
    assert wrong_decisions(decision_table([0.3e-3, -0.3e-3], ["n", "p"]), VDD) == 0
    assert wrong_decisions(decision_table([0.7e-3, -0.7e-3], ["n", "p"]), VDD) == 2


def test_decision_after_its_capture_edge_is_wrong():
    # outp rises 5.2 ns after the pulse, 0.2 ns after the capture edge
    late = decision_table([2e-3, 2e-3], ["p", "p"], delay=5.2e-9)
    assert wrong_decisions(late, VDD) == 2
    assert wrong_decisions(decision_table([2e-3, 2e-3], ["p", "p"], delay=4.5e-9), VDD) == 0


def test_missing_decision_is_read_as_negative():
    table = decision_table([2e-3, -2e-3], [None, None])
    assert wrong_decisions(table, VDD) == 1


def test_record_without_comparator_outputs_fails():
    table = decision_table([2e-3], ["p"])
    del table["outp"]
    with pytest.raises(KeyError):
        wrong_decisions(table, VDD)


def test_record_without_pulses_fails():
    table = decision_table([2e-3], ["p"])
    table["cmp_clk"] = np.zeros_like(TIME)
    with pytest.raises(ValueError):
        decisions(table, VDD)


def reading_table(code, first, final):
    """One conversion: 8 pulses from 50 ns, code valid at 145 ns, top plates at two levels."""
    table = decision_table([first] * 8, ["n"] * 8) | code_table([code], first=145e-9)
    top = np.where(TIME < 126e-9, first, final)
    table["topp"] = 0.3 + top / 2
    table["topn"] = 0.3 - top / 2
    return table


def test_readings_take_first_trial_and_settled_residue():
    codes, first, final = conversion_readings(reading_table(166, -0.23, 0.004), VDD)
    assert list(codes) == [166]
    assert first == pytest.approx([-0.23], abs=1e-9)
    assert final == pytest.approx([0.004], abs=1e-9)


def test_lowest_plate_is_taken_within_the_bit_trials():
    table = reading_table(166, -0.23, 0.004)
    table["topn"] = np.where((TIME > 60e-9) & (TIME < 70e-9), -0.2, 0.3)
    table["topp"] = np.where((TIME > 20e-9) & (TIME < 40e-9), -0.5, 0.25)
    assert lowest_plates(table, VDD) == pytest.approx([-0.2], abs=1e-9)
    table["topn"] = np.full_like(TIME, 0.3)
    assert lowest_plates(table, VDD) == pytest.approx([0.25], abs=1e-9)


def test_readings_need_eight_trials_before_a_code():
    table = reading_table(166, -0.23, 0.004)
    table["cmp_clk"] = pulses([(50e-9 + 10e-9 * k, 55e-9 + 10e-9 * k) for k in range(7)])
    with pytest.raises(ValueError):
        conversion_readings(table, VDD)


def gap_table(fb_stop, trk_stop):
    return {
        "time": TIME,
        "fb": pulses([(10e-9, fb_stop)]),
        "trk": pulses([(0.0, trk_stop)]),
        "conv": pulses([(trk_stop + 5e-9, 150e-9)]),
    }


def test_gap_between_phases():
    gaps = phase_gaps(gap_table(35e-9, 40e-9), VDD, [("fb", "trk", "fall"), ("trk", "conv", "rise")])
    assert gaps["fb>trk"] == pytest.approx(5e-9, abs=0.02e-9)
    # edge midpoints: trk falls at 39.95 ns, conv rises at 45.05 ns
    assert gaps["trk>conv"] == pytest.approx(5.1e-9, abs=0.02e-9)


def test_overlap_gives_negative_gap():
    gaps = phase_gaps(gap_table(42e-9, 40e-9), VDD, [("fb", "trk", "fall")])
    assert gaps["fb>trk"] == pytest.approx(-2e-9, abs=0.05e-9)


def read_dac_table(rs_stop, dac_moves):
    return {
        "time": TIME,
        "rs": pulses([(130e-9, rs_stop)]),
        "dp7": pulses([(dac_moves[0], dac_moves[1])]),
    }


def test_gap_to_either_edge_of_a_dac_bit():
    # dp7 rises at 50 ns, long after nothing, and falls at 155 ns, 15 ns after rs
    gaps = phase_gaps(read_dac_table(140e-9, (50e-9, 155e-9)), VDD, [("rs", "dp7", "both")])
    assert gaps["rs>dp7"] == pytest.approx(15e-9, abs=0.05e-9)


def test_dac_bit_moving_during_the_read_is_an_overlap():
    gaps = phase_gaps(read_dac_table(146e-9, (50e-9, 145e-9)), VDD, [("rs", "dp7", "both")])
    assert gaps["rs>dp7"] == pytest.approx(-1e-9, abs=0.05e-9)


def test_dac_bits_count_together_when_one_never_moves():
    table = read_dac_table(140e-9, (50e-9, 155e-9))
    for bit in range(6, -1, -1):
        table[f"dp{bit}"] = np.zeros_like(TIME)
    table["dp0"] = pulses([(148e-9, 300e-9)])
    table["dp7"] = np.full_like(TIME, VDD)
    gaps = phase_gaps(table, VDD, [("rs", "dp", "both")])
    # edge midpoints: rs falls at 139.95 ns, dp0 rises at 148.05 ns
    assert gaps["rs>dp"] == pytest.approx(8.1e-9, abs=0.02e-9)


def test_unknown_edge_fails():
    with pytest.raises(ValueError):
        phase_gaps(gap_table(35e-9, 40e-9), VDD, [("fb", "trk", "rising")])


def test_missing_handover_fails():
    with pytest.raises(ValueError):
        phase_gaps(gap_table(35e-9, 40e-9), VDD, [("conv", "fb", "rise")])


def test_crossing_direction():
    wave = pulses([(10e-9, 20e-9)])
    assert crossings(TIME, wave, VDD / 2, rising=True) == pytest.approx([10.05e-9], abs=1e-12)
    assert crossings(TIME, wave, VDD / 2, rising=False) == pytest.approx([19.95e-9], abs=1e-12)


def test_table_reads_wrdata_columns(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time v(valid) v(code0)\n 0 0 1.2\n 1e-9 1.2 0\n 2e-9 0 0\n")
    table = read_table(path, ["time", "valid", "code0"])
    assert list(table["valid"]) == [0, 1.2, 0]


def test_table_with_missing_column_fails(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time v(valid)\n 0 0\n 1e-9 1.2\n")
    with pytest.raises(KeyError):
        read_table(path, ["time", "code0"])


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time v(valid)\n 0 0\n 1e-9 abc\n")
    with pytest.raises(ValueError):
        read_table(path, ["time", "valid"])


def test_missing_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_table(tmp_path / "none.txt", ["time"])
