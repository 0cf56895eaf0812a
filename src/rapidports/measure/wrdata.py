"""Bench data files and post scripts."""

import csv
import os
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A data file that is missing, unreadable or holds no usable curve."""


def read(path, names):
    """Return the named columns of a file that ngspice's wrdata wrote with wr_vecnames and wr_singlescale."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: can't be read ({getattr(error, 'strerror', None) or error})") from None

    # Split the header from the rows
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), start=1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: the file is empty")
    header = lines[0][1]
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path}: the header names no column {missing[0]}")
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")

    # Convert every row
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(header):
            raise MeasureError(f"{path}, line {number}: {len(fields)} fields where the header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}, line {number}: a field is not a number") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: the data holds nan or inf")
    return {name: table[:, header.index(name)] for name in names}


def table(path, columns, what):
    """The rows of a comma-separated table with the header columns, as (where, fields) pairs.

    what names one row in the message for a table with none, as in "holds no read".
    """
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: can't be read ({getattr(error, 'strerror', None) or error})") from None

    # Split the header from the rows
    lines = [(number, [field.strip() for field in fields])
             for number, fields in enumerate(csv.reader(text.splitlines()), start=1) if "".join(fields).strip()]
    if not lines:
        raise MeasureError(f"{path}: the table is empty")
    if tuple(lines[0][1]) != tuple(columns):
        raise MeasureError(f"{path}: the header reads {','.join(lines[0][1])}, where {','.join(columns)} is expected")
    if len(lines) < 2:
        raise MeasureError(f"{path}: the table holds no {what}")

    # Check the width of every row
    rows = []
    for number, fields in lines[1:]:
        where = f"{path}, line {number}"
        if len(fields) != len(columns):
            raise MeasureError(f"{where}: {len(fields)} fields where the header has {len(columns)}")
        rows.append((where, fields))
    return rows


def run(bench, measure):
    """Print the figures of measure(folder) for the run in SIGNOFF_DIR and return the exit code.

    measure returns figures as {name: value} and notes as a list of strings. Progress,
    notes and errors go to stderr, so stdout holds nothing but figures.
    """
    folder = os.environ.get("SIGNOFF_DIR", "")
    try:
        if not folder:
            raise MeasureError("SIGNOFF_DIR is not set")
        print(f"{bench}: reading {folder}", file=sys.stderr)
        figures, notes = measure(Path(folder))
    except MeasureError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"{bench}: {note}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    return 0
