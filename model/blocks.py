# ----------------------------------------------------------------------------
# blocks.py  Block simulations that set the model's parameters
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import statistics
import subprocess
import sys

from measure import offset as offset_measure
from measure import write as write_measure
from measure.curves import MeasureError
from model import params

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Leaf cells that the runs below and the macro's access bench instantiate;
# a command bench lists them in its cell key.
BLOCK_CELLS = [
    "sram_cell", "sram_replica_cell",
    "sram_precharge", "sram_colmux", "sram_write_driver", "sram_sense_amp", "sram_dout",
    "sram_predecoder", "sram_wl_driver", "sram_col_decoder",
    "sram_latch", "sram_control", "sram_replica", "sram_column",
]

OFFSET_SEEDS = range(1, 11)
SENSE_CURRENT_UA = 20.0
BITLINE_WIRE_FF = 7.2
WORDLINE_WIRE_FF = 8.4
LOAD_FF = 20.0


class BlockError(Exception):
    pass


# ============================================================================
# Running a deck
# ============================================================================

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
FIGURE = re.compile(r"^figure (\w+) = (\S+)\s*$")


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "PDK_ROOT")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BlockError(f"{', '.join(missing)} not set")
    return {name: os.environ[name] for name in names}


def preamble(title, header, netlist):
    pdk = os.environ["PDK_ROOT"]
    return (
        f"{title}\n"
        f".include {header}\n"
        f".include {netlist}\n"
        f".include {pdk}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice\n"
    )


def figures(text):
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BlockError(f"not a number: {line!r}") from None
    return values


def simulate(folder, deck, expected):
    """Runs one deck in its own folder and returns the figures it echoed."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(deck)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)

    with open(os.path.join(folder, "run.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT)
    with open(os.path.join(folder, "run.log")) as log:
        text = log.read()
    if result.returncode != 0:
        raise BlockError(f"ngspice exited {result.returncode} in {folder}")

    values = figures(text)
    missing = [name for name in expected if name not in values]
    if missing:
        raise BlockError(f"{folder}/run.log: no {', '.join(missing)}")
    return values


def rewrite_bench(text, title, header, netlist):
    """A bench deck as signoff runs it: under the corner's header and netlist,
    with the listed cells taken from the netlist and every other include,
    such as a parent or an initial-condition file, by its absolute path."""
    lines = text.splitlines()
    body = []
    for line in lines[1:]:
        match = re.match(r"\.include\s+(\S+)", line, re.IGNORECASE)
        if match:
            path = match.group(1).replace("$PDK_ROOT", os.environ["PDK_ROOT"])
            if os.path.splitext(os.path.basename(path))[0] in BLOCK_CELLS:
                continue
            if not os.path.isabs(path):
                path = os.path.normpath(os.path.join(ROOT, "bench", path))
            line = f".include {path}"
        body.append(line)
    return "\n".join([title or lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"


def bench_deck(name, header, netlist, title=None):
    with open(os.path.join(ROOT, "bench", name)) as handle:
        return rewrite_bench(handle.read(), title, header, netlist)


# ============================================================================
# Cell: read current
# ============================================================================

CELL = """
vdd  vdd 0 {vdd}
vwl  wl  0 {vdd}
vbl  bl  0 {vdd - 0.1}
vblb blb 0 {vdd}
xcell bl blb wl vdd 0 sram_cell
.ic v(xcell.q)=0 v(xcell.qb)={vdd}

.control
tran 10p 2n uic
let current = 1e30
meas tran current find i(vbl) at=2n
if current lt 1e29
  let i_cell_ua = -current * 1e6
  echo "figure i_cell_ua = $&i_cell_ua"
