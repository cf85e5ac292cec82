# ----------------------------------------------------------------------------
# test_generated_benches.py  Write completion and supply split decks
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import gen_write_hold  # noqa: E402
import supply_split  # noqa: E402

SUPPLY = 1.5
WORD_LINE = "xmacro.wl15"
COLUMNS = [3, 7, 11, 15]
EDGES = {1: 13.0, 2: 23.0}



# ============================================================================
# Write completion measurement on synthetic waveforms
# ============================================================================

def ramp(start, rise=0.2):
    """PWL from 0 to the supply over rise ns, starting at start ns."""
    return f"pwl(0 0 {start:.4f}n 0 {start + rise:.4f}n {SUPPLY})"


def word_line_wave(rise=0.2):
    points = ["0 0"]
    for edge in EDGES.values():
        start = edge + 0.5
        points += [f"{start:.4f}n 0", f"{start + rise:.4f}n {SUPPLY}",
                   f"{start + 4.0:.4f}n {SUPPLY}", f"{start + 4.0 + rise:.4f}n 0"]
    return "pwl(" + " ".join(points) + ")"


def synthetic_deck(delays):
    """The generated deck's measurements on hand-made waveforms. delays maps
    (write, bit) to the ns from the word line's half-supply crossing to the
    new high node's 0.9 supply crossing, or None for a node that stays low."""
    deck = gen_write_hold.write_hold_deck()
    control = deck[deck.index(".control"):deck.index(".endc") + len(".endc")]
    lines = ["synthetic write completion", f"vdd vdd 0 {SUPPLY}",
             f"vwl {WORD_LINE} 0 {word_line_wave()}", f"rwl {WORD_LINE} 0 1meg"]
    for write, edge in EDGES.items():
        side = "q" if write == 1 else "qb"
        for bit, column in enumerate(COLUMNS):
            node = f"xmacro.xarray.xcell_r15_c{column}.{side}"
            delay = delays[(write, bit)]
            # half of the word line's 0.2 ns ramp, then 0.9 of the node's
            start = edge + 0.5 + 0.1 + delay - 0.18 if delay is not None else 100.0
            lines += [f"v{write}_{bit} {node} 0 {ramp(start)}", f"r{write}_{bit} {node} 0 1meg"]
    lines += [".tran 10p 34n", control, ".end"]
    return "\n".join(lines) + "\n"


def run_deck(tmp_path, text):
    path = tmp_path / "deck.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    return result.stdout + result.stderr


def figure(output):
    found = re.findall(r"t_high_ns = ([-0-9.eE+]+)", output)
    return float(found[0]) if found else None


def delays_with(slowest_write, slowest_bit, slowest=0.73):
    delays = {(w, b): 0.20 + 0.05 * b for w in EDGES for b in range(4)}
    delays[(slowest_write, slowest_bit)] = slowest
    return delays


@pytest.mark.parametrize("write,bit", [(1, 2), (2, 0), (2, 3)])
def test_slowest_node_of_either_write(tmp_path, write, bit):
    output = run_deck(tmp_path, synthetic_deck(delays_with(write, bit)))
    assert figure(output) == pytest.approx(0.73, abs=0.005)


def test_node_that_never_rises_gives_no_figure(tmp_path):
    delays = delays_with(1, 1)
    delays[(2, 2)] = None
    output = run_deck(tmp_path, synthetic_deck(delays))
    assert figure(output) is None
    assert "no figure" in output


def test_deck_presets_every_measurement():
    deck = gen_write_hold.write_hold_deck()
    measured = re.findall(r"^meas tran (\S+)", deck, flags=re.M)
    assert len(measured) == 10
    for name in measured:
        assert f"let {name} = 1e30" in deck
        assert f"({name} gt 1e29)" in deck


# ============================================================================
# Supply split
# ============================================================================

def joined(lines):
    statements = []
    for line in lines:
        if line.startswith("+"):
            statements[-1] += " " + line[1:].strip()
        else:
            statements.append(line)
    return statements


def test_every_macro_instance_is_metered():
    lines = joined(supply_split.split_macro())
    instances = [line for line in lines if line.lower().startswith("x")]
    assert len(instances) == 25
    for line in instances:
        tokens = line.split()
        assert not (tokens[-3] == "VDD" and tokens[-2] == "VSS"), line
    meters = [line for line in lines if line.startswith("vmeter_")]
    assert len(meters) == len(supply_split.METERED)


def test_slice_precharge_on_its_own_supply():
    lines = joined(supply_split.split_column())
    assert lines[0].split()[-1] == "VDDPRE"
    precharge = [line for line in lines if line.startswith("xpre")]
    assert len(precharge) == 4
    assert all(line.split()[-2] == "VDDPRE" for line in precharge)
    others = [line for line in lines if line.startswith("x") and not line.startswith("xpre")]
    assert all("VDDPRE" not in line.split() for line in others)


def test_unknown_instance_fails():
    with pytest.raises(ValueError):
        supply_split.block_of("xmystery")
