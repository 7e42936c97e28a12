# ------------------------------------------------------------------------------
# cost.py  CPU time and integration floor from the cost deck
# ------------------------------------------------------------------------------

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path
from typing import NamedTuple

import numpy as np

from flodex.waveform import run_arguments

from flodex.adc import PINS, load
from flodex.converter import conversion_readings, wrong_decisions

CONVERSIONS = 2
SETTING = re.compile(r"^cost run at reltol (\S+)(?: xtrtol (\S+))?\s*$")
TOTAL = re.compile(r"^Total analysis time \(seconds\) = (\S+)\s*$")
TRTOL = re.compile(r"^Override trtol to (\S+) for xspice 'A' devices\s*$")

# d_cosim prints this when the logic has already run past a time point that
# ngspice then rejected; the logic cannot step back, so each one is counted.
BEHIND = "XSPICE time is behind vtime"
OPERATING_POINT = "Transient op started"

# ==============================================================================
# Settings and criteria
# ==============================================================================

# reltol and xtrtol of each run of the deck, the reference first
SETTINGS = {
    "1e-5": 1,
    "3e-5": 1,
    "1e-4": 7,
    "3e-4": 7,
}
REFERENCE = "1e-5"

# A -1 dBFS tone against every error taken in band must clear the
# specification's SNDR row by 6 dB. A 24-code mean must stay within 0.05 LSB
# of the reference's.
LIMITS       = Path(__file__).resolve().parents[1] / "signoff" / "flodex.limits.toml"
FLOOR_MARGIN = 6.0
TONE_DBFS    = -1.0
FULL_SCALE   = 127.5
MEAN_LIMIT   = 0.05
MID_CODE     = 128

SIGNALS = ["clk_buf", "cmp_clk", "outp_buf", "outn_buf", "topp", "topn"] + PINS
ALIASES = {"clk_buf": "clk", "outp_buf": "outp", "outn_buf": "outn"}


class Setting(NamedTuple):
    xtrtol: str
    times: list
    trtols: list
    behind: list


class Run(NamedTuple):
    codes: np.ndarray
    first: np.ndarray
    final: np.ndarray
    wrong: int


# ==============================================================================
# Log
# ==============================================================================

def settings_of(log_text):
    """Each tolerance of the log in order: xtrtol set, trtol of each run, analysis times, lags."""
    settings = {}
    current = None
    for line in log_text.splitlines():
        if match := SETTING.match(line):
            current = match.group(1)
            if current in settings:
                raise ValueError(f"reltol {current} appears twice in the log")
            settings[current] = Setting(match.group(2), [], [], [])
        elif match := TOTAL.match(line):
            if current is None:
                raise ValueError("analysis time before any tolerance")
            settings[current].times.append(float(match.group(1)))
        elif match := TRTOL.match(line):
            if current is not None:
                settings[current].trtols.append(float(match.group(1)))
        elif BEHIND in line and current is not None:
            settings[current].behind.append(line)
    if not settings:
        raise ValueError("no tolerance in the log")
    return settings


def per_conversion(log_text):
    """CPU seconds per conversion at each tolerance, from cumulative analysis times."""
    result = {}
    previous = 0.0
    for tolerance, setting in settings_of(log_text).items():
        if len(setting.times) != 2:
            raise ValueError(f"reltol {tolerance}: {len(setting.times)} analysis times, need 2")
        short, long = setting.times
        if not previous <= short <= long:
            raise ValueError(f"reltol {tolerance}: analysis times not cumulative")
        result[tolerance] = ((long - short) - (short - previous)) / CONVERSIONS
        if result[tolerance] <= 0:
            raise ValueError(f"reltol {tolerance}: two conversions cost no more than the cleared one")
        previous = long
    return result


# ==============================================================================
# Waveforms
# ==============================================================================

def read_run(run_dir, tolerance, vdd):
    """Codes, top-plate readings and wrong decisions of one tolerance's long run."""
    table = load(run_dir, SIGNALS, f"cost_{tolerance}.txt")
    for name, alias in ALIASES.items():
        table[alias] = table[name]
    codes, first, final = conversion_readings(table, vdd)
    if codes.size != CONVERSIONS:
        raise ValueError(f"reltol {tolerance}: {codes.size} valid codes, need {CONVERSIONS}")
    # The cleared conversion's decisions count as well: its latch runs as in any other.
    return Run(codes, first, final, wrong_decisions(table, vdd))


def sndr_row(path=LIMITS):
    """Minimum of the specification's SNDR row."""
    rows = [row for row in tomllib.loads(Path(path).read_text()).get("spec", []) if row.get("name") == "sndr"]
    if len(rows) != 1 or "min" not in rows[0]:
        raise ValueError(f"{path}: no single sndr row with a min")
    return float(rows[0]["min"])


