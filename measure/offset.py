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

# A latch given an input within a few millivolts of its flip point may
# still be regenerating at the strobe, and its sign then is its decision.
# Farther out it must have resolved, or the decision is set by coupling and
# leftover charge rather than by dv.
RESOLVE_WINDOW_MV = 4.0


class OffsetError(Exception):
    pass


# ============================================================================
# Reading
# ============================================================================

def read_trials(path):
    """Rows of (dv_mv, decision, probe_mv, resolved) from the bench's trial file."""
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
        trials.append((dv_mv, int(decision), probe_mv, int(resolved)))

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
    for trial in trials:
        dv_mv, probe_mv = trial[0], trial[2]
        if abs(probe_mv - reference) > PROBE_TOLERANCE_MV:
            raise OffsetError(
                f"mismatch probe changed between trials ({reference} mV, then {probe_mv} mV "
                f"at dv = {dv_mv} mV), so the trials did not test one amplifier")


def flip_point(trials):
    """Signed offset in mV, midway between the highest 0 and the lowest 1."""
    zeros = [trial[0] for trial in trials if trial[1] == 0]
    ones = [trial[0] for trial in trials if trial[1] == 1]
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


def check_resolved(trials, flip_mv):
    """Fail when a trial outside the window round the flip point had not resolved."""
    for trial in trials:
        dv_mv, resolved = trial[0], trial[3]
        if not resolved and abs(dv_mv - flip_mv) >= RESOLVE_WINDOW_MV:
            raise OffsetError(
                f"the latch had not resolved at the strobe with dv = {dv_mv} mV, "
                f"{abs(dv_mv - flip_mv):.2f} mV from its flip point at {flip_mv} mV")


def offset_mv(folder):
    trials = read_trials(os.path.join(folder, TRIALS_FILE))
    check_probe(trials)
    flip_mv = flip_point(trials)
    check_resolved(trials, flip_mv)
    return flip_mv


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
