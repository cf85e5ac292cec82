# ----------------------------------------------------------------------------
# test_cpu_table.py  Run times from signoff's run folders
# ----------------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

from tools import cpu_table
from tools.cpu_table import TimeError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

LOG = """\
Circuit: * run at tt, 1.8 v, 27 c
Using KLU as Direct Linear Solver
bit_errors = 0
Total elapsed time (seconds) = {seconds}
Note: Simulation executed from .control section
"""


def add_run(root, bench, point, seconds=None, text=None):
    folder = root / "spec" / bench / point
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* deck\n")
    if text is None and seconds is not None:
        text = LOG.format(seconds=seconds)
    if text is not None:
        (folder / "run.log").write_text(text)
    return folder


def run_tool(*folders):
    return subprocess.run([sys.executable, os.path.join(ROOT, "tools", "cpu_table.py"), *map(str, folders)],
                          capture_output=True, text=True)


# ============================================================================
# Known answers
# ============================================================================

def test_one_log_reads_its_time(tmp_path):
    folder = add_run(tmp_path, "access", "tt", seconds="73.912")
    assert cpu_table.run_seconds(folder / "run.log") == pytest.approx(73.912)


def test_last_time_line_wins(tmp_path):
    text = LOG.format(seconds="1.5") + LOG.format(seconds="96.25")
    folder = add_run(tmp_path, "offset", "tt_sample_1", text=text)
    assert cpu_table.run_seconds(folder / "run.log") == pytest.approx(96.25)


@pytest.mark.parametrize("order", [("120.0", "480.0"), ("480.0", "120.0")])
def test_span_and_total_in_either_order(tmp_path, order):
    add_run(tmp_path, "pattern", "ss", seconds=order[0])
    add_run(tmp_path, "pattern", "tt", seconds=order[1])
    add_run(tmp_path, "snm", "tt_sample_1", seconds="1.2")
    benches, errors = cpu_table.collect(tmp_path)
    assert errors == []
    assert sorted(benches["pattern"]) == [120.0, 480.0]
    text = cpu_table.table(benches)
    assert "| pattern | 2 | 120 to 480 | 10.0 |" in text
    assert "| snm | 1 | 1.2 | 0.0 |" in text
    assert "| total | 3 | | 10.0 |" in text
    assert "at least 8.0 min" in text


def test_longest_run_bounds_two_cores(tmp_path):
    add_run(tmp_path, "pattern", "tt", seconds="600")
    add_run(tmp_path, "snm", "tt_sample_1", seconds="60")
    assert "at least 10.0 min" in cpu_table.table(cpu_table.collect(tmp_path)[0])


@pytest.mark.parametrize("order", [("0.84", "9.5"), ("9.5", "0.84")])
def test_short_runs_keep_a_decimal(tmp_path, order):
    add_run(tmp_path, "write", "tt_sample_1", seconds=order[0])
    add_run(tmp_path, "write", "tt_sample_2", seconds=order[1])
    assert "| write | 2 | 0.8 to 9.5 | 0.2 |" in cpu_table.table(cpu_table.collect(tmp_path)[0])


def test_tool_prints_the_table(tmp_path):
    add_run(tmp_path, "access", "tt", seconds="70")
    add_run(tmp_path, "access", "ss", seconds="110")
    result = run_tool(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "| access | 2 | 70 to 110 | 3.0 |" in result.stdout


# ============================================================================
# Logs that must fail
# ============================================================================

def test_missing_log_fails(tmp_path):
    add_run(tmp_path, "access", "tt", seconds="70")
    add_run(tmp_path, "leakage", "ff")
    result = run_tool(tmp_path)
    assert result.returncode != 0
    assert "no such file" in result.stderr
    assert "| access | 1 |" in result.stdout


def test_log_without_time_fails(tmp_path):
    add_run(tmp_path, "leakage", "ff", text="idd_ua = 0.8\n")
    result = run_tool(tmp_path)
    assert result.returncode != 0
    assert "no time recorded" in result.stderr


@pytest.mark.parametrize("value", ["abc", "-3.0", "nan", ""])
def test_garbled_time_fails(tmp_path, value):
    folder = add_run(tmp_path, "access", "tt", text=f"Total elapsed time (seconds) = {value}\n")
    with pytest.raises(TimeError):
        cpu_table.run_seconds(folder / "run.log")
    assert run_tool(tmp_path).returncode != 0


def test_fault_folder_log_is_not_a_run(tmp_path):
    add_run(tmp_path, "access", "tt", seconds="70")
    fault = tmp_path / "faults" / "replica_light_load"
    fault.mkdir(parents=True)
    (fault / "run.log").write_text("signoff 1.6c: sram\nFAIL  spec\n")
    add_run(fault / "run", "access", "tt", seconds="80")
    result = run_tool(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "| access | 1 |" in result.stdout
    assert "| faults/replica_light_load/run/spec/access | 1 |" in result.stdout


def test_folder_without_runs_fails(tmp_path):
    result = run_tool(tmp_path)
    assert result.returncode != 0
    assert "no runs" in result.stderr


def test_missing_folder_fails(tmp_path):
    result = run_tool(tmp_path / "nothing")
    assert result.returncode != 0
    assert "no such folder" in result.stderr
