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
    lobe has its diagonal along the gap between the two curves. A cell that
    holds a single state has no lobe of either sign between two crossings,
    and both read zero.
    """
    q_first, qb_first = np.asarray(q_first, float), np.asarray(qb_first, float)
    along_1, across_1 = _rotate(q_first, qb_first)
    along_2, across_2 = _rotate(np.asarray(q_second, float), np.asarray(qb_second, float))

    low = max(along_1[0], along_2[0])
    high = min(along_1[-1], along_2[-1])
    if high <= low:
        raise MeasureError("the two half-curves do not overlap")

    grid = np.union1d(along_1, along_2)
    grid = grid[(grid >= low) & (grid <= high)]
    gap = np.interp(grid, along_1, across_1) - np.interp(grid, along_2, across_2)
    gap = gap / np.sqrt(2.0)

    if np.all(gap > 0) or np.all(gap < 0):
        raise MeasureError("the two half-curves never meet")

    # Runs of one sign, in order along the diagonal. The gap is positive in
    # the Q-low lobe and negative in the Q-high one when the curve of QB
    # against forced Q comes first.
    if q_first[-1] - q_first[0] < qb_first[-1] - qb_first[0]:
        gap = -gap
    nonzero = gap[gap != 0]
    runs = np.split(nonzero, np.flatnonzero(np.diff(np.sign(nonzero))) + 1) if len(nonzero) else []

    # Beyond each stable point the curves part again with the other sign,
    # out to the end of the range. Such a tail is no lobe, as a cell that has
    # lost a state still shows one there, tens of mV wide at low supply.
    if runs and runs[0][0] < 0:
        runs = runs[1:]
    if runs and runs[-1][0] > 0:
        runs = runs[:-1]

    # Where the curves run together near the metastable point they can
    # cross a few times more, and the lobes are the widest runs of each sign
    q_low = [float(run.max()) for run in runs if run[0] > 0]
    q_high = [float(-run.min()) for run in runs if run[0] < 0]
    return max(q_low, default=0.0), max(q_high, default=0.0)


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


FIGURES = {"read": "read_snm_mv", "hold": "hold_snm_mv"}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    mode = argv[0] if argv else "read"
    if len(argv) > 1 or mode not in FIGURES:
        print(f"usage: python3 -m measure.snm [{'|'.join(FIGURES)}]", file=sys.stderr)
        return 2
    return report(FIGURES[mode], lambda: measure(run_dir()))


if __name__ == "__main__":
    sys.exit(main())
