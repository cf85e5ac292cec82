# ----------------------------------------------------------------------------
# write.py  Write trip point from the falling-bitline sweep
# ----------------------------------------------------------------------------

import os
import sys

import numpy as np

from measure.curves import MeasureError, read_table, report, run_dir

TRIP_FILE = "write_trip.dat"
COLUMNS = ("v(bl)", "v(xcell.q)", "v(xcell.qb)")


def write_trip(bitline, q, qb):
    """BL voltage at which a stored 1 flips (Q falls through QB)."""
    bitline = np.asarray(bitline, float)
    split = np.asarray(q, float) - np.asarray(qb, float)
    if split[0] <= 0.0:
        raise MeasureError("the cell does not hold a 1 at the start of the sweep")
    if np.any(np.diff(bitline) > 1e-3):
        raise MeasureError("BL does not fall monotonically")

    flipped = np.nonzero(split <= 0.0)[0]
    if flipped.size == 0:
        raise MeasureError(f"the cell never flipped down to BL = {bitline.min():.3f} V")

    after = int(flipped[0])
    before = after - 1
    share = split[before] / (split[before] - split[after])
    return float(bitline[before] + share * (bitline[after] - bitline[before]))


def measure(folder):
    table = read_table(os.path.join(folder, TRIP_FILE), COLUMNS)
    return write_trip(*(table[name] for name in COLUMNS))


def main():
    return report("write_margin_mv", lambda: measure(run_dir()))


if __name__ == "__main__":
    sys.exit(main())
