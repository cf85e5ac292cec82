# ----------------------------------------------------------------------------
# test_pattern_deck.py  Strobes and error count of the pattern decks
# ----------------------------------------------------------------------------

import re

import pytest

from tools import gen_benches
from tools.gen_array import storage_node

VDD = 1.8
NODES = {f"v({storage_node(row, column, side)})": (row, column, side)
         for row in range(16) for column in range(16) for side in ("q", "qb")}


# ============================================================================
# A small reader of the deck's control lines
# ============================================================================

def control_lines(deck):
    body = deck.split("\n.control\n", 1)[1].split("\n.endc", 1)[0]
    return [line.strip() for line in body.splitlines() if line.strip() and not line.startswith("*")]


def term(text, vectors):
    name, relation, limit = re.fullmatch(r"\((\w+) (lt|gt) (\w+|[0-9.e+-]+)\)", text.strip()).groups()
    bound = vectors[limit] if limit in vectors else float(limit)
    value = vectors[name]
    return float(value < bound if relation == "lt" else value > bound)


def run_control(deck, waves):
    """Run the deck's control lines on waves(node, time_ns), which returns
    a level or None for a meas that fails. Returns the echoed lines."""
    vectors, echoed = {}, []
    lines = control_lines(deck)
    index = 0
    while index < len(lines):
        line = lines[index]
        index += 1
        if line in ("run", "end", "else") or line.startswith("rusage"):
            continue
        if line == "let half = v(vdd)[0] / 2":
            vectors["half"] = VDD / 2
        elif match := re.fullmatch(r"let (\w+) = ([0-9.e+-]+)", line):
            vectors[match[1]] = float(match[2])
        elif match := re.fullmatch(r"meas tran (\w+) find (v\([\w.]+\)) at=([0-9.]+)n", line):
            level = waves(match[2], float(match[3]))
            if level is not None:
                vectors[match[1]] = level
        elif match := re.fullmatch(r"let (\w+) = \1 \+ (.*)", line):
            vectors[match[1]] += sum(term(t, vectors) for t in match[2].split(" + "))
        elif match := re.fullmatch(r"if failed eq 0", line):
            if vectors["failed"] != 0:
                index = lines.index("else", index) + 1
        elif match := re.fullmatch(r'echo "(.*)"', line):
            echoed.append(re.sub(r"\$&(\w+)", lambda m: f"{vectors[m[1]]:g}", match[1]))
            if lines[index] == "else":
                index = lines.index("end", index) + 1
        else:
            raise AssertionError(f"unread control line: {line}")
    return echoed


# ============================================================================
# Waves of a macro that reads and writes as expected
# ============================================================================

def ideal_waves(cycles, high_phase, flips=()):
    """Levels that the expected contents give, with the (node, time) pairs
    in flips inverted. Q takes the read's data at the next falling clock."""
    stimulus = gen_benches.Stimulus(cycles, high_phase)
    q_after, contents = gen_benches.expected_q(cycles)
    end = stimulus.stop_time() - gen_benches.STROBE_AHEAD

    def waves(node, time):
        if node.startswith("v(Q"):
            bit = int(node[3])
            cycle = max(k for k in range(len(cycles)) if stimulus.edge(k) < time)
            level = q_after[cycle][bit]
        else:
            row, column, side = NODES[node]
            assert time == pytest.approx(end)
            level = contents[(row, column)]
            level = 1 - level if side == "qb" else level
        if (node, round(time, 3)) in flips:
            level = 1 - level
        return VDD * level

    return waves


def pattern_deck():
    return gen_benches.pattern_deck("pattern", "pattern.sp", gen_benches.pattern_cycles(), high_phase=5.0)


# ============================================================================
# Known answers
# ============================================================================

def test_a_clean_run_counts_no_errors():
    deck, strobes = pattern_deck()
    assert strobes == 65
    assert run_control(deck, ideal_waves(gen_benches.pattern_cycles(), 5.0)) == ["bit_errors = 0"]


def test_a_missed_read_counts_its_bit():
    deck, _ = pattern_deck()
    flips = {("v(Q2)", 102.5)}
    assert run_control(deck, ideal_waves(gen_benches.pattern_cycles(), 5.0, flips)) == ["bit_errors = 1"]


def test_a_flipped_cell_counts_both_nodes():
    deck, _ = pattern_deck()
    end = round(gen_benches.Stimulus(gen_benches.pattern_cycles(), 5.0).stop_time() - 0.5, 3)
    flips = {(f"v({storage_node(7, 9, 'q')})", end), (f"v({storage_node(7, 9, 'qb')})", end), ("v(Q0)", 642.5)}
    assert run_control(deck, ideal_waves(gen_benches.pattern_cycles(), 5.0, flips)) == ["bit_errors = 3"]


@pytest.mark.parametrize("level", [1, 0])
def test_every_strobe_time_and_level_of_the_short_deck(level):
    cycles = gen_benches.short_low_cycles()
    deck, strobes = gen_benches.pattern_deck("short", "pattern_short.sp", cycles, high_phase=7.0)
    times = [float(t) for t in re.findall(r"meas tran q\d+_0 find v\(Q0\) at=([0-9.]+)n", deck)]
    assert strobes == len(cycles) == len(times)
    assert times == [13.0 + 10.0 * k - 0.5 for k in range(len(cycles))]
    stuck = run_control(deck, lambda node, time: VDD * level)
    q_after, contents = gen_benches.expected_q(cycles)
    misses = sum(bit != level for q in q_after for bit in q) + len(contents)
    assert stuck == [f"bit_errors = {misses}"]


def test_largest_step_is_apart_from_the_output_step():
    deck, _ = pattern_deck()
    assert re.search(r"(?m)^\.tran 0\.1n 654\.0n 0 0\.5n uic$", deck)
    assert ".options interp" not in deck


# ============================================================================
# Runs that must print no figure
# ============================================================================

def test_a_failed_strobe_prints_no_figure():
    deck, _ = pattern_deck()
    clean = ideal_waves(gen_benches.pattern_cycles(), 5.0)

    def waves(node, time):
        return None if (node, round(time, 3)) == ("v(Q1)", 332.5) else clean(node, time)

    echoed = run_control(deck, waves)
    assert echoed == ["pattern: 1 strobes failed, no figure"]


def test_a_failed_node_compare_prints_no_figure():
    deck, _ = pattern_deck()
    clean = ideal_waves(gen_benches.pattern_cycles(), 5.0)

    def waves(node, time):
        return None if node == f"v({storage_node(15, 15, 'qb')})" else clean(node, time)

    assert not any(line.startswith("bit_errors") for line in run_control(deck, waves))


def test_every_meas_is_preset_and_checked():
    deck, _ = pattern_deck()
    lines = control_lines(deck)
    names = [line.split()[2] for line in lines if line.startswith("meas tran ")]
    assert len(names) == 65 * 4 + 16 * 16 * 2
    assert len(set(names)) == len(names)
    text = "\n".join(lines)
    for name in names:
        assert f"let {name} = 1e30" in text
        assert f"({name} gt 1e29)" in text
