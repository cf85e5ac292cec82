# ----------------------------------------------------------------------------
# offset.py  Sense amplifier offset from the bisection trials
# ----------------------------------------------------------------------------

import os
import sys

TRIALS_FILE = "offset_trials.txt"

# The probe is taken before any trial's dv reaches the latch, so repeated
# trials of one sample give identical numbers. A redrawn mismatch moves it by
# millivolts.
PROBE_TOLERANCE_MV = 1e-3

# Widest final bracket accepted, under a tenth of the specification's 12 mV
# limit on offset sigma. Seven trials over +-64 mV leave exactly 1 mV.
MAX_BRACKET_MV = 1.0


class OffsetError(Exception):
    pass


# ============================================================================
# Reading
# ============================================================================

def read_trials(path):
    """Rows of (dv_mv, decision, probe_mv) from the bench's trial file."""
    if not os.path.isfile(path):
        raise OffsetError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip() and not line.startswith("#")]
    if not lines:
        raise OffsetError(f"{path}: empty file")

    header = lines[0]
    if len(header) != 2 or header[0] != "trials":
        raise OffsetError(f"{path}: first line must be 'trials N', not '{' '.join(header)}'")
    try:
        planned = int(header[1])
    except ValueError:
        raise OffsetError(f"{path}: unreadable trial count '{header[1]}'") from None

    trials = []
    for number, fields in enumerate(lines[1:], start=1):
        if len(fields) != 5:
            raise OffsetError(f"{path}: trial row {number} has {len(fields)} fields, not 5")
        try:
            dv_mv, decision, probe_mv = float(fields[1]), float(fields[2]), float(fields[3])
            resolved = float(fields[4])
        except ValueError:
            raise OffsetError(f"{path}: unreadable number in trial row {number}") from None
        if decision not in (0.0, 1.0):
            raise OffsetError(f"{path}: decision {fields[2]} in trial row {number} is not 0 or 1")
        if resolved not in (0.0, 1.0):
            raise OffsetError(f"{path}: resolved flag {fields[4]} in trial row {number} is not 0 or 1")

        # A latch that has not resolved at the strobe gives a decision set by
        # coupling and leftover charge, not by dv, so the trial is void.
        if resolved != 1.0:
            raise OffsetError(
                f"{path}: the latch had not resolved at the strobe in trial row {number} "
                f"(dv = {fields[1]} mV)")
        trials.append((dv_mv, int(decision), probe_mv))

    if len(trials) != planned:
        raise OffsetError(f"{path}: {len(trials)} trials recorded, {planned} planned")
    if len(trials) < 2:
        raise OffsetError(f"{path}: at least two trials are needed")
    return trials


# ============================================================================
# Reduction
# ============================================================================

def check_probe(trials):
    """Fail when the mismatch probe differs between trials of one run."""
    reference = trials[0][2]
    for dv_mv, _, probe_mv in trials:
        if abs(probe_mv - reference) > PROBE_TOLERANCE_MV:
            raise OffsetError(
                f"mismatch probe changed between trials ({reference} mV, then {probe_mv} mV "
                f"at dv = {dv_mv} mV), so the trials did not test one amplifier")


def flip_point(trials):
    """Signed offset in mV, midway between the highest 0 and the lowest 1."""
    zeros = [dv for dv, decision, _ in trials if decision == 0]
    ones = [dv for dv, decision, _ in trials if decision == 1]
    if not zeros or not ones:
        raise OffsetError("every trial read the same value, so the flip point is outside the search")
    highest_zero = max(zeros)
    lowest_one = min(ones)
    if highest_zero >= lowest_one:
        raise OffsetError(
            f"decisions are not monotonic in dv (0 at {highest_zero} mV, 1 at {lowest_one} mV)")
    if lowest_one - highest_zero > MAX_BRACKET_MV + 1e-9:
        raise OffsetError(
            f"final bracket {highest_zero} to {lowest_one} mV is wider than {MAX_BRACKET_MV} mV")
    return (highest_zero + lowest_one) / 2


def offset_mv(folder):
    trials = read_trials(os.path.join(folder, TRIALS_FILE))
    check_probe(trials)
    return flip_point(trials)


# ============================================================================
# Entry point
# ============================================================================

def main():
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise OffsetError("SIGNOFF_DIR is not set")
        value = offset_mv(folder)
    except OffsetError as error:
        print(f"offset_mv: {error}", file=sys.stderr)
        return 1
    print(f"offset_mv = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
