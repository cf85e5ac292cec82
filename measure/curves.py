# ----------------------------------------------------------------------------
# curves.py  Reading of ngspice wrdata tables
# ----------------------------------------------------------------------------

import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return folder


def read_table(path, names):
    """Columns of a wrdata file written with wr_vecnames, by vector name."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    header = [name.lower() for name in lines[0]]
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} in header {' '.join(lines[0])}")

    rows = lines[1:]
    if len(rows) < 3:
        raise MeasureError(f"{path}: only {len(rows)} data rows")
    try:
        data = np.array([[float(value) for value in row] for row in rows])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: rows do not match the {len(header)} columns of the header")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")

    return {name: data[:, header.index(name.lower())] for name in names}


def report(name, compute):
    """Print one figure in millivolts, or fail with a message and no figure."""
    try:
        value = compute()
    except MeasureError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    print(f"{name} = {value * 1000:.3f}")
    return 0
