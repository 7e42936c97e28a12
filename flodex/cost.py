# ------------------------------------------------------------------------------
# cost.py  CPU time per conversion from the cost deck's log
# ------------------------------------------------------------------------------

import argparse
import os
import re
import sys
from pathlib import Path

CONVERSIONS = 2
TOLERANCE = re.compile(r"^cost run at reltol (\S+)\s*$")
TOTAL = re.compile(r"^Total analysis time \(seconds\) = (\S+)\s*$")


def per_conversion(log_text):
    """CPU seconds per conversion at each tolerance, from cumulative analysis times."""
    totals = {}
    current = None
    for line in log_text.splitlines():
        if match := TOLERANCE.match(line):
            current = match.group(1)
            totals[current] = []
        elif match := TOTAL.match(line):
            if current is None:
                raise ValueError("analysis time before any tolerance")
            totals[current].append(float(match.group(1)))

    if not totals:
        raise ValueError("no tolerance in the log")
    result = {}
    previous = 0.0
    for tolerance, times in totals.items():
        if len(times) != 2:
            raise ValueError(f"reltol {tolerance}: {len(times)} analysis times, need 2")
        short, long = times
        if not previous <= short <= long:
            raise ValueError(f"reltol {tolerance}: analysis times not cumulative")
        result[tolerance] = ((long - short) - (short - previous)) / CONVERSIONS
        if result[tolerance] <= 0:
            raise ValueError(f"reltol {tolerance}: two conversions cost no more than the cleared one")
        previous = long
    return result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("log", nargs="?", help="ngspice log (default: run.log of $SIGNOFF_DIR)")
    args = parser.parse_args()
    log = Path(args.log) if args.log else Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    try:
        costs = per_conversion(log.read_text())
    except (OSError, ValueError) as error:
        print(f"cost: {error}", file=sys.stderr)
        return 1
    for tolerance, seconds in costs.items():
        name = "cpu_s_per_conversion_" + tolerance.replace("-", "m").replace(".", "p")
        print(f"{name} = {seconds:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