end
rusage totalcputime
.endc
.end
"""


def cell(folder, env):
    deck = preamble("cell: read current of one cell", env["SIGNOFF_HEADER"],
                    env["SIGNOFF_NETLIST"]) + CELL
    return simulate(folder, deck, ["i_cell_ua"])


# ============================================================================
# Write: trip point of one cell
# ============================================================================

def write_trip(folder, env):
    deck = bench_deck("write.sp", env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                      "write: trip point of one cell")
    simulate(folder, deck, [])
    try:
        trip = write_measure.measure(folder)
    except MeasureError as error:
        raise BlockError(f"{folder}: write trip: {error}") from None
    return {"v_write_trip_mv": trip * 1e3}


# ============================================================================
# Bitline: capacitance with the read path, and the written level
# ============================================================================

def buffered(name, points, cell="sky130_fd_sc_hd__buf_2"):
    return (f"vsrc_{name} src_{name} 0 pwl({points})\n"
            f"xbuf_{name} src_{name} 0 0 vio vio {name} {cell}\n")


def static(name, level):
    value = "{vdd}" if level else "0"
    return buffered(name, f"0 {value}")


def column_cells(pair, wordlines, ones):
    """16 cells on one bitline pair; the rows in ones hold 1 on the BL side."""
    lines = []
    for row in range(16):
        wordline = wordlines.get(row, "0")
        lines.append(f"xc{pair}_{row} bl{pair} blb{pair} {wordline} vdd 0 sram_cell")
        high, low = ("{vdd}", "0") if row in ones else ("0", "{vdd}")
        lines.append(f".ic v(xc{pair}_{row}.q)={high} v(xc{pair}_{row}.qb)={low}")
    return "\n".join(lines) + "\n"


def wire_loads():
    return "".join(f"cwire_bl{pair} bl{pair} 0 {BITLINE_WIRE_FF}f\n"
                   f"cwire_blb{pair} blb{pair} 0 {BITLINE_WIRE_FF}f\n" for pair in range(4))


SLICE = ("xslice bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 sel0 sel1 sel2 sel3\n"
         "+ selb0 selb1 selb2 selb3 pchb wren sae d out outb vdd 0 sram_column\n")

# The mux's lag is strobed three times after the bitline's step, at equal
# spacing, from which its swing and time constant follow.
STEP_SPACING_NS = 0.1

BITLINE_MEASURE = """
.control
tran 10p 12n uic
let t_upper = 1e30
let t_lower = 1e30
let t_step = 1e30
let dl_start = 1e30
let dlb_start = 1e30
let dl_first = 1e30
let dl_second = 1e30
let dl_third = 1e30
let dlb_third = 1e30
let t_wren = 1e30
let written = 1e30
let q_after = 1e30
let upper = v(vdd)[0] - 0.05
let lower = v(vdd)[0] - 0.25
let half = v(vdd)[0] / 2

* capacitance from the current ramp
meas tran t_upper when v(bl3)=$&upper fall=1 from=3.5n to=5.5n
meas tran t_lower when v(bl3)=$&lower fall=1 from=3.5n to=5.5n

* data lines after the bitline's step to ground
meas tran dl_start find v(xslice.dl) at=7.6n
meas tran dlb_start find v(xslice.dlb) at=7.6n
meas tran t_step when v(bl3)=$&half fall=1 from=7.5n to=8.5n
let t_first = t_step + {spacing}
let t_second = t_step + 2 * {spacing}
let t_third = t_step + 3 * {spacing}
meas tran dl_first find v(xslice.dl) at=$&t_first
meas tran dl_second find v(xslice.dl) at=$&t_second
meas tran dl_third find v(xslice.dl) at=$&t_third
meas tran dlb_third find v(xslice.dlb) at=$&t_third

* written level
meas tran t_wren when v(wren)=$&half rise=1 from=10n to=11n
let t_written = t_wren + 1n
meas tran written find v(bl3) at=$&t_written
meas tran q_after find v(xc3_15.q) at=11.9n

