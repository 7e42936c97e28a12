# ------------------------------------------------------------------------------
# leak.py  Top-plate charge lost in the full-scale MSB holds
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from flodex.converter import DAC_BITS
from flodex.waveform import crossings, read_table, run_arguments, value_at

TABLE_FILE      = "leak.txt"
KICK_FILE       = "kick.txt"
LOG_FILE        = "run.log"
OPERATING_POINT = "Transient op started"
COLUMNS         = ["time", "topp", "topn", "conv"] + DAC_BITS
HELD_CODE       = 0x80

# Instants after the rising edge of conv (45 ns of the conversion). The loss
# is read from 50 ns, once the reference has settled, to 124 ns, the end of
# the last bit trial: the read-switch gates are kicked up at 125 ns, when a
# real conversion has brought its plates back near vcm but the hold has not.
# The code step is read 1 ns before and 8 ns after its first sample.
SETTLED     = 5e-9
HOLD_END    = 79e-9
BEFORE_STEP = 1e-9
AFTER_STEP  = 8e-9


# Kicked gates and the other terminals of the devices on them: the NMOS
# switches (bulk at ground), the PMOS that pull each gate down and up, and
# the kick capacitor. The PMOS drains on a gate sit in an n-well at vdd, so
# vdd less the gate is their junction's reverse bias.
KICKED = {
    "xfilt.fb_on":     ["topp", "topn", "xfilt.drivep", "xfilt.driven", "xfilt.fb_p",
                        "xfilt.up_f", "xfilt.kick_fb"],
    "xfilt.read_late": ["topp", "topn", "xfilt.c12tp", "xfilt.c12tn", "xfilt.read_p",
                        "xfilt.up_r", "xfilt.kick_rd"],
    "xfilt.a_late":    ["topp", "topn", "xfilt.c3atp", "xfilt.c3atn", "xfilt.a_p",
                        "xfilt.up_a", "xfilt.kick_a"],
    "xfilt.b_late":    ["topp", "topn", "xfilt.c3btp", "xfilt.c3btn", "xfilt.b_p",
                        "xfilt.up_b", "xfilt.kick_b"],
    "xcdac.rsti":      ["topp", "topn", "vcm", "xcdac.rstp", "xcdac.upt", "xcdac.kickt"],
}
KICK_COLUMNS = ["time", "vdd"] + sorted(set(KICKED) | {net for nets in KICKED.values() for net in nets})

# A stress counts when it is held for 1 ns, as in the sampling bench, and
# while the gate is below ground: driven high, a kicked gate is an ordinary
# switch drive to vdd. After the scale step of a hold the plates leave the
# range of a conversion (the unresolved 0x80 meets the next input at 150 ns,
# and the top reset is slow at ss), so the stress is not read from each step
# to the end of tracking in the conversion after it.
HELD = 1e-9
GRID = 0.5e-9
AFTER_HOLD = 110e-9


class Hold(NamedTuple):
    step: float
    loss_v: float
    volts_per_code: float
    lowest_v: float
    low_plate: str


# ==============================================================================
# Record
# ==============================================================================

def codes(table, vdd):
    """DAC code at every time point, from the bit inputs of the CDAC."""
    code = np.zeros(table["time"].size, dtype=int)
    for name in DAC_BITS:
        code = 2 * code + (table[name] > vdd / 2)
    return code


def hold_at(table, code, vdd, rise):
    """The hold that starts at this rising edge of conv, or None for a conversion that searches."""
    time = table["time"]
    end = rise + HOLD_END
    if end > time[-1]:
        return None
    inside = (time >= rise) & (time <= end)
    if np.any(code[inside] != HELD_CODE):
        return None

    falls = crossings(time, table["conv"], vdd / 2, rising=False)
    falls = falls[falls > rise]
    close = falls[0] if falls.size else time[-1]
    after = np.flatnonzero((time > end) & (time < close) & (code != HELD_CODE))
    if after.size == 0:
        raise ValueError(f"hold at {rise:.4e} s: no DAC step before the top plates are released")
    step = time[after[0]]
    if step + AFTER_STEP > close:
        raise ValueError(f"hold at {rise:.4e} s: DAC step at {step:.4e} s is read after the release")

    differential = table["topp"] - table["topn"]
    before, settled, stepped, finished = value_at(
        time, differential, [step - BEFORE_STEP, rise + SETTLED, step + AFTER_STEP, end])
    codes_stepped = int(code[np.searchsorted(time, step + AFTER_STEP, side="right") - 1]) - HELD_CODE
    if codes_stepped == 0:
        raise ValueError(f"hold at {rise:.4e} s: the DAC is back at 0x80 when the step is read")
    volts_per_code = (stepped - before) / codes_stepped
    if not volts_per_code > 0:
        raise ValueError(f"hold at {rise:.4e} s: {codes_stepped:+d} codes moved the top plates "
                         f"by {stepped - before:+.4g} V")

    # A loss shrinks the held difference, as when the low plate rises.
    low_plate = "topp" if settled < 0 else "topn"
    held = (time >= rise) & (time <= step)
    return Hold(step=step, loss_v=-(finished - settled) * np.sign(settled),
                volts_per_code=volts_per_code, lowest_v=float(table[low_plate][held].min()),
                low_plate=low_plate)


