#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# drv.py  Data retention voltage from the hold SNM sweep
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys

BENCH = "hold_snm"
FIGURE = "hold_snm_mv"
POST_LOG = "post.log"
SAMPLES = 50
LIMIT_MV = 60.0
SUPPLIES = "1.00,0.95,0.90,0.85,0.80,0.75,0.70,0.65,0.60,0.55,0.50,0.45,0.40"
CORNERS = "tt,ss,ff,sf,fs"
TEMPS = "-40,85"

# signoff names each mismatch run by corner, point and sample
RUN_NAME = re.compile(r"^(?P<corner>[a-z]+)_temp_(?P<temp>-?\d+(?:\.\d+)?)"
                      r"_vdd_(?P<vdd>\d+(?:\.\d+)?)_sample_(?P<sample>\d+)$")


class SweepError(Exception):
    pass


# ============================================================================
# Reading
# ============================================================================

def millivolts(text):
    return int(round(float(text) * 1000))


def read_figure(path, figure):
    """The one value that a post script printed under the figure's name."""
    if not os.path.isfile(path):
        raise SweepError(f"{path}: no such file")
    pattern = re.compile(rf"^{re.escape(figure)}\s*=\s*(\S+)\s*$")
    found = []
    with open(path, errors="replace") as handle:
        for line in handle:
            line = line.strip()
            if not line:
                continue
            match = pattern.match(line)
            if not match:
                raise SweepError(f"{path}: unparsed line '{line}'")
            found.append(match.group(1))
    if len(found) != 1:
        raise SweepError(f"{path}: {len(found)} values of {figure}, not one")
    try:
        value = float(found[0])
    except ValueError:
        raise SweepError(f"{path}: unreadable value '{found[0]}'") from None
    if not math.isfinite(value):
        raise SweepError(f"{path}: non-finite value '{found[0]}'")
    return value


def collect(folders, bench=BENCH, figure=FIGURE):
    """({(corner, temp, mV): {sample: value}}, [errors]) over the runs of every folder."""
    points, errors = {}, []
    for root in folders:
        runs = os.path.join(root, "spec", bench)
        if not os.path.isdir(runs):
            errors.append(f"{runs}: no such folder")
            continue
        names = sorted(os.listdir(runs))
        if not names:
            errors.append(f"{runs}: no runs")
        for name in names:
            match = RUN_NAME.match(name)
            if not match:
                errors.append(f"{os.path.join(runs, name)}: not a run folder of this sweep")
                continue
            key = (match["corner"], round(float(match["temp"])), millivolts(match["vdd"]))
            sample = int(match["sample"])
            try:
                value = read_figure(os.path.join(runs, name, POST_LOG), figure)
            except SweepError as error:
                errors.append(str(error))
                continue
            samples = points.setdefault(key, {})
            if sample in samples:
                errors.append(f"{os.path.join(runs, name)}: sample {sample} of this point seen twice")
                continue
            samples[sample] = value
    return points, errors


def check_grid(points, corners, temps, supplies, samples):
    """Errors for every point missing, off the grid, or without exactly its samples."""
    errors = []
    expected = {(corner, temp, supply) for corner in corners for temp in temps for supply in supplies}
    for key in sorted(expected - set(points)):
        errors.append(f"no runs at {point_text(key)}")
    for key in sorted(set(points) - expected):
        errors.append(f"runs at {point_text(key)}, which is not on the sweep's grid")
    for key in sorted(expected & set(points)):
        found = points[key]
        if sorted(found) != list(range(1, samples + 1)):
            errors.append(f"{len(found)} samples at {point_text(key)}, not samples 1 to {samples}")
    return errors


def point_text(key):
    corner, temp, supply = key
    return f"{corner} {temp} C {supply / 1000:.2f} V"


# ============================================================================
# Statistics and choice
# ============================================================================

def statistics(values):
    """(mean, sigma, mean - 3 sigma), sigma over n - 1 as in the row's 3sigma statistic."""
    count = len(values)
    if count < 2:
        raise SweepError(f"{count} values give no sigma")
    mean = sum(values) / count
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (count - 1))
    return mean, sigma, mean - 3.0 * sigma


def choose_retention(figures, supplies, limit):
    """Lowest supply that holds the limit at every point, with every step above it holding too.

    figures maps (corner, temp, mV) to mean - 3 sigma. The supply passes
    through each step above V_RET on the way down and back, so a step that
    passes again below a failing one is never chosen. None when the highest
    step already fails.
    """
    chosen = None
    for supply in sorted(supplies, reverse=True):
        step = [figure for (_, _, at), figure in figures.items() if at == supply]
        if not step:
            raise SweepError(f"no figures at {supply / 1000:.2f} V")
        if min(step) < limit:
            break
        chosen = supply
    return chosen


