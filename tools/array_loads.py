#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# array_loads.py  Wire loads of the drawn array's lines
# ----------------------------------------------------------------------------

import argparse
import os
import re
import sys
from collections import defaultdict

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from tools.wire_energy import WireEnergyError, capacitors, read_text  # noqa: E402

EXTRACTED = "build/extracted/sram_array.spice"
ROWS = 16
COLUMNS = 16

# The replica bitline holds half a column's cells, so it takes half a
# bitline's wire.
REPLICA_CELLS = 8

# Where the copies of the array's wire are typed in
REPLICA = "cells/sram_replica.spice"
MODEL = "model/blocks.py"
REPLICA_LINE = re.compile(r"^cwire_(rwl|rbl)\s+\S+\s+\S+\s+([0-9.]+)f\s*$", re.MULTILINE)
MODEL_LINE = re.compile(r"^(BITLINE|WORDLINE)_WIRE_FF\s*=\s*([0-9.]+)\s*$", re.MULTILINE)


class LoadError(Exception):
    pass


def net_totals(text):
    """Farads on each net of the extracted array, ground and coupling alike."""
    try:
        _, caps = capacitors(text, "sram_array")
    except WireEnergyError as error:
        raise LoadError(str(error)) from None
    totals = defaultdict(float)
    for _, first, second, farads in caps:
        totals[first.upper()] += farads
        totals[second.upper()] += farads
    return totals


def loads(text):
    """Mean and largest wire of the bitlines and word lines, in fF."""
    totals = net_totals(text)
    groups = {
        "bitline": [f"BL{col}" for col in range(COLUMNS)] + [f"BLB{col}" for col in range(COLUMNS)],
        "wordline": [f"WL{row}" for row in range(ROWS)],
    }
    result = {}
    for group, nets in groups.items():
        missing = [net for net in nets if net not in totals]
        if missing:
            raise LoadError(f"no capacitance on {', '.join(missing[:4])}")
        values = [totals[net] * 1e15 for net in nets]
        result[f"{group}_mean_ff"] = sum(values) / len(values)
        result[f"{group}_max_ff"] = max(values)
    return result


def copies(root=ROOT):
    """The wire loads typed into the replica and the model's block runs, in fF."""
    found = {}
    replica = read_text(os.path.join(root, REPLICA), "replica schematic")
    for net, value in REPLICA_LINE.findall(replica):
        found[f"replica_{net}"] = float(value)
    model = read_text(os.path.join(root, MODEL), "model's block runs")
    for line, value in MODEL_LINE.findall(model):
        found[f"model_{line.lower()}"] = float(value)
    expected = {"replica_rwl", "replica_rbl", "model_bitline", "model_wordline"}
    if set(found) != expected:
        raise LoadError(f"wire loads not found: {', '.join(sorted(expected - set(found)))}")
    return found


def targets(measured):
    """What each copy should be: the far word line, half a bitline for the
    replica, a whole bitline and word line for the model."""
    return {
        "replica_rwl": measured["wordline_max_ff"],
        "replica_rbl": measured["bitline_max_ff"] * REPLICA_CELLS / ROWS,
        "model_bitline": measured["bitline_max_ff"],
        "model_wordline": measured["wordline_max_ff"],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default=os.path.join(ROOT, EXTRACTED))
    args = parser.parse_args(argv)
    try:
        measured = loads(read_text(args.netlist, "extracted array"))
        typed = copies()
    except (LoadError, WireEnergyError) as error:
        print(f"array_loads: {error}", file=sys.stderr)
        return 1
    for name, value in measured.items():
        print(f"{name} = {value:.2f}")
    for name, value in targets(measured).items():
        print(f"{name}: typed {typed[name]:.2f} fF, extracted {value:.2f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
