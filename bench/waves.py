"""Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""

import math
import os
import sys
from pathlib import Path

import numpy as np


class BadData(Exception):
    pass


def read(path, finite=True):
    """{name: array}; a complex vector (two columns of one name) comes back complex.
    With finite=False a column may hold nan (the first column may not)."""
    path = Path(path)
    if not path.is_file():
        raise BadData(f"{path}: no such file (did the simulation run?)")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise BadData(f"{path}: {max(len(lines) - 1, 0)} rows of data, too few")
    header, rows = lines[0], lines[1:]
    if any(len(row) != len(header) for row in rows):
        raise BadData(f"{path}: rows of unequal length")
    try:
        table = np.array([[float(word) for word in row] for row in rows])
    except ValueError as error:
        raise BadData(f"{path}: not a number ({error})") from None
    if not np.all(np.isfinite(table if finite else table[:, 0])):
        raise BadData(f"{path}: a value is not finite")
    if np.any(np.diff(table[:, 0]) < 0):
        raise BadData(f"{path}: the first column ({header[0]}) is not in order")
    columns, index = {header[0]: table[:, 0]}, 1
    while index < len(header):
        name = header[index]
        if index + 1 < len(header) and header[index + 1] == name:
            columns[name] = table[:, index] + 1j * table[:, index + 1]
            index += 2
        else:
            columns[name] = table[:, index]
            index += 1
    return columns


def column(columns, name, path=""):
    if name not in columns:
        raise BadData(f"{path}: no column {name} (there are {', '.join(columns)})")
    return columns[name]


def folder():
    place = Path(sys.argv[0]).name
    if "SIGNOFF_DIR" not in os.environ:
        raise BadData(f"{place}: SIGNOFF_DIR is not set, so there is no run folder to read")
    return Path(os.environ["SIGNOFF_DIR"])


def figure(name, value):
    if not math.isfinite(value):
        raise BadData(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def main(body):
    """Run a post-processing step; bad input ends it with 'error:' and exit code 2."""
    try:
        body()
    except BadData as error:
        print(f"error: {error}")
        sys.exit(2)
