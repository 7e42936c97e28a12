# ------------------------------------------------------------------------------
# adc.py  Figures of the whole-converter benches
# ------------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from flodex.converter import CODE_BITS, DAC_BITS, HANDOVERS, codes_at_valid, comparator_slack, phase_gaps
from flodex.spectrum import sndr_db
from flodex.waveform import read_table

PREFIX = "xadc."
PHASES = ["rst_top", "fb", "trk_buf", "conv", "frst", "rs", "int"]

# Record lengths, in codes after the cleared conversion
DISCARDED = 4
SINE_CODES = 64
SINE_BIN = 1
BAND_BIN = 4

# The DC record opens with the overload, whose codes above full scale stand
# for the discarded ones, then a recovery window and the two levels of the
# half-LSB step.
OVERLOAD_CODES = 4
RECOVERY_WINDOW = 4
LEVEL_CODES = 24
STEP_SETTLE = 2


PINS = CODE_BITS + ["valid"]


def load(run_dir, names, file_name="adc.txt"):
    """Columns of a run's wrdata file; nodes inside the converter carry its instance prefix."""
    columns = {name: name if name in PINS else PREFIX + name for name in names}
    table = read_table(Path(run_dir) / file_name, ["time"] + list(columns.values()))
    return {name: table[column] for name, column in columns.items()} | {"time": table["time"]}


def take(codes, start, count, what):
    if codes.size < start + count:
        raise ValueError(f"{what}: {codes.size} codes in the record, need {start + count}")
    return codes[start:start + count]


def sine(run_dir, vdd):
    codes = codes_at_valid(load(run_dir, PINS), vdd)
    record = take(codes, DISCARDED, SINE_CODES, "sine")
    print("codes:", " ".join(str(code) for code in record))
    return {"sndr_db": sndr_db(record.astype(float), SINE_BIN, BAND_BIN)}


def recovery(back, target, window):
    """Conversions after the input returns until every window mean stays within 1 LSB of target."""
    if back.size < 2 * window:
        raise ValueError(f"overload: {back.size} codes after the return, need {2 * window}")
    means = np.convolve(back, np.ones(window) / window, mode="valid")
    outside = np.flatnonzero(np.abs(means - target) > 1.0)
    return 0 if outside.size == 0 else int(outside[-1]) + 1


def step(run_dir, vdd):
    signals = ["clk_buf", "cmp_clk", "outp_buf", "outn_buf"] + PHASES + DAC_BITS + PINS
    table = load(run_dir, signals)
    codes = codes_at_valid(table, vdd)
    print("codes:", " ".join(str(code) for code in codes))
    clipped = take(codes, 0, OVERLOAD_CODES, "overload")
    back = take(codes, OVERLOAD_CODES, RECOVERY_WINDOW + LEVEL_CODES, "first level")
    low = back[RECOVERY_WINDOW:]
    high = take(codes, OVERLOAD_CODES + RECOVERY_WINDOW + LEVEL_CODES + STEP_SETTLE,
                LEVEL_CODES, "second level")

    # Timing is judged from the first kept conversion on.
    start = table["time"][np.flatnonzero(table["valid"] > vdd / 2)[0]]
    table["clk"] = table["clk_buf"]
    table["outp"] = table["outp_buf"]
    table["outn"] = table["outn_buf"]
    table["trk"] = table["trk_buf"]
    slack = comparator_slack(table, vdd, start=start)
    gaps = phase_gaps(table, vdd, HANDOVERS, start=start)
    return {
        "mean_code_low": low.mean(),
        "mean_code_high": high.mean(),
        "step_error_lsb": abs(high.mean() - low.mean() - 0.5),
        "clipped_code": float(clipped.min()),
        "recovery_conversions": recovery(back, low.mean(), RECOVERY_WINDOW),
        "cmp_slack_ns": slack * 1e9,
        "min_gap_ns": min(gaps.values()) * 1e9,
    }


def codes(run_dir, vdd):
    record = codes_at_valid(load(run_dir, PINS), vdd)
    print("codes:", " ".join(str(code) for code in record))
    kept = record[DISCARDED:]
    if kept.size == 0:
        raise ValueError(f"codes: {record.size} codes in the record, all discarded")
    return {"mean_code": kept.mean()}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of a whole-converter run")
    parser.add_argument("bench", choices=["sine", "step", "codes"])
    parser.add_argument("--run-dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    args = parser.parse_args(argv)
    if args.run_dir is None or args.vdd is None:
        parser.error("needs --run-dir and --vdd, or SIGNOFF_DIR and SIGNOFF_VDD")
    figures = {"sine": sine, "step": step, "codes": codes}[args.bench](
        args.run_dir, args.vdd)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