let failed = (t_upper gt 1e29) + (t_lower gt 1e29) + (t_step gt 1e29) + (dl_start gt 1e29)
let failed = failed + (dlb_start gt 1e29) + (dl_first gt 1e29) + (dl_second gt 1e29)
let failed = failed + (dl_third gt 1e29) + (dlb_third gt 1e29) + (t_wren gt 1e29)
let failed = failed + (written gt 1e29) + (q_after gt 1e29)
if failed eq 0
  let c_bitline_ff = {current} * (t_lower - t_upper) / 0.2 * 1e15
  let dl_start_mv = dl_start * 1e3
  let dl_first_mv = dl_first * 1e3
  let dl_second_mv = dl_second * 1e3
  let dl_third_mv = dl_third * 1e3
  let dlb_start_mv = dlb_start * 1e3
  let dlb_third_mv = dlb_third * 1e3
  let v_write_bitline_mv = written * 1e3
  let q_after_mv = q_after * 1e3
  echo "figure c_bitline_ff = $&c_bitline_ff"
  echo "figure dl_start_mv = $&dl_start_mv"
  echo "figure dl_first_mv = $&dl_first_mv"
  echo "figure dl_second_mv = $&dl_second_mv"
  echo "figure dl_third_mv = $&dl_third_mv"
  echo "figure dlb_start_mv = $&dlb_start_mv"
  echo "figure dlb_third_mv = $&dlb_third_mv"
  echo "figure v_write_bitline_mv = $&v_write_bitline_mv"
  echo "figure written_cell_q_mv = $&q_after_mv"
