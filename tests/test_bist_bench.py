# ----------------------------------------------------------------------------
# test_bist_bench.py  March C- command bench and transistor pass
# ----------------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

from model import bist_bench
from model.bist_bench import BenchError
from tools import gen_bist_deck
from tools.gen_bist_deck import PassError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def case_text(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# ============================================================================
# Testbench output
# ============================================================================

def test_clean_run_has_no_failures():
    failures, verdicts = bist_bench.bench_failures(case_text("bist_tb_pass.log"))
    assert failures == 0
    assert len(verdicts) == 12
    assert not any(missed for _, missed in verdicts)


def test_two_misses_are_counted_and_named():
    failures, verdicts = bist_bench.bench_failures(case_text("bist_tb_two_misses.log"))
    assert failures == 2
    assert [name for name, missed in verdicts if missed] == ["coupling_rise_0", "coupling_fall_1"]


def test_failures_must_match_the_case_lines():
    text = case_text("bist_tb_two_misses.log").replace("failures = 2", "failures = 1")
    with pytest.raises(BenchError, match="2 case lines say MISS"):
        bist_bench.bench_failures(text)
    text = case_text("bist_tb_pass.log").replace("failures = 0", "failures = 2")
    with pytest.raises(BenchError, match="0 case lines say MISS"):
        bist_bench.bench_failures(text)


def test_a_missing_case_line_fails():
    lines = case_text("bist_tb_pass.log").splitlines()
    text = "\n".join(line for line in lines if "stuck_at_1" not in line)
    with pytest.raises(BenchError, match="11 case lines for 12 cases"):
        bist_bench.bench_failures(text)


def test_a_repeated_case_fails():
    lines = case_text("bist_tb_pass.log").splitlines()
    text = "\n".join(line.replace("case stuck_at_1 ", "case stuck_at_0 ") for line in lines)
    with pytest.raises(BenchError, match="twice"):
        bist_bench.bench_failures(text)


def test_a_garbled_case_line_fails():
    text = case_text("bist_tb_pass.log").replace("after done:   ok", "after done: maybe", 1)
    with pytest.raises(BenchError, match="unread case line"):
        bist_bench.bench_failures(text)


def test_a_cut_off_run_fails():
    text = case_text("bist_tb_pass.log").split("failures =")[0]
    with pytest.raises(BenchError, match="no 'failures = N' line"):
        bist_bench.bench_failures(text)
    with pytest.raises(BenchError, match="cases of W words"):
        bist_bench.bench_failures("")


# ============================================================================
# Figures
# ============================================================================

def test_figure_reads_the_whole_number():
    assert bist_bench.figure("x\nreset_unknowns = 17\n", "reset_unknowns") == 17
    assert bist_bench.figure("failures = 0\nreset_unknowns = 3\n", "failures") == 0


def test_figure_rejects_garbled_repeated_and_negative_values():
    with pytest.raises(BenchError, match="not a whole number"):
        bist_bench.figure("failures = x\n", "failures")
    with pytest.raises(BenchError, match="not a whole number"):
        bist_bench.figure("failures = 1.5\n", "failures")
    with pytest.raises(BenchError, match="not one"):
        bist_bench.figure("failures = 0\nfailures = 0\n", "failures")
    with pytest.raises(BenchError, match="negative"):
        bist_bench.figure("failures = -1\n", "failures")
    with pytest.raises(BenchError, match="no 'failures = N' line"):
        bist_bench.figure("all_failures = 0\n", "failures")


def test_reset_unknowns_from_the_reset_test():
    assert bist_bench.reset_unknowns(case_text("bist_reset_clean.log")) == 0
    assert bist_bench.reset_unknowns(case_text("bist_reset_four.log")) == 4
    with pytest.raises(BenchError):
        bist_bench.reset_unknowns(case_text("bist_tb_pass.log"))


# ============================================================================
# Runs
# ============================================================================

def test_a_step_that_exits_non_zero_fails(tmp_path):
    log = tmp_path / "step.log"
    with pytest.raises(BenchError, match="exited with 3"):
        bist_bench.run([sys.executable, "-c", "print('partial'); raise SystemExit(3)"], log, "step")
    assert "partial" in log.read_text()


def test_a_missing_tool_fails(tmp_path):
    with pytest.raises(BenchError, match="not installed"):
        bist_bench.run(["no-such-simulator"], tmp_path / "step.log", "step")


def test_the_bench_fails_outside_signoff():
    env = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", "model.bist_bench"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
    assert "failures =" not in result.stdout


def test_the_bench_fails_when_the_block_runs_fail(tmp_path, monkeypatch):
    def failing(command, log_path, step):
        raise BenchError(f"{step} exited with 1")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(bist_bench, "run", failing)
    with pytest.raises(BenchError, match="block runs"):
        bist_bench.main()


# ============================================================================
# Transistor pass: recorded inputs, deck and strobes
# ============================================================================

def recorded_cycles():
    rows = gen_bist_deck.read_record(os.path.join(CASES, "bist_record_8_words.txt"))
    return gen_bist_deck.deck_edges(rows)


def test_the_recorded_pass_is_a_march_of_8_words():
    cycles, first = recorded_cycles()
    assert first == 5
    assert len(cycles) == 81
    accesses = [pins for pins in cycles if pins["CSB"] == 0]
    assert sum(pins["WEB"] == 1 for pins in accesses) == 40
    assert sum(pins["WEB"] == 0 for pins in accesses) == 40
    # w0 upward, then r0 w1 on word 0, and the last element's r0 on word 7
    assert [pins["A"] for pins in accesses[:8]] == list(range(8))
    assert accesses[8] == {"CSB": 0, "WEB": 1, "A": 0, "D": 0b0000}
    assert accesses[9] == {"CSB": 0, "WEB": 0, "A": 0, "D": 0b1111}
    # the first descending element starts at the top word
    assert accesses[40] == {"CSB": 0, "WEB": 1, "A": 7, "D": 0b0000}
    assert accesses[-1] == {"CSB": 0, "WEB": 1, "A": 7, "D": 0b0000}


def test_a_record_without_access_or_with_an_unknown_select_fails(tmp_path):
    idle = tmp_path / "idle.txt"
    idle.write_text("0 1 1 0 0000 xxxx\n1 1 1 0 0000 xxxx\n")
    with pytest.raises(PassError, match="no access"):
        gen_bist_deck.deck_edges(gen_bist_deck.read_record(idle))
    gap = tmp_path / "gap.txt"
    gap.write_text("0 1 1 0 0000 xxxx\n1 0 1 3 0000 xxxx\n2 x x x xxxx xxxx\n3 0 0 3 1111 xxxx\n")
    with pytest.raises(PassError, match="unknown"):
        gen_bist_deck.deck_edges(gen_bist_deck.read_record(gap))
    skipped = tmp_path / "skipped.txt"
    skipped.write_text("0 1 1 0 0000 xxxx\n2 0 1 3 0000 xxxx\n")
    with pytest.raises(PassError, match="not 1"):
        gen_bist_deck.read_record(skipped)
    with pytest.raises(PassError, match="cannot read"):
        gen_bist_deck.read_record(tmp_path / "missing.txt")


def test_the_deck_drives_each_cycle_after_its_edge_and_strobes_before_the_next():
    cycles, first = recorded_cycles()
    text = gen_bist_deck.deck(cycles, first)
    assert text.startswith("bist_transistor:")
    assert "Generated by tools/gen_bist_deck.py" in text
    assert ".include ../../cells/sram_macro.spice" in text
    assert ".include ../ic/array_ic.inc" in text
    # the first access, a write, is driven 0.3 ns after the deck's first edge at 3 ns
    assert "vsrc_csb src_csb 0 pwl(0.000n {vdd} 3.300n {vdd} 3.400n 0)" in text
    # Q after edge 6 (deck cycle 1, edge at 13 ns) is strobed 0.5 ns before 23 ns
    assert "meas tran q6_3 find v(Q3) at=22.500n" in text
    assert text.count("meas tran q") == 4 * 81
    assert 'echo "strobes = 81"' in text


def test_strobes_are_read_by_edge_with_q3_first():
    with open(os.path.join(CASES, "bist_transistor_run.log")) as handle:
        strobes = gen_bist_deck.read_strobes(handle.read())
    assert len(strobes) == 81
    assert strobes[5] == "xxxx"
    assert strobes[85] == "0000"
    text = "supply 1.8\nstrobe 9 1.75 0.02 0.03 0.04\nstrobes = 1\n"
    assert gen_bist_deck.read_strobes(text) == {9: "0001"}
    text = "supply 1.8\nstrobe 9 0.04 0.03 0.02 1.75\nstrobes = 1\n"
    assert gen_bist_deck.read_strobes(text) == {9: "1000"}


def test_a_level_between_the_thresholds_is_unknown():
    assert gen_bist_deck.level(0.53, 1.8) == "0"
    assert gen_bist_deck.level(0.55, 1.8) == "x"
    assert gen_bist_deck.level(1.25, 1.8) == "x"
    assert gen_bist_deck.level(1.27, 1.8) == "1"


def test_garbled_or_incomplete_strobes_fail():
    good = "supply 1.8\nstrobe 9 1.75 0.02 0.03 0.04\nstrobes = 1\n"
    with pytest.raises(PassError, match="supply"):
        gen_bist_deck.read_strobes(good.replace("supply 1.8\n", ""))
    with pytest.raises(PassError, match="out of range"):
        gen_bist_deck.read_strobes(good.replace("supply 1.8", "supply 1e30"))
    with pytest.raises(PassError, match="unread strobe"):
        gen_bist_deck.read_strobes(good.replace("0.03 0.04", "0.03"))
    with pytest.raises(PassError, match="strobes = 2"):
        gen_bist_deck.read_strobes(good.replace("strobes = 1", "strobes = 2"))
    with pytest.raises(PassError, match="twice"):
        gen_bist_deck.read_strobes(good.replace("strobes = 1", "strobe 9 0 0 0 0\nstrobes = 2"))
    with pytest.raises(PassError, match="strobes = N"):
        gen_bist_deck.read_strobes("supply 1.8\nbist_transistor: 3 measurements failed, no strobes\n")


def test_the_replay_verdict_and_the_memory_file():
    line = "bist_replay_tb: done 1 fail 1 fail_addr 5 fail_data 1011\n"
    assert gen_bist_deck.verdict(line) == ("1", "1", "5", "1011")
    with pytest.raises(PassError, match="no verdict"):
        gen_bist_deck.verdict("bist_replay_tb: done 1\n")
    assert gen_bist_deck.memory_lines({26: "0101", 10: "1x00"}).splitlines()[1:] == ["@a 1x00", "@1a 0101"]
