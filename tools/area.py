#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# area.py  Area of the macro, block by block
# ----------------------------------------------------------------------------

import argparse
import csv
import glob
import os
import re
import subprocess
import sys
import tomllib
from collections import Counter

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from tools.datasheet import table  # noqa: E402

CONFIGURATION = "signoff/sram.toml"
CELLS         = "cells"
TOP           = "sram_macro"
OUT           = "build/datasheet/area.csv"
LEF           = "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
LATCH         = "sky130_fd_sc_hd__dlxtp_1"
BITS          = 256

# contacted diffusion on each side of a gate, um
DIFFUSION = 0.29

HEADER = ["block", "instances", "basis", "each_um2", "total_um2", "contains"]


class AreaError(Exception):
    pass


# ============================================================================
# Schematics
# ============================================================================

def read_netlists(folder):
    """{subcircuit: {"devices": [(W, L)], "instances": [child]}} of every .spice file."""
    paths = sorted(glob.glob(os.path.join(folder, "*.spice")))
    if not paths:
        raise AreaError(f"{folder}: no .spice files")
    lines = []
    for path in paths:
        with open(path) as handle:
            for number, text in enumerate(handle, start=1):
                text = text.strip()
                if text.startswith("+") and lines:
                    lines[-1][2] += " " + text[1:]
                elif text and not text.startswith("*"):
                    lines.append([path, number, text])

    circuits, current = {}, None
    for path, number, text in lines:
        words = text.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = circuits.setdefault(words[1], {"devices": [], "instances": []})
        elif keyword == ".ends":
            current = None
        elif current is None or keyword[0] == "c":
            # wire loads and lines outside a subcircuit hold no devices
            continue
        elif keyword[0] != "x":
            raise AreaError(f"{path}:{number}: unexpected element '{words[0]}'")
        else:
            positional = [word for word in words if "=" not in word]
            target = positional[-1]
            if not target.startswith("sky130_fd_pr__"):
                current["instances"].append(target)
                continue
            parameters = dict(word.lower().split("=", 1) for word in words if "=" in word)
            try:
                current["devices"].append((float(parameters["w"]), float(parameters["l"])))
            except (KeyError, ValueError):
                raise AreaError(f"{path}:{number}: device without a readable W and L") from None
    return circuits


def device_area(circuits, name, drawn):
    """(area um2, transistors, drawn parts) of one instance of a subcircuit."""
    if name not in circuits:
        raise AreaError(f"no subcircuit {name} in the schematics")
    circuit = circuits[name]
    area = sum(width * (length + 2 * DIFFUSION) for width, length in circuit["devices"])
    transistors, parts = len(circuit["devices"]), set()
    for child in circuit["instances"]:
        child_area, child_transistors, child_parts = device_area(circuits, child, drawn)
        area += child_area
        transistors += child_transistors
        parts |= child_parts
    if name in drawn:
        return drawn[name], transistors, {name}
    return area, transistors, parts


# ============================================================================
# Layouts
# ============================================================================

def drawn_blocks(root, configuration):
    """{block: bounding box area um2} of every [[cell]] with a layout."""
    path = os.path.join(root, configuration)
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    drawn = {}
    for cell in data.get("cell", []):
        if "layout" not in cell:
            continue
        gds = os.path.join(root, cell["layout"].replace("{cell}", cell["name"]))
        if not os.path.isfile(gds):
            raise AreaError(f"{gds}: no such file, though {configuration} lists {cell['name']} "
                            "with a layout; run make layout first")
        layout = db.Layout()
        layout.read(gds)
        top = layout.cell(cell["name"]) or layout.top_cell()
        box = top.dbbox() if top else db.DBox()
        if box.empty() or box.area() <= 0:
            raise AreaError(f"{gds}: no shapes in {cell['name']}")
        drawn[cell["name"]] = box.area()
    return drawn


def cell_area(lef, name):
    """Area um2 of a standard cell, from the SIZE of its MACRO in the LEF."""
    if not os.path.isfile(lef):
        raise AreaError(f"{lef}: no such file")
    with open(lef) as handle:
        text = handle.read()
    found = re.search(rf"^MACRO {name}\s*$(.*?)^END {name}\s*$", text, re.S | re.M)
    size = found and re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", found.group(1), re.M)
    if not size:
        raise AreaError(f"{lef}: no SIZE of {name}")
    return float(size.group(1)) * float(size.group(2))


# ============================================================================
# Table
# ============================================================================

def area_rows(root, configuration, top, lef):
    """Rows of HEADER: the top's blocks, their sum and the latch array."""
    circuits = read_netlists(os.path.join(root, CELLS))
    drawn = drawn_blocks(root, configuration)
    if top not in circuits:
        raise AreaError(f"no subcircuit {top} in the schematics")

    rows = []
    for block, count in Counter(circuits[top]["instances"]).items():
        each, transistors, parts = device_area(circuits, block, drawn)
        if block in drawn:
            basis = "drawn"
        else:
            basis = "drawn and device area" if parts else "device area"
        children = Counter(circuits[block]["instances"]).items()
        children = [f"{number} {child}" for child, number in children]
        contents = ", ".join(children + [f"{transistors} transistor" + "s" * (transistors != 1)])
        rows.append([block, count, basis, each, each * count, contents])

    total = sum(row[4] for row in rows)
    rows.append([top, 1, "sum", total, total, "the blocks above"])
    latch = cell_area(lef, LATCH)
    rows.append([LATCH, BITS, "standard cells", latch, latch * BITS,
                 f"{BITS} latches, for comparison"])
    return rows


def write_csv(rows, label, path):
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# {label}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(HEADER)
        for block, count, basis, each, total, contents in rows:
            writer.writerow([block, count, basis, f"{each:.2f}", f"{total:.2f}", contents])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Area of the macro, block by block")
    parser.add_argument("--root", default=ROOT, help="project root")
    parser.add_argument("--out", default=OUT, help="CSV table, relative to the root")
    arguments = parser.parse_args(argv)
    try:
        if "PDK_ROOT" not in os.environ:
            raise AreaError("PDK_ROOT is not set")
        lef = os.path.join(os.environ["PDK_ROOT"], LEF)
        rows = area_rows(arguments.root, CONFIGURATION, TOP, lef)
        commit = subprocess.run(["git", "-C", arguments.root, "rev-parse", "--short", "HEAD"],
                                capture_output=True, text=True)
        if commit.returncode != 0:
            raise AreaError(f"{arguments.root}: no git commit to name the run")
    except AreaError as error:
        print(f"area: {error}", file=sys.stderr)
        return 1
    write_csv(rows, f"`python3 tools/area.py` at commit {commit.stdout.strip()}",
              os.path.join(arguments.root, arguments.out))
    print(table(["Block", "Instances", "Basis", "Each, um2", "Area, um2", "Contains"],
                [[block, count, basis, f"{each:,.1f}", f"{total:,.1f}", contents]
                 for block, count, basis, each, total, contents in rows]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
