# Tables written by ngspice's wrdata, read strictly.

import math
import os
import sys

import numpy as np


class BenchError(Exception):
    pass


# Reading

def read_rows(path):
    """Header (lower case) and the rows of numbers of a wrdata table."""
    try:
        with open(path, encoding="ascii") as handle:
            lines = [line.split() for line in handle]
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"cannot read {path}: {getattr(error, 'strerror', None) or error}")

    lines = [fields for fields in lines if fields]
    if not lines:
        raise BenchError(f"{path} is empty")
    header = [name.lower() for name in lines[0]]

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise BenchError(f"{path}, row {number}: {len(fields)} fields, expected {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"{path}, row {number}: not a number: {' '.join(fields)}")
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path}, row {number}: non-finite value")
        rows.append(values)
    return header, rows


def read_columns(path, names):
    header, rows = read_rows(path)
    missing = [name for name in names if name not in header]
    if missing:
        raise BenchError(f"{path}: header lacks {' '.join(missing)}")
    if len(rows) < 2:
        raise BenchError(f"{path}: fewer than two data rows")

    table = np.array(rows)
    columns = {name: table[:, header.index(name)] for name in names}

    scale = columns[names[0]]
    if np.any(np.diff(scale) <= 0):
        raise BenchError(f"{path}: {names[0]} is not increasing")
    return columns


# Running a post step

def add_run_folder(parser):
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")


def run_folder(folder):
    if not folder:
        raise BenchError("no run folder, give --dir or set SIGNOFF_DIR")
    return folder


def run(name, work):
    """Print the figures that work() returns, or its error and exit status 1."""
    try:
        figures = work()
    except (BenchError, OSError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0
