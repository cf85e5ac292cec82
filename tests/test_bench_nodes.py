# ----------------------------------------------------------------------------
# test_bench_nodes.py  Probed nodes exist in the simulated netlist
# ----------------------------------------------------------------------------
# Each deck of a sign-off configuration is put together as signoff hands it
# to ngspice: its own includes inlined, every listed cell from its schematic
# or, where the cell has a layout, from its extracted netlist. Every node
# named in an initial condition, a save or a measure must then resolve.

import glob
import os
import re
import tomllib

import pytest

from tools.wire_energy import statements as logical_lines

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
EXTRACTED = os.path.join(ROOT, "build", "extracted")

PROBE = re.compile(r"(?<![\w.@])v\(\s*([^,()\s]+)\s*(?:,\s*([^,()\s]+)\s*)?\)", re.IGNORECASE)
PROBING = re.compile(r"^\s*(\.ic|\.save|save|\.meas\w*|meas\w*)\b", re.IGNORECASE)
TWO_NODE = set("rclvidb")


class NetlistError(Exception):
    pass


# ============================================================================
# Netlist
# ============================================================================

def element_nodes(line):
    tokens = line.split()
    kind = tokens[0][0].lower()
    if kind == "x":
        positional = []
        for token in tokens[1:]:
            if "=" in token:
                break
            positional.append(token)
        if len(positional) < 2:
            raise NetlistError(f"instance without nodes: {line}")
        return positional[:-1], positional[-1]
    if kind == "m":
        return tokens[1:5], None
    if kind in "eg":
        return tokens[1:5], None
    if kind in TWO_NODE:
        return tokens[1:3], None
    return [], None


class Netlist:
    """Top-level nodes and instances, and every subcircuit's, by lower-case name."""

    def __init__(self):
        self.subckts = {}
        self.top = {"nodes": {"0", "gnd"}, "instances": {}}

    def read(self, lines):
        scope = self.top
        for line in lines:
            word = line.split()[0].lower()
            if word == ".subckt":
                tokens = line.split()
                ports = [token for token in tokens[2:] if "=" not in token]
                scope = {"nodes": {port.lower() for port in ports}, "instances": {}}
                self.subckts[tokens[1].lower()] = scope
            elif word == ".ends":
                scope = self.top
            elif word.startswith("."):
                continue
            else:
                nodes, subckt = element_nodes(line)
                scope["nodes"].update(node.lower() for node in nodes)
                if subckt is not None:
                    scope["instances"][line.split()[0].lower()] = subckt.lower()

    def resolves(self, path, scope=None):
        scope = self.top if scope is None else scope
        path = path.lower()
        if path in scope["nodes"]:
            return True
        head, dot, rest = path.partition(".")
        if not dot or head not in scope["instances"]:
            return False
        subckt = scope["instances"][head]
        if subckt not in self.subckts:
            raise NetlistError(f"instance {head} of unknown subcircuit {subckt}")
        return self.resolves(rest, self.subckts[subckt])


def inlined(path, skip):
    """The file's lines with its own includes inlined; the kit's are left out,
    and so are the schematics of listed cells, which signoff replaces."""
    with open(path) as handle:
        text = handle.read()
    lines = []
    for line in logical_lines(text):
        tokens = line.split()
        if tokens[0].lower() in (".include", ".inc"):
            target = tokens[1].strip("'\"")
            if "$PDK_ROOT" in target:
                continue
            target = os.path.normpath(os.path.join(os.path.dirname(path), target))
            if os.path.basename(target) in skip:
                continue
            lines += inlined(target, skip)
        else:
            lines.append(line)
    return lines


def configuration(name):
    with open(os.path.join(ROOT, "signoff", f"{name}.toml"), "rb") as handle:
        return tomllib.load(handle)


def cell_views(config, extracted):
    """Each listed cell's netlist, as signoff takes it."""
    views = {}
    library = config.get("library", {})
    for cell in library.get("cells", []):
        views[cell] = os.path.join(ROOT, library["schematic"].format(cell=cell))
    for entry in config.get("cell", []):
        if "layout" in entry:
            views[entry["name"]] = os.path.join(extracted, f"{entry['name']}.spice")
        else:
            views[entry["name"]] = os.path.join(ROOT, entry["schematic"].format(cell=entry["name"]))
    return views


