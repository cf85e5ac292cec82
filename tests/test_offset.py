# ----------------------------------------------------------------------------
# test_offset.py  Sense offset from the bisection trials
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys

import pytest

from measure import offset
from measure.offset import OffsetError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def bisection(true_offset_mv, trials=10, probe_mv=2.5):
    """Trial rows of an ideal comparator searched over +-64 mV."""
    low, high = -64.0, 64.0
    rows = []
    for _ in range(trials):
        middle = (low + high) / 2
        decision = int(middle > true_offset_mv)
        rows.append((middle, decision, probe_mv))
        if decision:
            high = middle
        else:
            low = middle
    return rows


def run_module(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "measure.offset"], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def case_folder(tmp_path, name):
    shutil.copy(os.path.join(CASES, name), tmp_path / offset.TRIALS_FILE)
    return tmp_path


# ============================================================================
# Known answers
# ============================================================================

@pytest.mark.parametrize("true_offset", [7.3, -7.3, 0.4, -41.0])
def test_flip_point_finds_the_offset_with_its_sign(true_offset):
    assert offset.flip_point(bisection(true_offset)) == pytest.approx(true_offset, abs=0.13)


@pytest.mark.parametrize("true_offset", [7.3, -7.3, 0.4, -41.0])
def test_seven_trials_find_the_offset_within_half_a_millivolt(true_offset):
    rows = bisection(true_offset, trials=7)
    assert offset.flip_point(rows) == pytest.approx(true_offset, abs=0.5)


@pytest.mark.parametrize("trials", [6, 5])
def test_a_bracket_wider_than_1_mv_fails(trials):
    with pytest.raises(OffsetError, match="bracket"):
        offset.flip_point(bisection(7.3, trials=trials))


def test_committed_case_reads_plus_7_3_mv(tmp_path):
    result = run_module(case_folder(tmp_path, "offset_trials_7p3mv.txt"))
    assert result.returncode == 0, result.stderr
    lines = result.stdout.strip().splitlines()
    assert len(lines) == 1
    name, value = lines[0].split(" = ")
    assert name == "offset_mv"
    assert float(value) == pytest.approx(7.3, abs=0.13)


# ============================================================================
# Trials that must fail
# ============================================================================

def test_a_redrawn_probe_fails(tmp_path):
    result = run_module(case_folder(tmp_path, "offset_trials_redrawn.txt"))
    assert result.returncode != 0
    assert "probe" in result.stderr
    assert "offset_mv =" not in result.stdout


def test_an_unresolved_trial_far_from_the_flip_fails(tmp_path):
    result = run_module(case_folder(tmp_path, "offset_trials_unresolved.txt"))
    assert result.returncode != 0
    assert "not resolved" in result.stderr
    assert "offset_mv =" not in result.stdout


def test_unresolved_trials_next_to_the_flip_are_kept(tmp_path):
    result = run_module(case_folder(tmp_path, "offset_trials_unresolved_near.txt"))
    assert result.returncode == 0, result.stderr
    assert float(result.stdout.split(" = ")[1]) == pytest.approx(7.3, abs=0.13)


@pytest.mark.parametrize("dv_mv, flip_mv, fails", [
    (3.0, 0.0, False), (-3.0, 0.0, False), (4.5, 0.0, True), (-4.5, 0.0, True),
    (-32.0, 7.3, True), (10.0, 7.3, False)])
def test_the_resolve_window_is_centred_on_the_flip(dv_mv, flip_mv, fails):
    trials = [(0.0, 0, 1.0, 1), (dv_mv, 1, 1.0, 0)]
    if fails:
        with pytest.raises(OffsetError, match="not resolved"):
            offset.check_resolved(trials, flip_mv)
    else:
        offset.check_resolved(trials, flip_mv)


def test_probe_check_accepts_equal_probes():
    offset.check_probe(bisection(3.0))


def test_non_monotonic_decisions_fail():
    rows = [(0.0, 1, 1.0), (-32.0, 0, 1.0), (-16.0, 1, 1.0), (-24.0, 1, 1.0), (-8.0, 0, 1.0)]
    with pytest.raises(OffsetError, match="monotonic"):
        offset.flip_point(rows)


def test_offset_outside_the_search_fails():
    with pytest.raises(OffsetError, match="outside"):
        offset.flip_point(bisection(90.0))


@pytest.mark.parametrize("name", ["empty.dat", "garbled.dat"])
def test_empty_or_garbled_file_fails(tmp_path, name):
    result = run_module(case_folder(tmp_path, name))
    assert result.returncode != 0
    assert "offset_mv =" not in result.stdout
    assert result.stderr.strip()


def test_missing_file_fails(tmp_path):
    result = run_module(tmp_path)
    assert result.returncode != 0
    assert "no such file" in result.stderr
    assert "offset_mv =" not in result.stdout


def test_short_run_fails(tmp_path):
    path = tmp_path / offset.TRIALS_FILE
    lines = open(os.path.join(CASES, "offset_trials_7p3mv.txt")).read().splitlines()
    path.write_text("\n".join(lines[:6]) + "\n")
    result = run_module(tmp_path)
    assert result.returncode != 0
    assert "planned" in result.stderr
