# ------------------------------------------------------------------------------
# waveform.py  ngspice wrdata tables and threshold crossings
# ------------------------------------------------------------------------------

import os
from pathlib import Path

import numpy as np


def read_table(path, columns):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such waveform file")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise ValueError(f"{path}: fewer than two data rows")
    names = [_bare(name) for name in lines[0].split()]
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise ValueError(f"{path}:{number}: {error}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite value")
    table = {}
    for column in columns:
        key = column.lower()
        if key not in names:
            raise KeyError(f"{path}: no column {column}; has {' '.join(names)}")
        table[column] = data[:, names.index(key)]
    if np.any(np.diff(table[columns[0]]) < 0):
        raise ValueError(f"{path}: {columns[0]} is not monotonic")
    return table


def _bare(name):
    """v(node) and node name the same column."""
    name = name.lower()
    if name.startswith("v(") and name.endswith(")"):
        return name[2:-1]
    return name


def crossings(time, value, level, rising):
    """Times at which value crosses level upward (rising) or downward, interpolated."""
    time = np.asarray(time, dtype=float)
    above = np.asarray(value, dtype=float) > level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    v0 = np.asarray(value)[index]
    v1 = np.asarray(value)[index + 1]
    fraction = (level - v0) / (v1 - v0)
    return time[index] + fraction * (time[index + 1] - time[index])


def value_at(time, value, instants):
    return np.interp(instants, time, value)


def run_arguments(parser, argv=None):
    """--run-dir and --vdd of a bench's post script, from signoff's environment by default."""
    parser.add_argument("--run-dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    args = parser.parse_args(argv)
    if args.run_dir is None or args.vdd is None:
        parser.error("needs --run-dir and --vdd, or SIGNOFF_DIR and SIGNOFF_VDD")
    return args