def deck_netlist(config, deck, extracted):
    views = cell_views(config, extracted)
    skip = {f"{cell}.spice" for cell in views}
    netlist = Netlist()
    for cell, path in views.items():
        if not os.path.exists(path):
            raise NetlistError(f"{cell}: no netlist at {os.path.relpath(path, ROOT)} (make extracted)")
        netlist.read(logical_lines(open(path).read()))
    for path in config.get("spice", {}).get("include", []):
        netlist.read(logical_lines(open(os.path.join(ROOT, path)).read()))
    lines = inlined(deck, skip)
    netlist.read(lines[1:])
    return netlist, lines


def probed_nodes(lines):
    nodes = []
    for line in lines:
        if PROBING.match(line):
            for match in PROBE.finditer(line):
                nodes += [node for node in match.groups() if node]
    return nodes


def missing_nodes(config, deck, extracted=EXTRACTED):
    netlist, lines = deck_netlist(config, deck, extracted)
    probes = probed_nodes(lines)
    if not probes:
        raise NetlistError(f"{os.path.relpath(deck, ROOT)} names no node")
    return sorted({node for node in probes if not netlist.resolves(node)})


# ============================================================================
# Decks of the sign-off configurations
# ============================================================================

def decks():
    found = []
    for path in sorted(glob.glob(os.path.join(ROOT, "signoff", "*.toml"))):
        if path.endswith(".limits.toml"):
            continue
        name = os.path.splitext(os.path.basename(path))[0]
        for bench in configuration(name).get("bench", []):
            if "deck" in bench:
                found.append(pytest.param(name, bench["deck"], id=f"{name}-{bench['name']}"))
    return found


@pytest.mark.parametrize("name, deck", decks())
def test_every_probed_node_exists(name, deck):
    missing = missing_nodes(configuration(name), os.path.join(ROOT, deck))
    assert not missing, f"{deck} names nodes that are not in the netlist: {missing[:8]}"


# ============================================================================
# The check itself, on small cases
# ============================================================================

def small_config(tmp_path, extracted=None):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "leaf.spice").write_text(
        ".subckt leaf a b\nXm1 a inner b b sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n")
    (tmp_path / "cells" / "pair.spice").write_text(
        ".subckt pair a b\nxone a mid leaf\nxtwo mid b leaf\n.ends\n")
    config = {"library": {"cells": ["leaf"], "schematic": str(tmp_path / "cells" / "{cell}.spice")}}
    if extracted is not None:
        (tmp_path / "extracted").mkdir()
        (tmp_path / "extracted" / "pair.spice").write_text(extracted)
        config["cell"] = [{"name": "pair", "layout": "pair.gds"}]
    return config


def small_deck(tmp_path, probes):
    deck = tmp_path / "deck.sp"
    deck.write_text("small deck\n.include cells/pair.spice\nxtop in out pair\n"
                    "vin in 0 1\n" + probes + "\n.end\n")
    return str(deck)


def test_hierarchical_names_resolve(tmp_path):
    config = small_config(tmp_path)
    deck = small_deck(tmp_path, ".ic v(xtop.xone.inner)=0\n.save v(xtop.mid) v(out)\n"
                                ".control\nmeas tran t when v(xtop.xtwo.inner, in)=0.5\n.endc")
    assert missing_nodes(config, deck) == []


def test_wrong_names_are_found(tmp_path):
    config = small_config(tmp_path)
    deck = small_deck(tmp_path, ".ic v(xtop.xone.q)=0\n.save v(xtop.xthree.inner) v(nowhere)")
    assert missing_nodes(config, deck) == ["nowhere", "xtop.xone.q", "xtop.xthree.inner"]


def test_extracted_view_replaces_schematic(tmp_path):
    flat = ".subckt pair a b\nX0 a xone/inner b b sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n"
    config = small_config(tmp_path, extracted=flat)
    deck = small_deck(tmp_path, ".ic v(xtop.xone/inner)=0 v(xtop.xone.inner)=0")
    assert missing_nodes(config, deck, extracted=str(tmp_path / "extracted")) == ["xtop.xone.inner"]


def test_missing_extraction_fails(tmp_path):
    config = small_config(tmp_path)
    config["cell"] = [{"name": "pair", "layout": "pair.gds"}]
    with pytest.raises(NetlistError, match="no netlist"):
        missing_nodes(config, small_deck(tmp_path, ".save v(out)"), extracted=str(tmp_path / "none"))


def test_deck_without_probes_fails(tmp_path):
    with pytest.raises(NetlistError, match="names no node"):
        missing_nodes(small_config(tmp_path), small_deck(tmp_path, ""))
