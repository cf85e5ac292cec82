# ----------------------------------------------------------------------------
# test_generated_benches.py  Write completion and supply split decks
# ----------------------------------------------------------------------------

import os
import re
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import gen_array  # noqa: E402
import gen_write_hold  # noqa: E402
import supply_split  # noqa: E402
from synthetic_deck import control_section, printed, run_deck  # noqa: E402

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
            node = gen_array.storage_node(15, column, side)
            delay = delays[(write, bit)]
            # half of the word line's 0.2 ns ramp, then 0.9 of the node's
            start = edge + 0.5 + 0.1 + delay - 0.18 if delay is not None else 100.0
            lines += [f"v{write}_{bit} {node} 0 {ramp(start)}", f"r{write}_{bit} {node} 0 1meg"]
    lines += [".tran 10p 34n", control, ".end"]
    return "\n".join(lines) + "\n"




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


@pytest.mark.parametrize("deck", [supply_split.read_deck, supply_split.idle_deck])
def test_split_decks_solve_with_sparse(deck):
    text = deck()
    assert ".options klu" not in text.lower()
    assert "Sparse 1.3 as the solver" in text
    assert ".options klu" in supply_split.HEADER


def test_unknown_instance_fails():
    with pytest.raises(ValueError):
        supply_split.block_of("xmystery")


# ============================================================================
# Idle current over two late windows
# ============================================================================



def load_current(early_na, late_na):
    """PWL of a load current that steps between the two idle windows."""
    return (f"pwl(0 {early_na}n 4.99u {early_na}n 5.01u {late_na}n 6u {late_na}n)")


def leakage_deck(early_na, late_na, stop_us=6.0):
    with open(os.path.join(ROOT, "bench", "leakage.sp")) as handle:
        control = control_section(handle.read())
    return "\n".join(["synthetic leakage", "vdd vdd 0 1.95",
                      f"iload vdd 0 {load_current(early_na, late_na)}",
                      f".tran 10n {stop_us}u", control, ".end"]) + "\n"




def test_leakage_settled_known_answer(tmp_path):
    output = run_deck(tmp_path, leakage_deck(50.0, 50.0))
    assert printed(output, "idd_ua") == [pytest.approx(0.050, rel=1e-3)]
    assert printed(output, "idd_early_ua") == [pytest.approx(0.050, rel=1e-3)]


@pytest.mark.parametrize("early,late", [(52.0, 50.0), (50.0, 52.0)])
def test_leakage_takes_the_late_window(tmp_path, early, late):
    output = run_deck(tmp_path, leakage_deck(early, late))
    assert printed(output, "idd_ua") == [pytest.approx(late * 1e-3, rel=1e-3)]
    assert printed(output, "idd_early_ua") == [pytest.approx(early * 1e-3, rel=1e-3)]


@pytest.mark.parametrize("early,late", [(60.0, 50.0), (50.0, 60.0)])
def test_leakage_unsettled_gives_no_figure(tmp_path, early, late):
    output = run_deck(tmp_path, leakage_deck(early, late))
    assert printed(output, "idd_ua") == []
    assert printed(output, "idd_late_ua") == [pytest.approx(late * 1e-3, rel=1e-3)]
    assert "not settled" in output


def test_leakage_short_run_gives_no_figure(tmp_path):
    output = run_deck(tmp_path, leakage_deck(50.0, 50.0, stop_us=5.5))
    assert printed(output, "idd_ua") == []
    assert printed(output, "idd_early_ua") == []
    assert "not measured" in output


def split_deck(late_na, early_na=None, stop_us=6.0):
    """The generated split deck's measurements on one load per meter."""
    early_na = early_na or late_na
    control = control_section(supply_split.idle_deck())
    lines = ["synthetic split", ".subckt meters vdd"]
    for name in supply_split.METERED:
        lines += [f"vmeter_{name} vdd n_{name} 0",
                  f"i_{name} n_{name} 0 {load_current(early_na[name], late_na[name])}"]
    lines += [".ends meters", "vdd vdd 0 1.95", "xmacro vdd meters",
              f".tran 10n {stop_us}u", control, ".end"]
    return "\n".join(lines) + "\n"


def block_loads(scale=1.0):
    return {name: scale * (index + 1) for index, name in enumerate(supply_split.METERED)}


def test_split_known_answer(tmp_path):
    loads = block_loads()
    output = run_deck(tmp_path, split_deck(loads))
    for name, current in loads.items():
        assert printed(output, f"idle_{name}_na") == [pytest.approx(current, rel=1e-3)]
        assert printed(output, f"idle_{name}_early_na") == [pytest.approx(current, rel=1e-3)]
    assert printed(output, "idd_ua") == [pytest.approx(sum(loads.values()) * 1e-3, rel=1e-3)]


def test_split_unsettled_gives_no_total(tmp_path):
    output = run_deck(tmp_path, split_deck(block_loads(), block_loads(1.5)))
    assert printed(output, "idd_ua") == []
    assert printed(output, "idle_array_early_na")[0] > printed(output, "idle_array_na")[0]
    assert "not settled" in output


def test_split_short_run_gives_no_figures(tmp_path):
    output = run_deck(tmp_path, split_deck(block_loads(), stop_us=5.5))
    assert printed(output, "idd_ua") == []
    assert printed(output, "idle_array_na") == []
    assert "measurements failed" in output


def test_split_windows_equal_and_late():
    (_, early_start, early_stop), (_, late_start, late_stop) = supply_split.IDLE_WINDOWS
    assert early_stop - early_start == pytest.approx(late_stop - late_start)
    assert early_stop <= late_start and late_stop == supply_split.IDLE_STOP_US