# ============================================================================
# Tables
# ============================================================================

def simple_table(title, header, rows):
    """A reStructuredText simple table, every column as wide as its widest cell."""
    widths = [max(len(row[column]) for row in [header] + rows) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(cell.rjust(width) for cell, width in zip(row, widths)).rstrip()

    body = [rule, line(header), rule] + [line(row) for row in rows] + [rule]
    return "\n".join([f".. table:: {title}", ""] + ["   " + text for text in body])


def tables(stats, corners, temps, supplies):
    columns = [(corner, temp) for corner in corners for temp in temps]
    header = ["VDD, V"] + [f"{corner} {temp}" for corner, temp in columns]
    margin_rows, spread_rows = [], []
    for supply in sorted(supplies, reverse=True):
        cells = [stats[(corner, temp, supply)] for corner, temp in columns]
        worst = min(cell[2] for cell in cells)
        margin_rows.append([f"{supply / 1000:.2f}"] + [f"{cell[2]:.0f}" for cell in cells] + [f"{worst:.0f}"])
        spread_rows.append([f"{supply / 1000:.2f}"] + [f"{cell[0]:.0f} / {cell[1]:.1f}" for cell in cells])
    return (simple_table("Hold SNM, mean - 3 sigma, mV", header + ["Worst"], margin_rows) + "\n\n"
            + simple_table("Hold SNM, mean / sigma, mV", header, spread_rows))


def csv_text(stats):
    lines = ["corner,temp_c,vdd_v,samples,mean_mv,sigma_mv,mean_3sigma_mv"]
    for (corner, temp, supply), (mean, sigma, figure, count) in sorted(stats.items()):
        lines.append(f"{corner},{temp},{supply / 1000:.2f},{count},{mean:.3f},{sigma:.3f},{figure:.3f}")
    return "\n".join(lines) + "\n"


# ============================================================================
# Command
# ============================================================================

def number_list(text, convert):
    try:
        return [convert(item) for item in text.split(",") if item.strip()]
    except ValueError:
        raise SystemExit(f"drv.py: unreadable list '{text}'") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Data retention voltage from signoff sim runs of the hold bench")
    parser.add_argument("folders", nargs="+", help="an --out folder of signoff sim, one a corner")
    parser.add_argument("--supplies", default=SUPPLIES, help="the sweep's steps in V")
    parser.add_argument("--corners", default=CORNERS)
    parser.add_argument("--temps", default=TEMPS, help="in C")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="samples a point")
    parser.add_argument("--limit", type=float, default=LIMIT_MV, help="least mean - 3 sigma in mV")
    parser.add_argument("--table", help="write the reStructuredText tables here too")
    parser.add_argument("--csv", help="write every point's statistics here")
    arguments = parser.parse_args(argv)

    supplies = number_list(arguments.supplies, millivolts)
    corners = number_list(arguments.corners, str.strip)
    temps = number_list(arguments.temps, lambda text: round(float(text)))

    points, errors = collect(arguments.folders)
    errors += check_grid(points, corners, temps, supplies, arguments.samples)
    if errors:
        for error in errors:
            print(f"drv.py: {error}", file=sys.stderr)
        print(f"drv.py: {len(errors)} problems, no table", file=sys.stderr)
        return 1

    stats = {}
    for key, found in points.items():
        values = [found[sample] for sample in sorted(found)]
        stats[key] = statistics(values) + (len(values),)
    retention = choose_retention({key: stat[2] for key, stat in stats.items()}, supplies, arguments.limit)

    text = tables(stats, corners, temps, supplies)
    if retention is None:
        verdict = f"V_RET: none, the highest step is under {arguments.limit:g} mV somewhere"
    else:
        verdict = f"V_RET = {retention / 1000:.2f} V"
    print(text)
    print()
    print(verdict)

    if arguments.table:
        with open(arguments.table, "w") as handle:
            handle.write(f".. Generated by tools/drv.py from {' '.join(arguments.folders)}\n\n")
            handle.write(text + "\n\n" + verdict + "\n")
    if arguments.csv:
        with open(arguments.csv, "w") as handle:
            handle.write(csv_text(stats))
    return 0 if retention is not None else 1


if __name__ == "__main__":
    sys.exit(main())
