#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_datasheet.py  Generates the datasheet's plots from the last run
# ----------------------------------------------------------------------------

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure import offset, snm  # noqa: E402
from measure.curves import MeasureError  # noqa: E402
from tools import datasheet  # noqa: E402
from tools.datasheet import DatasheetError  # noqa: E402

SIZE_LIMIT = 150_000
DPI = 100
CONFIGURATION = "sram"

CORNER_ORDER = ["tt", "ss", "ff", "sf", "fs"]
MARKERS = {(1.5, -40.0): "v", (1.5, 85.0): "^", (1.95, -40.0): "s", (1.95, 85.0): "D"}
SOURCE = "schematic with extracted slice"


# ============================================================================
# Run data
# ============================================================================

def load_run(root):
    """Configuration, row table, values and label of the macro's run."""
    run = datasheet.read_run(root, os.path.join(root, "signoff", f"{CONFIGURATION}.toml"))
    run["rows"] = {row["name"]: row for row in run["configuration"]["rows"]}
    run["label"] = f"run {CONFIGURATION} at {run['commit']}"
    return run


def row_points(run, name):
    """[(corner, vdd, temp, value)] of one row, in the order of the values."""
    corners = run["configuration"]["corners"]
    if name not in run["values"]:
        raise DatasheetError(f"row {name}: no values in the run")
    return [datasheet.parse_where(where, corners) + (value,) for where, value in run["values"][name]]


def parse_folder(folder, corners):
    """(corner, vdd, temp, sample) of a run folder such as 'sf_temp_85_vdd_1.5_sample_3'."""
    matches = [name for name in corners if folder == name or folder.startswith(name + "_")]
    if not matches:
        raise DatasheetError(f"run folder {folder}: unknown corner")
    corner = max(matches, key=len)
    words = folder[len(corner):].split("_")[1:]
    if len(words) % 2:
        raise DatasheetError(f"run folder {folder}: unpaired '{words[-1]}'")
    point = {"vdd": corners[corner]["vdd"], "temp": corners[corner]["temp"], "sample": None}
    for key, text in zip(words[::2], words[1::2]):
        try:
            point[key] = int(text) if key == "sample" else float(text)
        except ValueError:
            raise DatasheetError(f"run folder {folder}: unreadable {key} '{text}'") from None
    return corner, float(point["vdd"]), float(point["temp"]), point["sample"]


def sample_folders(root, bench, corner, vdd, temp, corners):
    """{sample: folder} of one bench's mismatch runs at one point."""
    base = os.path.join(root, datasheet.SIGNOFF, CONFIGURATION, "spec", bench)
    if not os.path.isdir(base):
        raise DatasheetError(f"{base}: no such folder")
    found = {}
    for name in sorted(os.listdir(base)):
        if not os.path.isdir(os.path.join(base, name)):
            continue
        point = parse_folder(name, corners)
        if point[:3] == (corner, vdd, temp):
            if point[3] is None:
                raise DatasheetError(f"{base}/{name}: a run without a sample number")
            found[point[3]] = os.path.join(base, name)
    return found


def check_samples(found, row, where):
    if len(found) != row["samples"]:
        raise DatasheetError(f"{where}: {len(found)} samples, not the row's {row['samples']}")


def save(figure, path):
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    check_size(path)


def check_size(path):
    size = os.path.getsize(path)
    if size > SIZE_LIMIT:
        raise DatasheetError(f"{path}: {size} bytes, over the {SIZE_LIMIT} byte limit")
    print(f"{path}: {size} bytes")
    return size


def corner_axis(axes, corners):
    order = [corner for corner in CORNER_ORDER if corner in corners]
    axes.set_xticks(range(len(order)), order)
    axes.set_xlim(-0.5, len(order) - 0.5)
    axes.grid(True, axis="y", linewidth=0.4, alpha=0.5)
    return {corner: index for index, corner in enumerate(order)}


# ============================================================================
# Access time and bitline differential
# ============================================================================

def plot_access(run, path):
    figure, panels = plt.subplots(1, 2, figsize=(8.0, 3.4))
    for axes, name, label in ((panels[0], "access_time", "Access time, ns"),
                              (panels[1], "bitline_differential", "Bitline differential, mV")):
        row = run["rows"][name]
        points = row_points(run, name)
        place = corner_axis(axes, {point[0] for point in points})
        for key in sorted({(vdd, temp) for _, vdd, temp, _ in points}):
            chosen = [point for point in points if (point[1], point[2]) == key]
            axes.plot([place[point[0]] for point in chosen], [point[3] for point in chosen],
                      linestyle="none", marker=MARKERS.get(key, "o"), markersize=5,
                      label=f"{key[0]:.2f} V, {key[1]:g} C")
        limit = row.get("max", row.get("min"))
        axes.axhline(limit, color="black", linestyle="--", linewidth=0.8)
        axes.set_ylabel(label)
        axes.set_ylim(bottom=0)
        axes.legend(fontsize=7, loc="lower right")
    figure.suptitle(f"Access and differential, {SOURCE}, {run['label']}", fontsize=9)
    figure.tight_layout()
    save(figure, path)


