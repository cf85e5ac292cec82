#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# wire_energy.py  Read energy of the drawn slice's wires, net by net
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import resource
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import blocks  # noqa: E402
from tools.supply_split import wrap  # noqa: E402

SLICE       = "sram_column"
MACRO       = "sram_macro"
INSTANCE    = "xcolumn0"
SLICES      = 4
SUPPLY_PORT = "VDD"
GROUND      = {"0", "gnd"}
WAVES       = "waves.dat"
TABLE       = "wire_energy.md"

# The window is the access bench's repeat read, of the word just written,
# so both figures cover the same read.
WINDOW = re.compile(r"^meas tran charge integ i\(vdd\) from=(\S+)n to=(\S+)n", re.MULTILINE)

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?$")


class WireEnergyError(Exception):
    pass


# ============================================================================
# Netlists
# ============================================================================

def read_text(path, what):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise WireEnergyError(f"cannot read the {what} {path}: {error.strerror}") from None


def statements(text):
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    return [line for line in joined if line and not line.startswith("*")]


def spice_number(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise WireEnergyError(f"not a number: {text!r}")
    value = float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)
    if not math.isfinite(value):
        raise WireEnergyError(f"not a finite number: {text!r}")
    return value


def subckt(text, name):
    """Port names and body statements of one subcircuit."""
    ports, body, inside = None, [], False
    for line in statements(text):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt" and tokens[1].lower() == name.lower():
            ports, inside = [t for t in tokens[2:] if "=" not in t], True
        elif keyword == ".ends" and inside:
            return ports, body
        elif inside:
            body.append(tokens)
    raise WireEnergyError(f"no complete subcircuit {name}")


def capacitors(text, name=SLICE):
    """Ports and capacitors (name, net, net, farads) of the extracted slice."""
    ports, body = subckt(text, name)
    found = []
    for tokens in body:
        if not tokens[0].lower().startswith("c"):
            continue
        if len(tokens) != 4:
            raise WireEnergyError(f"capacitor {tokens[0]}: expected two nets and a value, "
                                  f"got {' '.join(tokens[1:])!r}")
        farads = spice_number(tokens[3])
        if farads < 0:
            raise WireEnergyError(f"capacitor {tokens[0]} is negative: {tokens[3]}")
        found.append((tokens[0], tokens[1], tokens[2], farads))
    if not found:
        raise WireEnergyError(f"{name} holds no capacitors; it is not an extracted netlist")
    return ports, found


# ============================================================================
# Slice nets to simulated nodes
# ============================================================================

def instance_nodes(body, instance):
    for tokens in body:
        if tokens[0].lower() == instance.lower():
            return tokens[1:-1]
    raise WireEnergyError(f"no instance {instance}")


def node_map(nets, slice_ports, macro_text, deck_text, instance=INSTANCE):
    """Simulated node of each slice net. The extracted slice is flat, so an
    inner net is one name under the slice instance; a port follows the
    macro's net, and a macro port follows the deck's net."""
    macro_ports, macro_body = subckt(macro_text, MACRO)
    column = instance_nodes(macro_body, instance)
    if len(column) != len(slice_ports):
        raise WireEnergyError(f"{instance} has {len(column)} nodes, "
                              f"the slice {len(slice_ports)} ports")
    top = None
    for line in statements(deck_text):
        tokens = line.split()
        if tokens[0].lower() == "xmacro" and tokens[-1].lower() == MACRO:
            top = tokens[1:-1]
    if top is None or len(top) != len(macro_ports):
        raise WireEnergyError(f"the deck has no xmacro instance of {MACRO} with "
                              f"{len(macro_ports)} nodes")

    ports = {port.lower(): position for position, port in enumerate(slice_ports)}
    outer = {port.lower(): position for position, port in enumerate(macro_ports)}
    nodes = {}
    for net in nets:
        if net.lower() not in ports:
            nodes[net] = f"xmacro.{instance}.{net}".lower()
            continue
        macro_net = column[ports[net.lower()]]
        if macro_net.lower() in outer:
            nodes[net] = top[outer[macro_net.lower()]].lower()
        else:
            nodes[net] = f"xmacro.{macro_net}".lower()
    return nodes


# ============================================================================
# Waveforms
# ============================================================================

