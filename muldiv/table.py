"""Reader for ngspice wrdata tables and the shared command-line wrapper."""

import os
import sys

import numpy as np


def read_table(path):
    with open(path) as file:
        text = file.read()
    if not text:
        raise ValueError(f"{path}: empty file")

    # ngspice ends every row with a newline, so a missing one means the
    # simulator was stopped while writing.
    if not text.endswith("\n"):
        raise ValueError(f"{path}: last line is cut off")

    lines = text.splitlines()
    header = lines[0].split()
    if not header or is_numeric(header):
        raise ValueError(f"{path}: first line is not a header of vector names")

    # A complex vector is written as two columns under one name. Save its
    # magnitude with a let in the deck instead.
    if len(set(header)) != len(header):
        raise ValueError(f"{path}: repeated column name in header {' '.join(header)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if fields == header:
            continue
        if not is_numeric(fields):
            raise ValueError(f"{path}:{number}: not a row of numbers: {line.strip()!r}")
        if len(fields) != len(header):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        rows.append([float(field) for field in fields])

    if not rows:
        raise ValueError(f"{path}: no data rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: table contains NaN or infinite values")
    return {name: data[:, index] for index, name in enumerate(header)}


def is_numeric(fields):
    if not fields:
        return False
    try:
        for field in fields:
            float(field)
    except ValueError:
        return False
    return True


def column(table, name):
    if name not in table:
        raise ValueError(f"missing column {name} (have {', '.join(table)})")
    return table[name]


def input_path(name):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("SIGNOFF_DIR is not set")
    path = os.path.join(folder, name)
    if not os.path.isfile(path):
        raise ValueError(f"missing input file {path}")
    return path


def run(measure, program):
    try:
        figures = measure()
        for name, value in figures:
            if not np.isfinite(value):
                raise ValueError(f"{name} is not a finite number")
    except (OSError, ValueError) as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.4g}")
    return 0