# ============================================================================
# Butterfly at the worst read SNM point
# ============================================================================

def butterfly_curves(folder):
    """(Q, QB) of both half-curves of one sample, read as measure.snm reads them."""
    first = snm._forced_curve(os.path.join(folder, snm.FORCED_Q), snm.COLUMNS[0])
    second = snm._forced_curve(os.path.join(folder, snm.FORCED_QB), snm.COLUMNS[1])
    return first, second


def worst_sample(folders):
    """(sample, read SNM in volts, curves) of the sample with the least SNM."""
    worst = None
    for sample, folder in sorted(folders.items()):
        curves = butterfly_curves(folder)
        value = snm.read_snm(*curves[0], *curves[1])
        if worst is None or value < worst[1]:
            worst = (sample, value, curves)
    if worst is None:
        raise DatasheetError("no samples")
    return worst


def plot_butterfly(root, run, path):
    row = run["rows"]["read_snm"]
    corners = run["configuration"]["corners"]
    figure = run["report"]["figures"].get("spec.read_snm")
    if figure is None:
        raise DatasheetError("the report has no read_snm figure")
    where = datasheet.points_at(run["values"]["read_snm"], figure, "read_snm")[0][0]
    corner, vdd, temp = datasheet.parse_where(where, corners)
    folders = sample_folders(root, "snm", corner, vdd, temp, corners)
    check_samples(folders, row, f"snm at {corner}, {vdd} V, {temp} C")
    sample, value, _ = worst_sample(folders)

    figure, axes = plt.subplots(figsize=(4.2, 4.2))
    for number, folder in sorted(folders.items()):
        if number != sample:
            first, second = butterfly_curves(folder)
            axes.plot(*first, color="0.8", linewidth=0.5)
            axes.plot(*second, color="0.8", linewidth=0.5)
    first, second = butterfly_curves(folders[sample])
    axes.plot(*first, color="tab:blue", linewidth=1.4, label="Q forced")
    axes.plot(*second, color="tab:red", linewidth=1.4, label="QB forced")
    axes.set_xlabel("Q, V")
    axes.set_ylabel("QB, V")
    axes.set_xlim(0, vdd)
    axes.set_ylim(0, vdd)
    axes.set_aspect("equal")
    axes.grid(True, linewidth=0.4, alpha=0.5)
    axes.legend(fontsize=7, loc="upper right")
    axes.set_title(f"Read butterfly, {corner}, {vdd:.2f} V, {temp:g} C, sample {sample}\n"
                   f"read SNM {value * 1000:.1f} mV, schematic of the cell, {run['label']}",
                   fontsize=8)
    figure.tight_layout()
    save(figure, path)
    return corner, vdd, temp, sample, value


# ============================================================================
# Sense offset against the bitline differential
# ============================================================================

def least_differential(run, vdd):
    """{corner: least bitline differential in mV at one supply}."""
    least = {}
    for corner, point_vdd, _, value in row_points(run, "bitline_differential"):
        if point_vdd == vdd:
            least[corner] = min(value, least.get(corner, value))
    return least


def offsets_by_corner(root, run):
    """{corner: [offset in mV of each sample]} at the offset row's supply."""
    row = run["rows"]["sense_offset"]
    corners = run["configuration"]["corners"]
    vdd = float(row["at"]["vdd"])
    found = {}
    for corner in row.get("corners", list(corners)):
        temp = float(corners[corner]["temp"])
        folders = sample_folders(root, "offset", corner, vdd, temp, corners)
        check_samples(folders, row, f"offset at {corner}, {vdd} V")
        try:
            found[corner] = [offset.offset_mv(folder) for _, folder in sorted(folders.items())]
        except offset.OffsetError as error:
            raise DatasheetError(f"offset at {corner}: {error}") from None
    return vdd, found


def sample_sigma(values):
    """Standard deviation over samples, with n - 1 as signoff takes it."""
    mean = sum(values) / len(values)
    return (sum((value - mean) ** 2 for value in values) / (len(values) - 1)) ** 0.5


