"""Readers for the block benches' data files (ngspice wrdata, one scale column, names on a header).

The reading is benches/measure.py's, the benches' own: a file that is missing, empty, garbled or of
the wrong length raises TableError (measure's DataError), since a model fed a half-read table
would give a figure that is not the circuit's."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import measure  # noqa: E402

TableError = measure.DataError


def read_wrdata(path, names):
    """Columns NAMES of an ngspice wrdata file (wr_singlescale, wr_vecnames; a run appended with
    appendwrite repeats the header), as arrays; the scale column (the sweep) under "scale"."""
    header, data = measure.parse(path)
    if len(data) == 0:
        raise TableError(f"{path}: no data")
    found = measure.columns(path, header, data, names)
    found["scale"] = data[:, 0]
    return found


def grid(values, shape, path="table"):
    """VALUES reshaped to SHAPE (outer sweep first), or TableError when the count differs."""
    values = np.asarray(values)
    if values.size != int(np.prod(shape)):
        raise TableError(f"{path}: {values.size} points where the sweep gives {int(np.prod(shape))}")
    return values.reshape(shape)
