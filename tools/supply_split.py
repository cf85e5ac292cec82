#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# supply_split.py  Types out the per-block supply split decks
# ----------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from gen_benches import HEADER, SOLVER, Stimulus, access_cycles, stream_addresses  # noqa: E402

# The split decks solve with Sparse 1.3. With KLU the read split of the
# macro with the schematic slice stopped on a time step too small, each time
# at another node with every node settled, where the macro decks with the
# extracted slice ran through.
SPLIT_HEADER = HEADER.replace("tools/gen_benches.py", "tools/supply_split.py").replace(
    SOLVER, "* Sparse 1.3 as the solver\n")

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# ============================================================================
# Blocks
# ============================================================================

# Instance name prefixes of sram_macro and the block each one is metered as.
# The slice is split further, its precharge pairs apart from the rest.
BLOCKS = [
    ("xlatch_", "latches"),
    ("xcontrol", "control"),
    ("xreplica", "replica"),
    ("xrow_decoder", "row_decoder"),
    ("xcol_decoder", "col_decoder"),
    ("xarray", "array"),
    ("xcolumn", "sense"),
    ("xdout", "dout"),
]
PRECHARGE = "precharge"
METERED = [name for _, name in BLOCKS] + [PRECHARGE]


def block_of(instance):
    for prefix, name in BLOCKS:
        if instance.lower().startswith(prefix):
            return name
    raise ValueError(f"sram_macro instance {instance} belongs to no metered block")


# ============================================================================
# Netlist rewriting
# ============================================================================

def statements(path):
    """The lines of a SPICE file with continuation lines joined."""
    joined = []
    with open(path) as handle:
        for line in handle:
            line = line.rstrip("\n")
            if line.startswith("+") and joined:
                joined[-1] += " " + line[1:].strip()
            else:
                joined.append(line)
    return joined


def subckt_body(path, name):
    """Header tokens and body statements of one subcircuit."""
    header, body, inside = None, [], False
    for line in statements(path):
        tokens = line.split()
        if not tokens:
            continue
        if tokens[0].lower() == ".subckt" and tokens[1] == name:
            header, inside = tokens, True
        elif tokens[0].lower() == ".ends" and inside:
            return header, body
        elif inside and not line.startswith("*"):
            body.append(tokens)
    raise ValueError(f"no subcircuit {name} in {path}")


def wrap(tokens, width=100):
    lines, line = [], ""
    for token in tokens:
        if line and len(line) + 1 + len(token) > width:
            lines.append(line)
            line = "+ " + token
        else:
            line = f"{line} {token}" if line else token
    lines.append(line)
    return lines


def split_column():
    """sram_column with its precharge pairs on a supply port of their own."""
    header, body = subckt_body(os.path.join(ROOT, "cells", "sram_column.spice"), "sram_column")
    lines = wrap([".subckt", "sram_column_split"] + header[2:] + ["VDDPRE"])
    for tokens in body:
        if tokens[0].lower().startswith("xpre"):
            tokens = tokens[:-2] + ["VDDPRE", tokens[-1]]
        lines += wrap(tokens)
    return lines + [".ends sram_column_split"]


def split_macro():
    """sram_macro with each block fed through a 0 V source of its own."""
    header, body = subckt_body(os.path.join(ROOT, "cells", "sram_macro.spice"), "sram_macro")
    lines = wrap([".subckt", "sram_macro_split"] + header[2:])
    for name in METERED:
        lines.append(f"vmeter_{name} VDD vdd_{name} 0")
    for tokens in body:
        if tokens[0].lower().startswith("x"):
            if tokens[-3] != "VDD" or tokens[-2] != "VSS":
                raise ValueError(f"instance {tokens[0]} does not end in VDD VSS")
            block = block_of(tokens[0])
            if tokens[-1] == "sram_column":
                tokens = tokens[:-3] + [f"vdd_{block}", "VSS", f"vdd_{PRECHARGE}",
                                        "sram_column_split"]
            else:
                tokens = tokens[:-3] + [f"vdd_{block}"] + tokens[-2:]
        lines += wrap(tokens)
    return lines + [".ends sram_macro_split"]


