# ----------------------------------------------------------------------------
# test_bist_bench.py  Figures of the March C- command bench
# ----------------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

from model import bist_bench
from model.bist_bench import BenchError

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