def check_sigmas(run, vdd, found):
    """Fail unless each corner's sigma is the one that the run judged."""
    judged = {corner: value for corner, point_vdd, _, value in row_points(run, "sense_offset")
              if point_vdd == vdd}
    for corner, values in found.items():
        if corner not in judged:
            raise DatasheetError(f"sense_offset: no sigma at {corner}, {vdd} V in the run")
        sigma = sample_sigma(values)
        if abs(sigma - judged[corner]) > 1e-3 * judged[corner]:
            raise DatasheetError(f"sense_offset at {corner}: sigma {sigma:.4f} mV of the trial "
                                 f"files, {judged[corner]:.4f} mV in the run")


def write_offset_table(found, vdd, label, path):
    """Each corner's offset mean and sigma, for the datasheet's table."""
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    with open(path, "w") as handle:
        handle.write(f"# {label}\n")
        handle.write("corner,vdd,samples,mean_mv,sigma_mv\n")
        for corner in [corner for corner in CORNER_ORDER if corner in found]:
            values = found[corner]
            handle.write(f"{corner},{vdd:g},{len(values)},{sum(values) / len(values):.3f},"
                         f"{sample_sigma(values):.3f}\n")


def plot_offset(root, run, path):
    vdd, found = offsets_by_corner(root, run)
    check_sigmas(run, vdd, found)
    write_offset_table(found, vdd, run["label"], os.path.join(root, datasheet.OFFSET_TABLE))
    differential = least_differential(run, vdd)
    missing = [corner for corner in found if corner not in differential]
    if missing:
        raise DatasheetError(f"no bitline differential at {vdd} V for {', '.join(missing)}")

    figure, axes = plt.subplots(figsize=(6.0, 3.8))
    place = corner_axis(axes, set(found))
    first = True
    for corner, values in found.items():
        middle = place[corner]
        spread = [middle + 0.3 * (index / max(len(values) - 1, 1) - 0.5)
                  for index in range(len(values))]
        level = differential[corner]
        axes.plot(spread, values, linestyle="none", marker="o", markersize=3, color="tab:blue",
                  label="offset of each sample" if first else None)
        axes.plot([middle - 0.3, middle + 0.3], [level] * 2, color="tab:red", linewidth=1.6,
                  label="least bitline differential" if first else None)
        axes.plot([middle - 0.3, middle + 0.3], [-level] * 2, color="tab:red", linewidth=1.6)
        mean = sum(values) / len(values)
        axes.text(middle, 0.45 * level, f"mean {mean:.2f}\nsigma {sample_sigma(values):.2f}",
                  ha="center", fontsize=7)
        first = False
    top = 1.45 * max(differential.values())
    axes.set_ylim(-top, top)
    axes.axhline(0, color="black", linewidth=0.5)
    axes.set_ylabel("mV")
    axes.legend(fontsize=7, loc="upper center", ncol=2)
    axes.set_title(f"Sense offset against bitline differential, {vdd:.2f} V\n"
                   f"{SOURCE}, {run['label']}", fontsize=8)
    figure.tight_layout()
    save(figure, path)


# ============================================================================
# Read energy by block
# ============================================================================

def plot_energy(root, path):
    split = datasheet.read_split(root)
    blocks = sorted(split["blocks"].items(), key=lambda item: item[1])
    figure, axes = plt.subplots(figsize=(6.0, 3.4))
    axes.barh([name for name, _ in blocks], [value for _, value in blocks], color="tab:blue")
    for index, (_, value) in enumerate(blocks):
        axes.text(value, index, f" {value:.3f}", va="center", fontsize=7)
    axes.set_xlabel("Energy of one read, pJ")
    axes.set_xlim(0, 1.2 * max(value for _, value in blocks))
    axes.grid(True, axis="x", linewidth=0.4, alpha=0.5)
    axes.set_title(f"Read energy by block, {split['total']:.3f} pJ in all\n"
                   f"schematic slice at tt, 1.80 V, 27 C, split_read at {split['commit']}",
                   fontsize=8)
    figure.tight_layout()
    save(figure, path)


# ============================================================================
# Entry point
# ============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="Generates the datasheet's plots")
    parser.add_argument("--root", default=datasheet.ROOT, help="project root")
    arguments = parser.parse_args(argv)
    root = arguments.root
    plots = {name: os.path.join(root, path) for name, path in datasheet.PLOTS.items()}
    try:
        run = load_run(root)
        plot_access(run, plots["access"])
        plot_butterfly(root, run, plots["butterfly"])
        plot_offset(root, run, plots["offset"])
        plot_energy(root, plots["energy"])
        for picture in datasheet.LAYOUT_PNGS:
            check_size(os.path.join(root, picture))
    except (DatasheetError, MeasureError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