end
rusage totalcputime
.endc
.end
"""


def mux_lag(start_mv, levels_mv, spacing_ns):
    """Swing and time constant of the data line's first-order approach to
    its final level, from its start and three equally spaced levels."""
    first, second, third = (start_mv - level for level in levels_mv)
    if not 0 < first < second < third:
        raise BlockError(f"data line does not fall steadily after the step: "
                         f"falls {first:.1f}, {second:.1f}, {third:.1f} mV")
    curvature = 2 * second - first - third
    if not curvature > 0:
        raise BlockError(f"data line fall does not slow after the step: "
                         f"falls {first:.1f}, {second:.1f}, {third:.1f} mV")
    swing_mv = (second * second - first * third) / curvature
    ratio = (swing_mv - second) / (swing_mv - first)
    return swing_mv, -spacing_ns / math.log(ratio)


def bitline(folder, env):
    # A constant current pulls BL3 down through the precharged, open read
    # path, and its fall from 50 mV to 250 mV below the supply gives C. The
    # deck starts from 0 V, so precharge lasts 3 ns: after 1 ns the slice's
    # inner nodes were still charging and fed 7 uA into the bitline at tt.
    # A switch then grounds BL3 at once, as a read's bitline is near ground
    # when the latch fires, and the data line's fall behind it gives the
    # mux's lag, its swing and the held data line's share. The switch is
    # ideal: a 20 um NMOS raised C by 12 fF during the ramp. Last, a write of
    # 0 with cell 15 (holding 1) on gives the written level.
    stimulus = (
        "vdd vdd 0 {vdd}\nvio vio 0 {vdd}\n"
        + buffered("pchb", "0 0 3.0n 0 3.1n {vdd} 6.0n {vdd} 6.1n 0 7.2n 0 7.3n {vdd} "
                           "9.0n {vdd} 9.1n 0 10.0n 0 10.1n {vdd}")
        + buffered("sel3", "0 0 10.2n 0 10.3n {vdd}")
        + buffered("wren", "0 0 10.3n 0 10.4n {vdd}")
        + buffered("wl15", "0 0 10.2n 0 10.3n {vdd}", "sky130_fd_sc_hd__buf_4")
        + static("selb3", 0)
        + "".join(static(f"sel{pair}", 0) + static(f"selb{pair}", 1) for pair in range(3))
        + static("sae", 0) + static("d", 0)
        + f"ibl bl3 0 pwl(0 0 3.5n 0 3.55n {SENSE_CURRENT_UA}u 5.5n {SENSE_CURRENT_UA}u 5.55n 0)\n"
        + "vstep step 0 pwl(0 0 7.6n 0 7.61n {vdd} 8.6n {vdd} 8.61n 0)\n"
        + "sstep bl3 0 step 0 ground_switch\n"
        + ".model ground_switch sw vt={vdd / 2} ron=10 roff=1e12\n"
    )
    circuit = (SLICE + column_cells(3, {15: "wl15"}, ones={15, 13, 11, 9, 7, 5, 3, 1})
               + wire_loads() + f"cwire_wl15 wl15 0 {WORDLINE_WIRE_FF}f\n")
    measure = (BITLINE_MEASURE.replace("{current}", f"{SENSE_CURRENT_UA}e-6")
               .replace("{spacing}", f"{STEP_SPACING_NS}n"))
    deck = (preamble("bitline: capacitance, the mux's lag and the written level",
                     env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"])
            + stimulus + circuit + measure)
    values = simulate(folder, deck, ["c_bitline_ff", "dl_start_mv", "dl_first_mv", "dl_second_mv",
                                     "dl_third_mv", "dlb_start_mv", "dlb_third_mv",
                                     "v_write_bitline_mv", "written_cell_q_mv"])

    swing_mv, tau_ns = mux_lag(values["dl_start_mv"], [values["dl_first_mv"], values["dl_second_mv"],
                                                       values["dl_third_mv"]], STEP_SPACING_NS)
    values["v_mux_swing_mv"] = swing_mv
    values["tau_mux_ns"] = tau_ns
    values["dl_coupling_pct"] = coupling_pct(values["dl_start_mv"] - values["dl_third_mv"],
                                             values["dlb_start_mv"] - values["dlb_third_mv"])
    return values


def coupling_pct(fall_mv, held_fall_mv):
    """The held data line's fall as a share of the falling one's."""
    if not fall_mv > 0 or not 0 <= held_fall_mv < fall_mv:
        raise BlockError(f"data line falls {fall_mv:.1f} mV and the held one {held_fall_mv:.1f} mV")
    return 100.0 * held_fall_mv / fall_mv


# ============================================================================
# Word line: CLK to the far word line, the replica's time to SAE and the
# mux's isolation
# ============================================================================

WORDLINE_MEASURE = """
.options klu
.control
save vdd clk wl15 rwl sae pchb wlen selb3
tran 20p 7n uic
let half = v(vdd)[0] / 2
let quarter = v(vdd)[0] / 4
let t_clk = 1e30
let t_wl = 1e30
let t_rwl = 1e30
let t_sae = 1e30
let t_open = 1e30
let t_closing = 1e30
let t_closed = 1e30
meas tran t_clk when v(clk)=$&half rise=1 from=2.5n
meas tran t_wl when v(wl15)=$&half rise=1 from=2.5n
meas tran t_rwl when v(rwl)=$&half rise=1 from=2.5n
meas tran t_sae when v(sae)=$&half rise=1 from=2.5n

* Selected mux, opened by the decode and closed by SAEN. Isolation is
* taken at a quarter of the supply on SELB's rise, not half: in the macro
* the falling data line levels off once SELB has risen by 10 to 25% of the
* supply, as SELB's edge coupled through the mux gate then outweighs the
* PMOS's waning pull. The half-supply time is kept to compare with the
* access bench.
meas tran t_open when v(selb3)=$&half fall=1 from=2.5n
meas tran t_closing when v(selb3)=$&quarter rise=1 from=$&t_open
meas tran t_closed when v(selb3)=$&half rise=1 from=$&t_open

