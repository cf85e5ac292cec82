# ----------------------------------------------------------------------------
# snm.py  Read static noise margin from the butterfly
# ----------------------------------------------------------------------------

import os
import sys

import numpy as np

from measure.curves import MeasureError, read_table, report, run_dir

FORCED_Q = "snm_forced_q.dat"
FORCED_QB = "snm_forced_qb.dat"
SWEEP = "v-sweep"
COLUMNS = ("v(xcell.q)", "v(xcell.qb)")

# A forced node further than this from its source was never forced
FORCE_TOLERANCE = 0.01


def _rotate(q, qb):
    """Coordinates along and across the diagonal, sorted along it."""
    along = (q - qb) / np.sqrt(2.0)
    across = (q + qb) / np.sqrt(2.0)
    order = np.argsort(along, kind="stable")
    return along[order], across[order]


def lobes(q_first, qb_first, q_second, qb_second):
    """Side of the largest square in each lobe, Q-low lobe first.

    Both curves are plotted in the (Q, QB) plane. In the frame turned by 45
    degrees each one is a single-valued function, and the largest square in a
    lobe has its diagonal along the gap between the two curves. A lobe that
    has closed comes out negative, as minus the narrowest gap.
    """
    along_1, across_1 = _rotate(np.asarray(q_first, float), np.asarray(qb_first, float))
    along_2, across_2 = _rotate(np.asarray(q_second, float), np.asarray(qb_second, float))

    low = max(along_1[0], along_2[0])
    high = min(along_1[-1], along_2[-1])
    if high <= low:
        raise MeasureError("the two half-curves do not overlap")

    grid = np.union1d(along_1, along_2)
    grid = grid[(grid >= low) & (grid <= high)]
    gap = np.interp(grid, along_1, across_1) - np.interp(grid, along_2, across_2)
    gap = gap / np.sqrt(2.0)

    # One lobe is where the gap is positive and the other where it is
    # negative, whichever file came first.
    wide = int(np.argmax(gap))
    narrow = int(np.argmin(gap))
    positive, negative = float(gap[wide]), float(-gap[narrow])
    return (positive, negative) if grid[wide] < grid[narrow] else (negative, positive)


def read_snm(q_first, qb_first, q_second, qb_second):
    return min(lobes(q_first, qb_first, q_second, qb_second))


def _forced_curve(path, forced):
    table = read_table(path, (SWEEP,) + COLUMNS)
    error = np.abs(table[forced] - table[SWEEP]).max()
    if error > FORCE_TOLERANCE:
        raise MeasureError(f"{path}: {forced} is {error * 1000:.0f} mV off its forcing source")
    return table[COLUMNS[0]], table[COLUMNS[1]]


def measure(folder):
    first = _forced_curve(os.path.join(folder, FORCED_Q), COLUMNS[0])
    second = _forced_curve(os.path.join(folder, FORCED_QB), COLUMNS[1])
    return read_snm(*first, *second)


def main():
    return report("read_snm_mv", lambda: measure(run_dir()))


if __name__ == "__main__":
    sys.exit(main())