def holds(table, vdd):
    """The hold with topp low and the hold with topn low, in that order."""
    code = codes(table, vdd)
    rises = crossings(table["time"], table["conv"], vdd / 2, rising=True)
    found = [hold for rise in rises if (hold := hold_at(table, code, vdd, rise)) is not None]
    plates = [hold.low_plate for hold in found]
    if sorted(plates) != ["topn", "topp"]:
        raise ValueError(f"expected one hold with each plate low, found {len(found)} "
                         f"({' '.join(plates) or 'none'})")
    return found[plates.index("topp")], found[plates.index("topn")]


# ==============================================================================
# Figures
# ==============================================================================

def figures(table, vdd):
    p_hold, n_hold = holds(table, vdd)
    leak_p = p_hold.loss_v / p_hold.volts_per_code
    leak_n = n_hold.loss_v / n_hold.volts_per_code
    print(f"volts per code: P hold {p_hold.volts_per_code * 1e3:.4f} mV, "
          f"N hold {n_hold.volts_per_code * 1e3:.4f} mV")
    return {
        "leak_lsb": max(abs(leak_p), abs(leak_n)),
        "leak_p_lsb": leak_p,
        "leak_n_lsb": leak_n,
        "plate_p_v": p_hold.lowest_v,
        "plate_n_v": n_hold.lowest_v,
    }


def held_peak(time, value, held=HELD, grid=GRID):
    """Largest value that the waveform keeps for at least held, on a uniform grid."""
    points = np.arange(time[0], time[-1], grid)
    span = int(round(held / grid)) + 1
    if points.size < span:
        raise ValueError(f"record of {time[-1] - time[0]:.3g} s is shorter than the {held:.3g} s hold")
    sampled = np.interp(points, time, value)
    windows = np.lib.stride_tricks.sliding_window_view(sampled, span)
    return float(windows.min(axis=1).max())


def kick_stress(table, skipped=()):
    """Largest held voltage from a kicked gate to a terminal of its devices, and the
    largest held reverse bias of the PMOS drains on it, with the terminal of the worst.

    Samples inside the (start, end) spans of skipped, and samples with the
    gate at or above ground, count as zero stress.
    """
    time = table["time"]
    kept = np.ones(time.size, dtype=bool)
    for start, end in skipped:
        kept &= (time < start) | (time > end)
    worst, where = None, None
    junction = None
    for gate, terminals in KICKED.items():
        for terminal in terminals + ["0"]:
            other = table[terminal] if terminal != "0" else np.zeros_like(time)
            kicked = kept & (table[gate] < 0)
            peak = held_peak(time, np.where(kicked, np.abs(table[gate] - other), 0.0))
            if worst is None or peak > worst:
                worst, where = peak, f"{gate} to {terminal}"
        reverse = held_peak(time, np.where(kept, table["vdd"] - table[gate], 0.0))
        junction = reverse if junction is None else max(junction, reverse)
    return worst, where, junction


def read_run(run_dir):
    run_dir = Path(run_dir)
    if OPERATING_POINT in (run_dir / LOG_FILE).read_text():
        raise ValueError("the transient computed an operating point in place of starting from uic")
    return read_table(run_dir / TABLE_FILE, COLUMNS)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Top-plate leakage of the full-scale holds")
    args = run_arguments(parser, argv)
    try:
        table = read_run(args.run_dir)
        results = figures(table, args.vdd)
        steps = [(hold.step, hold.step + AFTER_HOLD) for hold in holds(table, args.vdd)]
        stress, where, junction = kick_stress(read_table(Path(args.run_dir) / KICK_FILE, KICK_COLUMNS), steps)
        print(f"largest kick stress: {where}")
        results |= {"kick_stress_v": stress, "kick_junction_v": junction}
    except (OSError, KeyError, ValueError) as error:
        print(f"leak: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
