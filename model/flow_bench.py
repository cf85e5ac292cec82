# ----------------------------------------------------------------------------
# flow_bench.py  Slack and routing figures of the engine's flow
# ----------------------------------------------------------------------------

import glob
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RUN_SCRIPT = os.path.join(ROOT, "flow", "run.sh")
TIMING_SCRIPT = os.path.join(ROOT, "flow", "timing.tcl")

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

TIMING_REPORT = "engine_timing.rpt"
ROUTE_LOG = "5_2_route.log"

# The detailed router prints a count after each of its iterations and one
# completion line at the end of each call. A flow that repairs antennas calls
# it again, so the count before the last completion is the one left.
COUNT_TAG = "DRT-0199"
COUNT_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$")
DONE_TAG = "DRT-0198"

# A slack this large is OpenSTA's infinity, left where no path was timed.
MAX_SLACK_NS = 1e3


class FlowError(Exception):
    pass


# ============================================================================
# Reading
# ============================================================================

def read_text(path):
    if not os.path.isfile(path):
        raise FlowError(f"{path}: no such file")
    with open(path, errors="replace") as handle:
        return handle.read()


def read_timing(path):
    """Slacks by (check, corner) and the cell count from the timing report."""
    slacks = {}
    cells = None
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        if fields[0] == "cells" and len(fields) == 2 and fields[1].isdigit():
            cells = int(fields[1])
            continue
        if len(fields) != 3 or fields[0] not in CHECKS or fields[1] not in CORNERS:
            raise FlowError(f"{path}:{number}: not a slack line: {line!r}")
        try:
            slack = float(fields[2])
        except ValueError:
            raise FlowError(f"{path}:{number}: unreadable slack {fields[2]!r}") from None
        if not math.isfinite(slack) or abs(slack) >= MAX_SLACK_NS:
            raise FlowError(f"{path}:{number}: slack {fields[2]} means no path was timed")
        key = (fields[0], fields[1])
        if key in slacks:
            raise FlowError(f"{path}:{number}: second {fields[0]} slack at {fields[1]}")
        slacks[key] = slack

    missing = [f"{check} at {corner}" for check in CHECKS for corner in CORNERS
               if (check, corner) not in slacks]
    if missing:
        raise FlowError(f"{path}: no slack for {', '.join(missing)}")
    if cells is None:
        raise FlowError(f"{path}: no cell count")
    return slacks, cells


def worst_slack(slacks, check):
    """The smallest slack of one check over the corners, and its corner."""
    corner = min(CORNERS, key=lambda name: slacks[(check, name)])
    return slacks[(check, corner)], corner


def route_violations(path):
    """Violations left by the detailed router's last completed call."""
    count = None
    left = None
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        if COUNT_TAG in line:
            found = COUNT_LINE.search(line)
            if not found:
                raise FlowError(f"{path}:{number}: unreadable violation count: {line!r}")
            count = int(found.group(1))
        elif DONE_TAG in line:
            if count is None:
                raise FlowError(f"{path}:{number}: routing completed with no violation count")
            left = count
            count = None
    if left is None:
        raise FlowError(f"{path}: detailed routing never completed")
    if count is not None:
        raise FlowError(f"{path}: the last detailed routing call did not complete")
    return left


def find_one(run_dir, kind, name):
    """The one file of that name under the flow's results, logs or reports."""
    found = glob.glob(os.path.join(run_dir, kind, "*", "*", "*", name))
    if len(found) != 1:
        raise FlowError(f"{len(found)} files {name} under {os.path.join(run_dir, kind)}, not 1")
    return found[0]


# ============================================================================
# Runs
# ============================================================================

def run(command, log_path):
    """Run one command into a log, and fail with the log's end."""
    with open(log_path, "w") as log:
        status = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL).returncode
    if status != 0:
        with open(log_path, errors="replace") as log:
            tail = log.read().splitlines()[-20:]
        raise FlowError(f"{' '.join(command)} exited with {status}; end of {log_path}:\n"
                        + "\n".join(tail))


def measure(folder):
    run_dir = os.path.join(folder, "orfs")
    run(["bash", RUN_SCRIPT, run_dir], os.path.join(folder, "flow.log"))

    # The run target pipes OpenROAD through tee and so loses its exit status;
    # a report left over from an earlier run must not stand in for this one.
    for stale in glob.glob(os.path.join(run_dir, "reports", "*", "*", "*", TIMING_REPORT)):
        os.remove(stale)
    run(["bash", RUN_SCRIPT, run_dir, "run", f"RUN_SCRIPT={TIMING_SCRIPT}",
         "RUN_LOG_NAME_STEM=engine_timing"], os.path.join(folder, "timing.log"))

    slacks, cells = read_timing(find_one(run_dir, "reports", TIMING_REPORT))
    violations = route_violations(find_one(run_dir, "logs", ROUTE_LOG))
    return slacks, cells, violations


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("flow_bench: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)

    try:
        slacks, cells, violations = measure(folder)
        setup, setup_corner = worst_slack(slacks, "setup")
        hold, hold_corner = worst_slack(slacks, "hold")
    except FlowError as error:
        print(f"flow_bench: {error}", file=sys.stderr)
        return 1

    times = os.times()
    cpu_s = times.children_user + times.children_system
    for check in CHECKS:
        corners = ", ".join(f"{slacks[(check, corner)]:.4f} ns at {corner}" for corner in CORNERS)
        print(f"flow: {check} slack {corners}")
    print(f"flow: {cells} cells after routing, without fill, decap and tap cells")
    print(f"flow: CPU time {cpu_s:.1f} s (user {times.children_user:.1f} s, "
          f"system {times.children_system:.1f} s)")
    print(f"flow: worst setup at {setup_corner}, worst hold at {hold_corner}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
