#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cpu_table.py  Time of each bench's ngspice runs
# ----------------------------------------------------------------------------

import argparse
import os
import re
import sys

LOG = "run.log"
DECK = "run.sp"

# Written by `rusage totalcputime` at the end of each deck's control section.
# This ngspice build reports wall time there; with one thread a run and no
# more runs than cores it is the run's CPU time to within a few percent.
TIME_LINE = re.compile(r"^Total elapsed time \(seconds\) = (\S+)\s*$", re.M)
TIME_PREFIX = "Total elapsed time (seconds)"


class TimeError(Exception):
    pass


# ============================================================================
# Reading
# ============================================================================

def run_seconds(path):
    """Elapsed seconds that ngspice printed last in one run's log."""
    if not os.path.isfile(path):
        raise TimeError(f"{path}: no such file")
    with open(path, errors="replace") as handle:
        text = handle.read()
    found = TIME_LINE.findall(text)
    if not found:
        if TIME_PREFIX in text:
            raise TimeError(f"{path}: unreadable time line")
        raise TimeError(f"{path}: no time recorded")
    try:
        seconds = float(found[-1])
    except ValueError:
        raise TimeError(f"{path}: unreadable time '{found[-1]}'") from None
    if not seconds >= 0:
        raise TimeError(f"{path}: negative or undefined time '{found[-1]}'")
    return seconds


def run_folders(root):
    """Every folder under root that holds an ngspice run, by its deck.

    A planted fault's folder holds signoff's own run.log of the whole
    configuration beside a run/ folder, and no deck, so it is not a run;
    the fault's ngspice runs lie below it, each with its deck.
    """
    folders = []
    for folder, _, files in os.walk(root):
        if DECK in files:
            folders.append(folder)
    return sorted(folders)


def bench_name(root, folder):
    """The folder above a run, relative to the configuration's folder."""
    parent = os.path.relpath(os.path.dirname(folder), root)
    return parent[len("spec/"):] if parent.startswith("spec/") else parent


def collect(root):
    """({bench: [seconds]}, [errors]) over every run under root."""
    if not os.path.isdir(root):
        raise TimeError(f"{root}: no such folder")
    folders = run_folders(root)
    if not folders:
        raise TimeError(f"{root}: no runs")
    benches, errors = {}, []
    for folder in folders:
        try:
            seconds = run_seconds(os.path.join(folder, LOG))
        except TimeError as error:
            errors.append(str(error))
            continue
        benches.setdefault(bench_name(root, folder), []).append(seconds)
    return benches, errors


# ============================================================================
# Table
# ============================================================================

def seconds_text(seconds):
    """Whole seconds, with one decimal under 10 s."""
    return f"{seconds:.1f}" if seconds < 10 else f"{seconds:.0f}"


def table(benches):
    """Markdown rows of runs, time a run and total for each bench."""
    rows = ["| Bench | Runs | A run, s | Total, min |", "|---|---|---|---|"]
    every = []
    for name in sorted(benches):
        seconds = benches[name]
        every += seconds
        span = seconds_text(min(seconds))
        if len(seconds) > 1:
            span += " to " + seconds_text(max(seconds))
        rows.append(f"| {name} | {len(seconds)} | {span} | {sum(seconds) / 60:.1f} |")
    rows.append(f"| total | {len(every)} | | {sum(every) / 60:.1f} |")
    two_cores = max(max(every), sum(every) / 2) / 60
    rows.append("")
    rows.append(f"On 2 cores at least {two_cores:.1f} min of wall time "
                "(the longer of the longest run and half the total).")
    return "\n".join(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Time of each bench's ngspice runs in signoff's run folders")
    parser.add_argument("folders", nargs="+", help="a configuration's run folder, such as build/signoff/sram")
    arguments = parser.parse_args(argv)

    status = 0
    for root in arguments.folders:
        print(f"== {root}")
        try:
            benches, errors = collect(root)
        except TimeError as error:
            print(f"cpu_table: {error}", file=sys.stderr)
            status = 1
            continue
        if benches:
            print(table(benches))
        for error in errors:
            print(f"cpu_table: {error}", file=sys.stderr)
        if errors:
            print(f"cpu_table: {len(errors)} runs without a time, left out of the table", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
