#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gen_write_hold.py  Types out the write completion deck
# ----------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from gen_array import storage_node  # noqa: E402
from gen_benches import BITS, HEADER, ROWS, Stimulus, cell_column, word_address  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# The new high node must reach this share of the supply, timed from the
# word line's rise through half the supply.
HIGH_SHARE = 0.9


def write_hold_deck():
    row, group = ROWS - 1, 3
    far = word_address(row, group)
    cycles = [("write", far, 0b0000), ("write", far, 0b1111), ("write", far, 0b0000)]
    stimulus = Stimulus(cycles, high_phase=4.5)
    wl = f"v(xmacro.wl{row})"

    lines = ["write_hold: rise of the written cell's new high node",
             HEADER.replace("tools/gen_benches.py", "tools/gen_write_hold.py")
             .format(name="write_hold.sp")]
    lines += stimulus.sources()
    nodes = " ".join(f"v({storage_node(row, cell_column(b, group), 'q')}) "
                     f"v({storage_node(row, cell_column(b, group), 'qb')})" for b in range(BITS))
    lines += ["",
              f".save v(vdd) {wl} {nodes}",
              f".tran 50p {stimulus.stop_time():.1f}n uic",
              "", ".control", "run",
              "let half = v(vdd)[0] / 2",
              f"let high = v(vdd)[0] * {HIGH_SHARE}",
              "",
              "* every bit flips in the second and third writes"]
    names, delays = [], []
    for k in (1, 2):
        edge = stimulus.edge(k)
        lines.append(f"meas tran twl{k} when {wl}=$&half td={edge:.3f}n rise=1")
        names.append(f"twl{k}")
        for b in range(BITS):
            side = "q" if (cycles[k][2] >> b) & 1 else "qb"
            name = f"thigh{k}_{b}"
            lines.append(f"meas tran {name} when v({storage_node(row, cell_column(b, group), side)})"
                         f"=$&high td={edge:.3f}n rise=1")
            names.append(name)
            delays.append(f"({name}-twl{k})")
    lines += ["let slowest = " + " ".join(f"max({d}," for d in delays[:-1]) + delays[-1]
              + ")" * (len(delays) - 1),
              "let t_high = slowest * 1e9",
              "",
              "* a failed meas keeps the sentinel: print the figure only if none did",
              "let failed = " + " + ".join(f"({m} gt 1e29)" for m in names),
              "if failed eq 0",
              "  echo \"t_high_ns = $&t_high\"",
              "else",
              "  echo \"write_hold: $&failed measurements failed, no figure\"",
              "end",
              "rusage totalcputime",
              ".endc",
              ".end"]
    at = lines.index("run") + 1
    lines[at:at] = [f"let {m} = 1e30" for m in names]
    return "\n".join(lines) + "\n"


def main():
    with open(os.path.join(ROOT, "bench", "write_hold.sp"), "w") as handle:
        handle.write(write_hold_deck())
    print("bench/write_hold.sp")


if __name__ == "__main__":
    main()