let failed = (t_clk gt 1e29) + (t_wl gt 1e29) + (t_rwl gt 1e29) + (t_sae gt 1e29)
let failed = failed + (t_open gt 1e29) + (t_closing gt 1e29) + (t_closed gt 1e29)
if failed eq 0
  let t_wordline_ns = (t_wl - t_clk) * 1e9
  let t_replica_ns = (t_sae - t_wl) * 1e9
  let t_isolation_ns = (t_closing - t_wl) * 1e9
  let wl_lag_ps = (t_wl - t_rwl) * 1e12
  let isolation_ahead_ps = (t_sae - t_closed) * 1e12
  echo "figure t_wordline_ns = $&t_wordline_ns"
  echo "figure t_replica_ns = $&t_replica_ns"
  echo "figure t_isolation_ns = $&t_isolation_ns"
  echo "figure wl_lag_ps = $&wl_lag_ps"
  echo "figure isolation_ahead_ps = $&isolation_ahead_ps"
end
rusage totalcputime
.endc
.end
"""


def wordline(folder, env):
    # A read of word 63 (row 15, column group 3) from the first rising edge,
    # with the control, replica and decoders loaded by the four column
    # slices, the 16 cells of row 15 and their bitlines.
    clock = "0 0 3.0n 0 3.1n {vdd} 7.5n {vdd} 7.6n 0"
    stimulus = (
        "vdd vdd 0 {vdd}\nvio vio 0 {vdd}\n"
        + buffered("clk", clock, "sky130_fd_sc_hd__buf_4")
        + static("csb", 0) + static("web", 1)
        + "".join(static(f"a{bit}", 1) for bit in range(6))
        + "".join(static(f"d{bit}", 0) for bit in range(4))
    )
    latches = "".join(f"xlatch_{name} {name} clk open {name}_l vdd 0 sram_latch\n"
                      for name in ["csb", "web"] + [f"a{bit}" for bit in range(6)]
                      + [f"d{bit}" for bit in range(4)])
    blocks = (
        "xcontrol clk csb_l web_l sae saen rwl pchb wlen wren read open vdd 0 sram_control\n"
        "xreplica wlen pchb read sae saen rwl vdd 0 sram_replica\n"
        "xrow_decoder a2_l a3_l a4_l a5_l wlen " + " ".join(f"wl{row}" for row in range(16))
        + " vdd 0 sram_row_decoder\n"
        "xcol_decoder a1_l a0_l wlen web_l saen sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3"
        " vdd 0 sram_col_decoder\n"
    )
    slices = ""
    row = ""
    for bit in range(4):
        pairs = [4 * bit + group for group in range(4)]
        slices += (f"xcolumn{bit} " + " ".join(f"bl{pair}" for pair in pairs) + " "
                   + " ".join(f"blb{pair}" for pair in pairs)
                   + f"\n+ sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3 pchb wren sae d{bit}_l"
                   f" out{bit} outb{bit} vdd 0 sram_column\n")
    for pair in range(16):
        high, low = ("{vdd}", "0") if pair % 2 else ("0", "{vdd}")
        row += (f"xcell{pair} bl{pair} blb{pair} wl15 vdd 0 sram_cell\n"
                f".ic v(xcell{pair}.q)={high} v(xcell{pair}.qb)={low}\n"
                f"cwire_bl{pair} bl{pair} 0 {BITLINE_WIRE_FF}f\n"
                f"cwire_blb{pair} blb{pair} 0 {BITLINE_WIRE_FF}f\n")
    row += f"cwire_wl15 wl15 0 {WORDLINE_WIRE_FF}f\n"

    with open(os.path.join(ROOT, "cells", "sram_row_decoder.spice")) as handle:
        decoder = handle.read()
    deck = (preamble("wordline: CLK to the far word line and the replica's time to SAE",
                     env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"])
            + decoder + stimulus + latches + blocks + slices + row + WORDLINE_MEASURE)
    return simulate(folder, deck, ["t_wordline_ns", "t_replica_ns", "t_isolation_ns", "wl_lag_ps",
                                   "isolation_ahead_ps"])


# ============================================================================
# Sense: SAE to the sense output, and the output latch to Q
# ============================================================================

SENSE_MEASURE = """
.control
save vdd bl3 blb3 xslice.dl xslice.dlb wl14 wl15 sae selb3 out outb q
tran 10p 11n uic
let half = v(vdd)[0] / 2
let failed = 0
let t_sense = 0
let t_output = 0
let diff_min = 1e30
let read = 0
while read lt 2
  let start = 1n + read * 5n
  let stop = start + 4.9n
  let t_sae = 1e30
  let t_out = 1e30
  let t_outb = 1e30
  let t_q = 1e30
  let dl = 1e30
  let dlb = 1e30
  meas tran t_sae when v(sae)=$&half rise=1 from=$&start to=$&stop
  meas tran t_out when v(out)=$&half rise=1 from=$&t_sae to=$&stop
  meas tran t_outb when v(outb)=$&half rise=1 from=$&t_sae to=$&stop
  meas tran t_q when v(q)=$&half cross=1 from=$&t_sae to=$&stop
  meas tran dl find v(xslice.dl) at=$&t_sae
  meas tran dlb find v(xslice.dlb) at=$&t_sae
  let t_first = min(t_out, t_outb)
  if (t_sae gt 1e29) | (t_first gt 1e29) | (t_q gt 1e29) | (dl gt 1e29) | (dlb gt 1e29)
    let failed = failed + 1
  else
    let t_sense = max(t_sense, t_first - t_sae)
    let t_output = max(t_output, t_q - t_first)
    let diff_min = min(diff_min, abs(dl - dlb))
  end
  let read = read + 1