def read_waves(path):
    """Columns of an ngspice wrdata file, written with one time scale and
    vector names, keyed by node name."""
    text = read_text(path, "waveform file")
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < 3:
        raise WireEnergyError(f"{path}: no waveform data")
    names = lines[0]
    if names[0].lower() != "time":
        raise WireEnergyError(f"{path}: the first column is {names[0]!r}, not time")

    rows = []
    for number, tokens in enumerate(lines[1:], start=2):
        if len(tokens) != len(names):
            raise WireEnergyError(f"{path}:{number}: {len(tokens)} columns, "
                                  f"the header has {len(names)}")
        try:
            row = [float(token) for token in tokens]
        except ValueError:
            raise WireEnergyError(f"{path}:{number}: not a number in {' '.join(tokens)!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise WireEnergyError(f"{path}:{number}: not a finite number")
        rows.append(row)

    times = [row[0] for row in rows]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise WireEnergyError(f"{path}: time runs backwards")
    waves = {}
    for column, name in enumerate(names[1:], start=1):
        match = re.fullmatch(r"v\((.+)\)", name.lower())
        waves[match.group(1) if match else name.lower()] = [row[column] for row in rows]
    return times, waves


def value_at(times, values, t):
    for k in range(1, len(times)):
        if times[k] >= t:
            span = times[k] - times[k - 1]
            if span == 0:
                return values[k]
            share = (t - times[k - 1]) / span
            return values[k - 1] + share * (values[k] - values[k - 1])
    return values[-1]


def upward_swing(times, values, start, stop):
    """Sum of every rise of a waveform between start and stop, in volts."""
    if not times[0] <= start < stop <= times[-1]:
        raise WireEnergyError(f"the waveforms cover {times[0] * 1e9:.3f} to {times[-1] * 1e9:.3f} ns, "
                              f"not the window {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    points = [value_at(times, values, start)]
    points += [v for t, v in zip(times, values) if start < t < stop]
    points.append(value_at(times, values, stop))
    return sum(max(later - earlier, 0.0) for earlier, later in zip(points, points[1:]))


# ============================================================================
# Weighing
# ============================================================================

def weigh(caps, swings, vdd, rails=()):
    """Energy of each capacitor, C x VDD x the upward swing of the net that
    moves more, summed on that net. A tie goes to the net that is not a rail."""
    missing = sorted({net for _, a, b, _ in caps for net in (a, b) if net not in swings})
    if missing:
        raise WireEnergyError(f"no waveform for net {', '.join(missing)}")
    if not vdd > 0:
        raise WireEnergyError(f"the supply is {vdd} V")

    nets = {}
    for _, a, b, farads in caps:
        owner = max((a, b), key=lambda net: (swings[net], net not in rails))
        entry = nets.setdefault(owner, {"swing": swings[owner], "farads": 0.0, "joules": 0.0})
        entry["farads"] += farads
        entry["joules"] += farads * vdd * swings[owner]
    return nets


def slice_swings(nets, nodes, times, waves, start, stop):
    swings, missing = {}, []
    for net in nets:
        node = nodes[net]
        if node in GROUND:
            swings[net] = 0.0
        elif node in waves:
            swings[net] = upward_swing(times, waves[node], start, stop)
        else:
            missing.append(f"{net} ({node})")
    if missing:
        raise WireEnergyError(f"no waveform for net {', '.join(missing)}")
    return swings


def read_window(deck_text):
    match = WINDOW.search(deck_text)
    if not match:
        raise WireEnergyError("the access deck has no read energy window")
    return spice_number(match.group(1)) * 1e-9, spice_number(match.group(2)) * 1e-9


def evaluate(netlist_text, waves_path, macro_text, deck_text, instance=INSTANCE):
    """Per-net energy of one slice instance over the access bench's read."""
    ports, caps = capacitors(netlist_text)
    nets = sorted({net for _, a, b, _ in caps for net in (a, b)})
    if SUPPLY_PORT not in ports:
        raise WireEnergyError(f"the slice has no {SUPPLY_PORT} port")
    nodes = node_map(set(nets) | {SUPPLY_PORT}, ports, macro_text, deck_text, instance)
    start, stop = read_window(deck_text)

    times, waves = read_waves(waves_path)
    supply = nodes[SUPPLY_PORT]
    if supply not in waves:
        raise WireEnergyError(f"no waveform of the supply {supply}")
    vdd = value_at(times, waves[supply], start)

    rails = {net for net in nets if nodes[net] in GROUND or nodes[net] == supply}
    swings = slice_swings(nets, nodes, times, waves, start, stop)
    return {"nets": weigh(caps, swings, vdd, rails), "nodes": nodes, "vdd": vdd,
            "window": (start, stop), "instance": instance, "capacitors": len(caps)}


# ============================================================================
# Report
# ============================================================================

def total_pj(result):
    return sum(entry["joules"] for entry in result["nets"].values()) * 1e12


def table(result):
    start, stop = result["window"]
    ordered = sorted(result["nets"].items(), key=lambda item: (-item[1]["joules"], item[0]))
    rows = [("Net", "Simulated node", "Upward swing (V)", "Capacitance (fF)", "Energy (pJ)")]
    for net, entry in ordered:
        rows.append((net, result["nodes"][net], f"{entry['swing']:.3f}",
                     f"{entry['farads'] * 1e15:.2f}", f"{entry['joules'] * 1e12:.4f}"))
    slice_pj = total_pj(result)
    farads = sum(entry["farads"] for entry in result["nets"].values())
    rows.append(("One slice", "", "", f"{farads * 1e15:.2f}", f"{slice_pj:.4f}"))
    rows.append((f"{SLICES} slices", "", "", f"{SLICES * farads * 1e15:.2f}",
                 f"{SLICES * slice_pj:.4f}"))

    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    lines = [f"Wire energy of {result['instance']}, {result['capacitors']} capacitors, "
             f"{start * 1e9:.3f} to {stop * 1e9:.3f} ns at {result['vdd']:.3f} V", ""]
    for number, row in enumerate(rows):
        cells = [cell.ljust(width) if column < 2 else cell.rjust(width)
                 for column, (cell, width) in enumerate(zip(row, widths))]
        lines.append("| " + " | ".join(cells) + " |")
        if number == 0:
            lines.append("|" + "|".join("-" * (width + 2) if column < 2 else "-" * (width + 1) + ":"
                                        for column, width in enumerate(widths)) + "|")
    return "\n".join(lines) + "\n"


# ============================================================================
# Waveform deck
# ============================================================================

def waveform_deck(access_text, header, netlist, nodes):
    """The access deck as signoff runs it, also writing the slice's nets."""
    deck = blocks.rewrite_bench(access_text, "wire_energy: slice nets through the access read",
                                header, netlist)
    probes = sorted({f"v({node})" for node in nodes.values() if node not in GROUND})
    lines = deck.splitlines()
    control = lines.index(".control")
    lines[control:control] = wrap([".save"] + probes) + [""]
    run = lines.index("run", control)
    lines[run + 1:run + 1] = ["set wr_singlescale", "set wr_vecnames",
                              f"wrdata {WAVES} " + " ".join(probes)]
    return "\n".join(lines) + "\n"


# ============================================================================
# Command bench and command line
# ============================================================================

def bench():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WireEnergyError("SIGNOFF_DIR is not set")
    try:
        env = blocks.environment()
    except blocks.BlockError as error:
        raise WireEnergyError(str(error)) from None

    netlist_text = read_text(env["SIGNOFF_NETLIST"], "netlist")
    access_text = read_text(os.path.join(ROOT, "bench", "access.sp"), "access deck")
    macro_text = read_text(os.path.join(ROOT, "cells", f"{MACRO}.spice"), "macro netlist")
    ports, caps = capacitors(netlist_text)
    nets = {net for _, a, b, _ in caps for net in (a, b)} | {SUPPLY_PORT}
    nodes = node_map(nets, ports, macro_text, access_text)

    run = os.path.join(folder, "access")
    deck = waveform_deck(access_text, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], nodes)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        blocks.simulate(run, deck, [])
    except blocks.BlockError as error:
        raise WireEnergyError(str(error)) from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    result = evaluate(netlist_text, os.path.join(run, WAVES), macro_text, access_text)
    text = table(result)
    with open(os.path.join(folder, TABLE), "w") as handle:
        handle.write(text)
    print(text)
    print(f"wire_energy_slice_pj = {total_pj(result):.4f}")
    print(f"wire_energy_slices_pj = {SLICES * total_pj(result):.4f}")
    print(f"ngspice_cpu_s = {cpu:.1f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Read energy of the drawn slice's wires, net by net")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("bench", help="run the access read and weigh the slice (a signoff command bench)")
    weighing = commands.add_parser("weigh", help="weigh an extracted slice against written waveforms")
    weighing.add_argument("--netlist", required=True, help="extracted slice netlist")
    weighing.add_argument("--waves", required=True, help="wrdata file of the slice's nets")
    weighing.add_argument("--deck", default=os.path.join(ROOT, "bench", "access.sp"))
    weighing.add_argument("--macro", default=os.path.join(ROOT, "cells", f"{MACRO}.spice"))
    weighing.add_argument("--instance", default=INSTANCE)
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "bench":
            bench()
        else:
            result = evaluate(read_text(arguments.netlist, "netlist"), arguments.waves,
                              read_text(arguments.macro, "macro netlist"),
                              read_text(arguments.deck, "deck"), arguments.instance)
            print(table(result))
    except WireEnergyError as error:
        print(f"wire_energy: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
