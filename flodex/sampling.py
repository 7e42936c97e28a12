# ------------------------------------------------------------------------------
# sampling.py  SFDR of the sampling bench
# ------------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from flodex.spectrum import power_spectrum, sfdr_db
from flodex.waveform import read_table

HELD_FILE = "sampling_held.txt"
CONVERSIONS = 33
SIGNAL_BIN = 2
PERIOD_S = 200e-9


def held_samples(run_dir):
    """Held differential top-plate value of each conversion, as the deck wrote it."""
    table = read_table(Path(run_dir) / HELD_FILE, ["read_time", "held"])
    held = table["held"]
    if held.size != CONVERSIONS:
        raise ValueError(f"{HELD_FILE}: {held.size} conversions, expected {CONVERSIONS}")
    steps = np.diff(table["read_time"])
    if np.any(np.abs(steps - PERIOD_S) > 1e-12):
        raise ValueError(f"{HELD_FILE}: reads are not one conversion ({PERIOD_S:g} s) apart")
    return held


def figures(held):
    power = power_spectrum(held)
    amplitude = 2 * np.sqrt(power[SIGNAL_BIN]) / held.size
    return {"sfdr_db": sfdr_db(held, SIGNAL_BIN), "held_amplitude_v": amplitude}


def main(argv=None):
    parser = argparse.ArgumentParser(description="SFDR of the held top-plate samples")
    parser.add_argument("--run-dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if args.run_dir is None:
        parser.error("needs --run-dir or SIGNOFF_DIR")
    for name, value in figures(held_samples(args.run_dir)).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