def with_split_macro(lines):
    """Deck lines with the macro instance moved onto the split copy."""
    out = []
    for line in lines:
        if line.startswith("xmacro ") and line.endswith(" sram_macro"):
            line = line[:-len("sram_macro")] + "sram_macro_split"
        out.append(line)
    return out


# ============================================================================
# Decks
# ============================================================================

def preset_and_check(lines, names, figures):
    """Preset every meas to a sentinel and print figures only if none failed."""
    at = lines.index("run") + 1
    lines[at:at] = [f"let {m} = 1e30" for m in names]
    lines += ["",
              "* a failed meas keeps the sentinel: print figures only if none did",
              "let failed = " + " + ".join(f"({m} gt 1e29)" for m in names),
              "if failed eq 0"]
    lines += [f"  echo \"{figure} = $&{vector}\"" for figure, vector in figures]
    lines += ["else",
              "  echo \"split: $&failed measurements failed, no figures\"",
              "end"]


def read_deck():
    """The access deck's cycles and read stream, each block's charge over the
    whole stream divided by its reads."""
    cycles = access_cycles()
    first = len(cycles)
    cycles += [("read", address) for address in stream_addresses(cycles[-1][1])]
    stimulus = Stimulus(cycles, high_phase=4.5)
    start = stimulus.edge(first)
    stop = stimulus.edge(len(cycles))
    reads = len(cycles) - first

    lines = ["split_read: read energy of each block",
             SPLIT_HEADER.format(name="split_read.sp").replace("array_ic.inc", "array_random_ic.inc")]
    lines += ["* ============================================================================",
              "* Macro with a supply meter on each block",
              "* ============================================================================",
              "",
              "* The slice copy is its schematic, whose precharge pairs take their own",
              "* meter; an extracted slice has no such port.",
              ""]
    lines += split_column() + [""] + split_macro() + [""]
    lines += with_split_macro(stimulus.sources())
    lines += ["",
              ".save v(vdd) i(vdd) " + " ".join(f"i(v.xmacro.vmeter_{n})" for n in METERED),
              f".tran 50p {stimulus.stop_time():.1f}n uic",
              "", ".control", "run",
              "meas tran vsupply find v(vdd) at=1n",
              "",
              f"* supply energy of the {reads} reads of the stream, a read's mean",
              f"meas tran charge integ i(vdd) from={start:.3f}n to={stop:.3f}n"]
    for name in METERED:
        lines.append(f"meas tran q_{name} integ i(v.xmacro.vmeter_{name}) "
                     f"from={start:.3f}n to={stop:.3f}n")
    lines += ["", f"let total_pj = -charge * vsupply * 1e12 / {reads}"]
    lines += [f"let {n}_pj = q_{n} * vsupply * 1e12 / {reads}" for n in METERED]
    # integ stops at the end of a short run without failing
    lines.append(f"meas tran supply_end find v(vdd) at={stop:.3f}n")
    names = ["vsupply", "charge"] + [f"q_{n}" for n in METERED] + ["supply_end"]
    figures = [("read_energy_pj", "total_pj")] + [(f"energy_{n}_pj", f"{n}_pj") for n in METERED]
    preset_and_check(lines, names, figures)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