# ==============================================================================
# Floor
# ==============================================================================

def floor_study(log_text, runs, sndr_db):
    """Top-plate gain and, for each tolerance, its residues, errors and verdicts."""
    if OPERATING_POINT in log_text:
        raise ValueError("a run computed an operating point in place of starting from uic")
    settings = settings_of(log_text)
    costs = per_conversion(log_text)
    for tolerance, truncation in SETTINGS.items():
        if tolerance not in settings:
            raise ValueError(f"reltol {tolerance}: not in the log")
        setting = settings[tolerance]
        if setting.xtrtol is None or float(setting.xtrtol) != truncation:
            raise ValueError(f"reltol {tolerance}: deck set xtrtol {setting.xtrtol}, need {truncation}")
        if setting.trtols != [truncation] * 2:
            raise ValueError(f"reltol {tolerance}: trtol of the two runs {setting.trtols}, need {truncation}")
        if tolerance not in runs:
            raise ValueError(f"reltol {tolerance}: no waveform")
    extra = set(settings) - set(SETTINGS)
    if extra:
        raise ValueError(f"reltol {', '.join(sorted(extra))}: not a setting of the study")

    # Top-plate volts per code, from the reference's bit trials
    reference = runs[REFERENCE]
    steps = reference.codes - MID_CODE
    if np.any(steps == 0):
        raise ValueError(f"reltol {REFERENCE}: a code at {MID_CODE} gives no top-plate gain")
    gain = float(np.mean((reference.final - reference.first) / steps))
    if gain == 0 or not math.isfinite(gain):
        raise ValueError(f"reltol {REFERENCE}: top-plate gain {gain}")
    reference_residues = -reference.final / gain

    # Errors against the reference, every one counted in band
    signal = (10 ** (TONE_DBFS / 20) * FULL_SCALE) ** 2 / 2
    floor_limit = sndr_db + FLOOR_MARGIN
    results = {}
    for tolerance in SETTINGS:
        run = runs[tolerance]
        residues = -run.final / gain
        shift = residues - reference_residues

        # The loop feeds 2 r(n-1) into conversion n, and r(0) is cleared.
        errors = np.array([shift[0], shift[1] - 2 * shift[0]])

        worst = float(np.max(np.abs(errors)))
        floor = 10 * math.log10(signal / worst ** 2) if worst > 0 else math.inf
        results[tolerance] = {
            "xtrtol": SETTINGS[tolerance],
            "cpu_s": costs[tolerance],
            "codes": run.codes,
            "residues": residues,
            "errors": errors,
            "worst": worst,
            "floor_db": floor,
            "wrong": run.wrong,
            "behind": len(settings[tolerance].behind),
            "within_mean": worst <= MEAN_LIMIT,
            "passes": run.wrong == 0 and floor >= floor_limit,
        }
    return gain, results


# ==============================================================================
# Report
# ==============================================================================

def report(gain, results):
    lines = [f"top_plate_mv_per_code = {gain * 1e3:.5f}"]
    for tolerance, result in results.items():
        suffix = tolerance.replace("-", "m").replace(".", "p")
        codes = " ".join(str(code) for code in result["codes"])
        lines.append(f"codes at reltol {tolerance} xtrtol {result['xtrtol']}: {codes}")
        lines.append(f"cpu_s_per_conversion_{suffix} = {result['cpu_s']:.2f}")
        for number, residue in enumerate(result["residues"], start=1):
            lines.append(f"residue{number}_lsb_{suffix} = {residue:.6f}")
        if tolerance != REFERENCE:
            for number, error in enumerate(result["errors"], start=1):
                lines.append(f"error{number}_lsb_{suffix} = {error:.6f}")
            lines.append(f"worst_error_lsb_{suffix} = {result['worst']:.6f}")
            if math.isfinite(result["floor_db"]):
                lines.append(f"floor_db_{suffix} = {result['floor_db']:.2f}")
            else:
                lines.append(f"floor at reltol {tolerance}: no error against the reference")
            lines.append(f"within_mean_limit_{suffix} = {int(result['within_mean'])}")
        lines.append(f"wrong_decisions_{suffix} = {result['wrong']}")
        lines.append(f"cosim_behind_{suffix} = {result['behind']}")
        lines.append(f"passes_{suffix} = {int(result['passes'])}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU time and integration floor of the cost deck")
    args = run_arguments(parser, argv)
    try:
        log_text = (Path(args.run_dir) / "run.log").read_text()
        runs = {tolerance: read_run(args.run_dir, tolerance, args.vdd) for tolerance in SETTINGS}
        gain, results = floor_study(log_text, runs, sndr_row())
    except (OSError, KeyError, ValueError) as error:
        print(f"cost: {error}", file=sys.stderr)
        return 1
    print(report(gain, results))
    return 0


if __name__ == "__main__":
    sys.exit(main())
