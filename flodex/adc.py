# ------------------------------------------------------------------------------
# adc.py  Figures of the whole-converter benches
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import numpy as np

from flodex.converter import (CODE_BITS, DAC_BITS, HANDOVERS, comparator_slack,
                              conversion_readings, lowest_plates, phase_gaps, wrong_decisions)
from flodex.residue import HISTORY, corrected, corrected_sndr, residues
from flodex.spectrum import sndr_db
from flodex.waveform import read_table, run_arguments

PREFIX = "xadc."
PHASES = ["rst_top", "fb", "trk_buf", "conv", "frst", "rs", "int"]

# Record lengths, in codes after the cleared conversion
DISCARDED = 4
SINE_CODES = 64
SINE_BIN = 1
BAND_BIN = 4
CONVERSION_TIME = 200e-9

# The DC record opens with the overload, whose codes above full scale stand
# for the discarded ones, then a recovery window and the two levels of the
# half-LSB step. The step is judged on residue-corrected means, which carry
# no end terms, so the levels are short and the high one starts at once.
OVERLOAD_CODES = 4
RECOVERY_WINDOW = 4
LEVEL_CODES = 8
STEP_SETTLE = 0

PINS = CODE_BITS + ["valid"]

# A top plate that stays above ground keeps its charge through the bit
# trials, because no off switch on it conducts; the top-plate scale is fitted
# on such conversions.
HELD_PLATE = 0.0

# Comparator and top plates, for decisions and residues
LOOP = ["clk_buf", "cmp_clk", "outp_buf", "outn_buf", "topp", "topn"]


def load(run_dir, names, file_name="adc.txt"):
    """Columns of a run's wrdata file; nodes inside the converter carry its instance prefix."""
    columns = {name: name if name in PINS else PREFIX + name for name in names}
    table = read_table(Path(run_dir) / file_name, ["time"] + list(columns.values()))
    return {name: table[column] for name, column in columns.items()} | {"time": table["time"]}


def take(codes, start, count, what):
    if codes.size < start + count:
        raise ValueError(f"{what}: {codes.size} codes in the record, need {start + count}")
    return codes[start:start + count]


def loop_table(run_dir, names):
    """A run's table with the buffered clock and comparator outputs under the names the measurements use."""
    table = load(run_dir, names)
    for name in ["clk", "outp", "outn", "trk"]:
        if name + "_buf" in table:
            table[name] = table[name + "_buf"]
    return table


def loop_figures(table, vdd):
    """Codes, residues in LSB and wrong decisions from the first conversion with a code on."""
    codes, first, final = conversion_readings(table, vdd)
    if codes.size == 0:
        raise ValueError("no valid code in the record")
    held = lowest_plates(table, vdd) >= HELD_PLATE
    edge = table["time"][np.flatnonzero(table["valid"] > vdd / 2)[0]]
    wrong = wrong_decisions(table, vdd, start=edge - CONVERSION_TIME / 2)
    return codes, residues(codes, first, final, held), wrong


def sine(run_dir, vdd):
    codes, residue, wrong = loop_figures(loop_table(run_dir, LOOP + PINS), vdd)
    record = take(codes, DISCARDED, SINE_CODES, "sine")
    print("codes:", " ".join(str(code) for code in record))
    window = slice(DISCARDED - HISTORY, DISCARDED + SINE_CODES)
    figures = corrected_sndr(codes[window], residue[window], SINE_BIN, BAND_BIN)
    return {
        "sndr_db": figures["sndr_db"],
        "sndr_circuit_db": figures["circuit_db"],
        "sndr_quantization_db": figures["quantization_db"],
        "sndr_plain_db": sndr_db(record.astype(float), SINE_BIN, BAND_BIN),
        "residue_rms_lsb": figures["residue_rms_lsb"],
        "wrong_decisions": wrong,
    }


def recovery(back, target, window):
    """Conversions after the input returns until every window mean stays within 1 LSB of target."""
    if back.size < 2 * window:
        raise ValueError(f"overload: {back.size} codes after the return, need {2 * window}")
    means = np.convolve(back, np.ones(window) / window, mode="valid")
    outside = np.flatnonzero(np.abs(means - target) > 1.0)
    return 0 if outside.size == 0 else int(outside[-1]) + 1


def step(run_dir, vdd):
    table = loop_table(run_dir, LOOP + PHASES + DAC_BITS + PINS)
    codes, residue, wrong = loop_figures(table, vdd)
    print("codes:", " ".join(str(code) for code in codes))
    clipped = take(codes, 0, OVERLOAD_CODES, "overload")
    back = take(codes, OVERLOAD_CODES, RECOVERY_WINDOW + LEVEL_CODES, "first level")
    low_start = OVERLOAD_CODES + RECOVERY_WINDOW
    high_start = low_start + LEVEL_CODES + STEP_SETTLE
    take(codes, high_start, LEVEL_CODES, "second level")
    low = slice(low_start, low_start + LEVEL_CODES)
    high = slice(high_start, high_start + LEVEL_CODES)

    # The corrected sequence starts HISTORY codes in, so it is padded to line up with the codes.
    sequence = np.concatenate([np.full(HISTORY, np.nan), corrected(codes, residue)])
    print("corrected:", " ".join(f"{value:.3f}" for value in sequence[low_start:]))

    # Timing is judged from the first kept conversion on.
    start = table["time"][np.flatnonzero(table["valid"] > vdd / 2)[0]]
    slack = comparator_slack(table, vdd, start=start)
    gaps = phase_gaps(table, vdd, HANDOVERS, start=start)
    levels = np.concatenate([residue[low], residue[high]])
    return {
        "mean_code_low": codes[low].mean(),
        "mean_code_high": codes[high].mean(),
        "corrected_low": sequence[low].mean(),
        "corrected_high": sequence[high].mean(),
        "step_error_lsb": abs(sequence[high].mean() - sequence[low].mean() - 0.5),
        "clipped_code": float(clipped.min()),
        "recovery_conversions": recovery(back, sequence[low].mean(), RECOVERY_WINDOW),
        "cmp_slack_ns": slack * 1e9,
        "min_gap_ns": min(gaps.values()) * 1e9,
        "wrong_decisions": wrong,
        "residue_rms_lsb": levels.std(),
    }


def codes(run_dir, vdd):
    record, residue, wrong = loop_figures(loop_table(run_dir, LOOP + PINS), vdd)
    print("codes:", " ".join(str(code) for code in record))
    kept = record[DISCARDED:]
    if kept.size == 0:
        raise ValueError(f"codes: {record.size} codes in the record, all discarded")
    return {"mean_code": kept.mean(), "wrong_decisions": wrong,
            "residue_rms_lsb": residue[DISCARDED:].std()}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of a whole-converter run")
    parser.add_argument("bench", choices=["sine", "step", "codes"])
    args = run_arguments(parser, argv)
    figures = {"sine": sine, "step": step, "codes": codes}[args.bench](
        args.run_dir, args.vdd)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
