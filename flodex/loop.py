# ------------------------------------------------------------------------------
# loop.py  Closed-loop filter error from top-plate readings
# ------------------------------------------------------------------------------

import argparse
import sys

import numpy as np

from flodex.adc import load
from flodex.waveform import crossings, run_arguments, value_at

SIGNALS = ["topp", "topn", "fb", "rs"]

# Vt is read 0.5 ns before the residue read starts and vf 0.2 ns before the
# feedback drive lets go, both before the switch edge moves any charge.
READ_LEAD = 0.5e-9
DRIVE_LEAD = 0.2e-9
DISCARDED = 4


def readings(table, vdd):
    """Vt(n) at each residue read and vf(n) at the sampling instant after it."""
    time = table["time"]
    top = table["topp"] - table["topn"]
    reads = crossings(time, table["rs"], vdd / 2, rising=True) - READ_LEAD
    samples = crossings(time, table["fb"], vdd / 2, rising=False) - DRIVE_LEAD
    vt, vf = [], []
    for read in reads:
        later = samples[samples > read]
        if later.size == 0:
            break
        vt.append(value_at(time, top, read))
        vf.append(value_at(time, top, later[0]))
    return np.array(vt), np.array(vf)


def loop_error(vt, vf):
    """Fit vf(n) = g1 Vt(n) + g2 Vt(n-1) + offset; the rest is the loop error e(n)."""
    vt = np.asarray(vt, dtype=float)
    vf = np.asarray(vf, dtype=float)
    if vt.shape != vf.shape or vt.ndim != 1:
        raise ValueError("Vt and vf must be 1-D records of one length")
    if vt.size < 8:
        raise ValueError(f"{vt.size} conversions, need at least 8 for the fit")
    if not (np.all(np.isfinite(vt)) and np.all(np.isfinite(vf))):
        raise ValueError("non-finite reading")
    basis = np.column_stack([vt[1:], vt[:-1], np.ones(vt.size - 1)])
    coefficients, *_ = np.linalg.lstsq(basis, vf[1:], rcond=None)
    error = vf[1:] - basis @ coefficients
    g1, g2, offset = coefficients
    return {"g1": g1, "g2": g2, "offset_v": offset, "error_rms_v": np.sqrt(np.mean(error ** 2)),
            "error": error}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Closed-loop filter error of a converter run")
    parser.add_argument("--lsb-top", type=float, default=7.8125e-3,
                        help="top-plate voltage of one LSB (V); the default takes a as 1")
    args = run_arguments(parser, argv)
    table = load(args.run_dir, SIGNALS, "loop.txt")
    vt, vf = readings(table, args.vdd)
    fit = loop_error(vt[DISCARDED:], vf[DISCARDED:])
    print("e_lsb:", " ".join(f"{e / args.lsb_top:+.3f}" for e in fit["error"]))
    print(f"conversions = {vt.size - DISCARDED}")
    print(f"g1 = {fit['g1']:.5f}")
    print(f"g2 = {fit['g2']:.5f}")
    print(f"offset_mv = {fit['offset_v'] * 1e3:.4f}")
    print(f"error_rms_lsb = {fit['error_rms_v'] / args.lsb_top:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
