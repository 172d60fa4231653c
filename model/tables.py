"""Readers for the block benches' data files (ngspice wrdata, one scale column, names on a header).

A file that is missing, empty, garbled or of the wrong length raises TableError: a model fed a
half-read table would give a figure that is not the circuit's."""

import math
import os

import numpy as np


class TableError(Exception):
    """A bench's data file that cannot be read as the model expects."""


def read_wrdata(path, names):
    """Columns NAMES of an ngspice wrdata file (wr_singlescale, wr_vecnames), as float arrays.

    Header lines repeat where the bench appended several runs; each must name the same columns.
    The scale column (the sweep) is returned under the key "scale"."""
    if not os.path.exists(path):
        raise TableError(f"{path}: missing (the bench wrote no data)")
    header = None
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if not _is_number(fields[0]):
                if header is not None and fields != header:
                    raise TableError(f"{path}:{number}: header {fields} differs from {header}")
                header = fields
                continue
            if header is None:
                raise TableError(f"{path}:{number}: data before any header")
            if len(fields) != len(header):
                raise TableError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise TableError(f"{path}:{number}: not a number in {line.strip()[:60]!r}") from None
            if not all(math.isfinite(value) for value in values):
                raise TableError(f"{path}:{number}: a value that is not finite")
            rows.append(values)
    if not rows:
        raise TableError(f"{path}: no data")
    data = np.array(rows)
    columns = {"scale": data[:, 0]}
    for name in names:
        if name not in header[1:]:
            raise TableError(f"{path}: no column {name} (columns: {' '.join(header)})")
        columns[name] = data[:, header.index(name)]
    return columns


def grid(values, shape, path="table"):
    """VALUES reshaped to SHAPE (outer sweep first), or TableError when the count differs."""
    values = np.asarray(values)
    if values.size != int(np.prod(shape)):
        raise TableError(f"{path}: {values.size} points where the sweep gives {int(np.prod(shape))}")
    return values.reshape(shape)


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