end
if failed eq 0
  let t_sense_ns = t_sense * 1e9
  let t_output_ns = t_output * 1e9
  let diff_mv = diff_min * 1e3
  echo "figure t_sense_ns = $&t_sense_ns"
  echo "figure t_output_ns = $&t_output_ns"
  echo "figure sense_diff_mv = $&diff_mv"
end
rusage totalcputime
.endc
.end
"""


def sense(folder, env, replica_ns, isolation_ns):
    # Two reads of pair 3: row 15 holds 1 and Q rises, then row 14 holds 0
    # and Q falls. SAE rises the replica's time after the word line source,
    # and the selected SELB starts to rise the isolation's time after it,
    # all through standard-cell buffers with 0.1 ns ramps. As in the macro,
    # SELB closes the mux ahead of SAE and reopens it after SAE has fallen.
    def read_points(start):
        sae = start + replica_ns
        closed = start + isolation_ns
        return (f"{start:.3f}n", f"{start + 0.1:.3f}n", f"{sae:.3f}n", f"{sae + 0.1:.3f}n",
                f"{sae + 0.4:.3f}n", f"{sae + 0.5:.3f}n", f"{closed:.3f}n", f"{closed + 0.1:.3f}n")

    first, second = read_points(1.2), read_points(6.2)
    sae_points = (f"0 0 {first[2]} 0 {first[3]} {{vdd}} 4.0n {{vdd}} 4.1n 0 "
                  f"{second[2]} 0 {second[3]} {{vdd}} 9.0n {{vdd}} 9.1n 0")
    selb_points = (f"0 0 {first[6]} 0 {first[7]} {{vdd}} 4.2n {{vdd}} 4.3n 0 "
                   f"{second[6]} 0 {second[7]} {{vdd}} 9.2n {{vdd}} 9.3n 0")
    stimulus = (
        "vdd vdd 0 {vdd}\nvio vio 0 {vdd}\n"
        + buffered("pchb", "0 0 1.0n 0 1.1n {vdd} 4.2n {vdd} 4.3n 0 6.0n 0 6.1n {vdd}")
        + buffered("wl15", f"0 0 {first[0]} 0 {first[1]} {{vdd}} {first[4]} {{vdd}} {first[5]} 0",
                   "sky130_fd_sc_hd__buf_4")
        + buffered("wl14", f"0 0 {second[0]} 0 {second[1]} {{vdd}} {second[4]} {{vdd}} {second[5]} 0",
                   "sky130_fd_sc_hd__buf_4")
        + buffered("sae", sae_points, "sky130_fd_sc_hd__buf_4")
        + buffered("selb3", selb_points) + static("sel3", 0)
        + "".join(static(f"sel{pair}", 0) + static(f"selb{pair}", 1) for pair in range(3))
        + static("wren", 0) + static("d", 0)
    )
    circuit = (SLICE + column_cells(3, {15: "wl15", 14: "wl14"}, ones={15, 13, 11, 9, 7, 5, 3, 1})
               + wire_loads()
               + f"cwire_wl15 wl15 0 {WORDLINE_WIRE_FF}f\ncwire_wl14 wl14 0 {WORDLINE_WIRE_FF}f\n"
               + "xdout out outb q vdd 0 sram_dout\n"
               + f"cload q 0 {LOAD_FF}f\n"
               + ".ic v(xdout.state)=0 v(xdout.stateb)={vdd}\n")
    deck = (preamble("sense: SAE to the sense output and the output latch to Q",
                     env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"])
            + stimulus + circuit + SENSE_MEASURE)
    return simulate(folder, deck, ["t_sense_ns", "t_output_ns", "sense_diff_mv"])


# ============================================================================
# Offset: sense offset over fixed-seed mismatch samples
# ============================================================================

def mismatch_header(header_path, seed, folder):
    with open(header_path) as handle:
        text = handle.read()
    switched, count = re.subn(r"MC_MM_SWITCH\s*=\s*0", "MC_MM_SWITCH=1", text)
    if count != 1:
        raise BlockError(f"{header_path}: no MC_MM_SWITCH=0 line to switch")
    seeded, count = re.subn(r"\.option\s+seed\s*=\s*\d+", f".option seed={seed}", switched)
    if count != 1:
        raise BlockError(f"{header_path}: no seed option to set")
    path = os.path.join(folder, "header.spice")
    os.makedirs(folder, exist_ok=True)
    with open(path, "w") as handle:
        handle.write(seeded)
    return path


def offset(folder, env):
    samples = []
    for seed in OFFSET_SEEDS:
        run = os.path.join(folder, f"seed_{seed}")
        header = mismatch_header(env["SIGNOFF_HEADER"], seed, run)
        deck = bench_deck("offset.sp", header, env["SIGNOFF_NETLIST"],
                          f"offset: sense offset, mismatch seed {seed}")
        simulate(run, deck, [])
        try:
            samples.append(offset_measure.offset_mv(run))
        except offset_measure.OffsetError as error:
            raise BlockError(f"{run}: offset: {error}") from None
    return {"sigma_offset_mv": statistics.stdev(samples), "offset_mean_mv": statistics.mean(samples)}


# ============================================================================
# All runs
# ============================================================================

def run_all(out):
    env = environment()
    values = {}
    values.update(cell(os.path.join(out, "cell"), env))
    values.update(write_trip(os.path.join(out, "write"), env))
    values.update(bitline(os.path.join(out, "bitline"), env))
    values.update(wordline(os.path.join(out, "wordline"), env))
    values.update(sense(os.path.join(out, "sense"), env, values["t_replica_ns"],
                        values["t_isolation_ns"]))
    values.update(offset(os.path.join(out, "offset"), env))
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True, help="folder for the runs and model_params.txt")
    arguments = parser.parse_args(argv)

    try:
        values = run_all(arguments.out)
        corner = os.environ.get("SIGNOFF_CORNER", "unknown")
        path = os.path.join(arguments.out, "model_params.txt")
        params.write(path, values, f"generated by model/blocks.py at corner {corner}")
    except (BlockError, params.ParameterError) as error:
        print(f"blocks: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
