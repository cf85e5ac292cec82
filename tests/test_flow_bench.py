# ----------------------------------------------------------------------------
# test_flow_bench.py  Slack and violation parsing of the flow bench
# ----------------------------------------------------------------------------

import os
import re
import textwrap

import pytest

from model import flow_bench
from model.flow_bench import FlowError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
FIGURE = re.compile(r"^\w+ = ", re.M)


def case(name):
    return os.path.join(CASES, name)


# ============================================================================
# Timing report
# ============================================================================

def test_timing_report_known_answer():
    slacks, cells = flow_bench.read_timing(case("flow_timing_slow_setup.rpt"))
    assert cells == 215
    assert slacks[("setup", "slow")] == pytest.approx(0.2276)
    assert slacks[("hold", "fast")] == pytest.approx(0.0322)
    assert flow_bench.worst_slack(slacks, "setup") == (pytest.approx(0.2276), "slow")
    assert flow_bench.worst_slack(slacks, "hold") == (pytest.approx(0.0322), "fast")


def test_negative_slack_keeps_its_sign():
    slacks, cells = flow_bench.read_timing(case("flow_timing_fast_setup.rpt"))
    assert cells == 230
    assert flow_bench.worst_slack(slacks, "setup") == (pytest.approx(-0.15), "fast")
    assert flow_bench.worst_slack(slacks, "hold") == (pytest.approx(-0.087), "slow")


@pytest.mark.parametrize("slow, fast, worst, corner", [
    (0.30, 0.12, 0.12, "fast"),
    (0.12, 0.30, 0.12, "slow"),
    (-0.05, 0.40, -0.05, "slow"),
    (0.40, -0.05, -0.05, "fast"),
])
def test_worse_of_two_slacks_in_both_orders(slow, fast, worst, corner):
    slacks = {("setup", "slow"): slow, ("setup", "fast"): fast,
              ("hold", "slow"): fast, ("hold", "fast"): slow}
    assert flow_bench.worst_slack(slacks, "setup") == (worst, corner)
    other = "fast" if corner == "slow" else "slow"
    assert flow_bench.worst_slack(slacks, "hold") == (worst, other)


@pytest.mark.parametrize("name, message", [
    ("flow_timing_no_hold.rpt", "no slack for hold at fast"),
    ("flow_timing_garbled.rpt", "unreadable slack"),
    ("flow_timing_untimed.rpt", "no path was timed"),
    ("flow_timing_no_cells.rpt", "no cell count"),
    ("flow_timing_missing.rpt", "no such file"),
])
def test_bad_timing_report_fails(name, message):
    with pytest.raises(FlowError, match=message):
        flow_bench.read_timing(case(name))


def test_empty_timing_report_fails():
    with pytest.raises(FlowError, match="no slack"):
        flow_bench.read_timing(case("empty.dat"))


def test_unknown_corner_fails(tmp_path):
    path = tmp_path / "timing.rpt"
    path.write_text("cells 10\nsetup typical 0.5\n")
    with pytest.raises(FlowError, match="not a slack line"):
        flow_bench.read_timing(str(path))


# ============================================================================
# Router log
# ============================================================================

@pytest.mark.parametrize("name, violations", [
    ("flow_route_clean.log", 0),
    ("flow_route_left.log", 2),
    ("flow_route_antenna_fixed.log", 0),
    ("flow_route_antenna_left.log", 3),
])
def test_route_violations_known_answer(name, violations):
    assert flow_bench.route_violations(case(name)) == violations


@pytest.mark.parametrize("name, message", [
    ("flow_route_unfinished.log", "did not complete"),
    ("flow_route_garbled.log", "unreadable violation count"),
    ("empty.dat", "never completed"),
    ("flow_route_missing.log", "no such file"),
])
def test_bad_route_log_fails(name, message):
    with pytest.raises(FlowError, match=message):
        flow_bench.route_violations(case(name))


# ============================================================================
# Whole bench on a stand-in flow
# ============================================================================

def stand_in_flow(tmp_path, timing_case, route_case, status=0):
    """A run script that leaves the given report and log where the flow would."""
    script = tmp_path / "run.sh"
    script.write_text(textwrap.dedent(f"""\
        #!/usr/bin/env bash
        run_dir=$1
        shift
        mkdir -p "$run_dir/logs/sky130hd/march_bist/base" "$run_dir/reports/sky130hd/march_bist/base"
        if [ "${{1:-}}" = run ]; then
          [ -n "{timing_case}" ] && cp "{timing_case}" "$run_dir/reports/sky130hd/march_bist/base/engine_timing.rpt"
        else
          cp "{route_case}" "$run_dir/logs/sky130hd/march_bist/base/5_2_route.log"
        fi
        exit {status}
        """))
    return str(script)


def run_bench(monkeypatch, capsys, tmp_path, script):
    monkeypatch.setattr(flow_bench, "RUN_SCRIPT", script)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "out"))
    status = flow_bench.main()
    return status, capsys.readouterr()


def test_bench_prints_figures(monkeypatch, capsys, tmp_path):
    script = stand_in_flow(tmp_path, case("flow_timing_fast_setup.rpt"),
                           case("flow_route_left.log"))
    status, output = run_bench(monkeypatch, capsys, tmp_path, script)
    assert status == 0
    assert "setup_slack_ns = -0.1500\n" in output.out
    assert "hold_slack_ns = -0.0870\n" in output.out
    assert "route_violations = 2\n" in output.out
    assert len(FIGURE.findall(output.out)) == 3


def test_failed_flow_prints_no_figure(monkeypatch, capsys, tmp_path):
    script = stand_in_flow(tmp_path, case("flow_timing_slow_setup.rpt"),
                           case("flow_route_clean.log"), status=2)
    status, output = run_bench(monkeypatch, capsys, tmp_path, script)
    assert status != 0
    assert not FIGURE.findall(output.out)
    assert "exited with 2" in output.err


def test_missing_timing_report_fails(monkeypatch, capsys, tmp_path):
    script = stand_in_flow(tmp_path, "", case("flow_route_clean.log"))
    status, output = run_bench(monkeypatch, capsys, tmp_path, script)
    assert status != 0
    assert not FIGURE.findall(output.out)
    assert "engine_timing.rpt" in output.err


def test_stale_timing_report_is_not_read(monkeypatch, capsys, tmp_path):
    stale = tmp_path / "out" / "orfs" / "reports" / "sky130hd" / "march_bist" / "base"
    stale.mkdir(parents=True)
    (stale / "engine_timing.rpt").write_text(open(case("flow_timing_slow_setup.rpt")).read())
    script = stand_in_flow(tmp_path, "", case("flow_route_clean.log"))
    status, output = run_bench(monkeypatch, capsys, tmp_path, script)
    assert status != 0
    assert not FIGURE.findall(output.out)


def test_bench_needs_its_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert flow_bench.main() != 0
    assert not FIGURE.findall(capsys.readouterr().out)