IDLE_SOURCES = """\
* supplies, the input buffers on their own
vdd  vdd 0 {vdd}
vio  vio 0 {vdd}

* clock low and chip deselected, every other input low
vsrc_clk src_clk 0 0
vsrc_csb src_csb 0 {vdd}
vsrc_low src_low 0 0
xbuf_clk src_clk 0 0 vio vio CLK sky130_fd_sc_hd__buf_4
xbuf_csb src_csb 0 0 vio vio CSB sky130_fd_sc_hd__buf_2
xbuf_web src_low 0 0 vio vio WEB sky130_fd_sc_hd__buf_2
xbuf_a0  src_low 0 0 vio vio A0  sky130_fd_sc_hd__buf_2
xbuf_a1  src_low 0 0 vio vio A1  sky130_fd_sc_hd__buf_2
xbuf_a2  src_low 0 0 vio vio A2  sky130_fd_sc_hd__buf_2
xbuf_a3  src_low 0 0 vio vio A3  sky130_fd_sc_hd__buf_2
xbuf_a4  src_low 0 0 vio vio A4  sky130_fd_sc_hd__buf_2
xbuf_a5  src_low 0 0 vio vio A5  sky130_fd_sc_hd__buf_2
xbuf_d0  src_low 0 0 vio vio D0  sky130_fd_sc_hd__buf_2
xbuf_d1  src_low 0 0 vio vio D1  sky130_fd_sc_hd__buf_2
xbuf_d2  src_low 0 0 vio vio D2  sky130_fd_sc_hd__buf_2
xbuf_d3  src_low 0 0 vio vio D3  sky130_fd_sc_hd__buf_2

xmacro CLK CSB WEB A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 Q0 Q1 Q2 Q3 vdd 0 sram_macro
cload0 Q0 0 20f
cload1 Q1 0 20f
cload2 Q2 0 20f
cload3 Q3 0 20f"""

# Idle current over two late windows of equal length, as in the leakage
# bench. Nodes between two off devices start at 0 V and charge through
# leakage alone, which takes microseconds; no input moves, so the step grows
# to 50 ns once the first nanoseconds have settled, and the trapezoidal rule
# rings at that step, so the run takes Gear integration.
IDLE_STOP_US = 6.0
IDLE_STEP_NS = 50.0
IDLE_WINDOWS = [("early", 4.0, 5.0), ("late", 5.0, 6.0)]
SETTLED = 0.1


def idle_deck():
    lines = ["split_idle: idle supply current of each block",
             SPLIT_HEADER.format(name="split_idle.sp")]
    lines += ["* ============================================================================",
              "* Macro with a supply meter on each block",
              "* ============================================================================",
              ""]
    lines += split_column() + [""] + split_macro() + [""]
    lines += with_split_macro(IDLE_SOURCES.splitlines())
    lines += ["",
              ".options method=gear",
              ".save v(vdd) i(vdd) " + " ".join(f"i(v.xmacro.vmeter_{n})" for n in METERED),
              f".tran 1n {IDLE_STOP_US:.1f}u 0 {IDLE_STEP_NS:.0f}n uic",
              "", ".control", "run"]

    names, figures = [], []
    for window, start, stop in IDLE_WINDOWS:
        span = f"from={start:.1f}u to={stop:.1f}u"
        length = (stop - start) * 1e-6
        lines.append(f"meas tran charge_{window} integ i(vdd) {span}")
        names.append(f"charge_{window}")
        for name in METERED:
            lines.append(f"meas tran q_{name}_{window} integ i(v.xmacro.vmeter_{name}) {span}")
            names.append(f"q_{name}_{window}")
        lines.append(f"let total_{window}_ua = -charge_{window} / {length:.1e} * 1e6")
        lines += [f"let {n}_{window}_na = q_{n}_{window} / {length:.1e} * 1e9" for n in METERED]
        figures.append((f"idd_{window}_ua", f"total_{window}_ua"))
        suffix = "" if window == "late" else f"_{window}"
        figures += [(f"idle_{n}{suffix}_na", f"{n}_{window}_na") for n in METERED]

    # integ stops at the end of a short run without failing
    stop = IDLE_WINDOWS[-1][2]
    lines.append(f"meas tran supply_end find v(vdd) at={stop:.1f}u")
    names.append("supply_end")
    preset_and_check(lines, names, figures)

    lines += ["",
              f"* the total stands once the two windows agree within {SETTLED:.0%}",
              "if failed eq 0",
              f"  if abs(total_late_ua - total_early_ua) le {SETTLED} * abs(total_late_ua)",
              "    echo \"idd_ua = $&total_late_ua\"",
              "  else",
              "    echo \"split: the windows differ by more than 10%, not settled, no idd_ua\"",
              "  end",
              "end",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    for name, text in [("split_read.sp", read_deck()), ("split_idle.sp", idle_deck())]:
        with open(os.path.join(ROOT, "bench", name), "w") as handle:
            handle.write(text)
        print(f"bench/{name}")


if __name__ == "__main__":
    main()
