# ----------------------------------------------------------------------------
# test_snm.py  Butterfly SNM extraction
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

from measure import snm
from measure.curves import MeasureError

CASES = os.path.join(ROOT, "tests", "cases")
SUPPLY = 1.5


def step_butterfly(threshold_q, threshold_qb, points=1501):
    """Ideal step inverters: QB steps at Q = threshold_q, Q steps at QB = threshold_qb."""
    sweep = np.linspace(0.0, SUPPLY, points)
    qb_of_q = np.where(sweep < threshold_q, SUPPLY, 0.0)
    q_of_qb = np.where(sweep < threshold_qb, SUPPLY, 0.0)
    return sweep, qb_of_q, q_of_qb, sweep


def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "measure.snm"], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def copy_case(folder, forced_q, forced_qb):
    if forced_q:
        shutil.copy(os.path.join(CASES, forced_q), folder / snm.FORCED_Q)
    if forced_qb:
        shutil.copy(os.path.join(CASES, forced_qb), folder / snm.FORCED_QB)


# Known answers

def test_piecewise_linear_inverters():
    # Gain of 2 about 0.5 V on a 1 V supply gives a square of 0.25 V in each lobe
    sweep = np.linspace(0.0, 1.0, 101)
    inverter = np.clip(1.0 - 2.0 * (sweep - 0.25), 0.0, 1.0)
    low, high = snm.lobes(sweep, inverter, inverter, sweep)
    assert low == pytest.approx(0.25, abs=1e-6)
    assert high == pytest.approx(0.25, abs=1e-6)


def test_step_inverters_by_hand():
    # Q-low lobe min(0.5, 1.5 - 0.9), Q-high lobe min(1.5 - 0.5, 0.9)
    low, high = snm.lobes(*step_butterfly(0.5, 0.9))
    assert low == pytest.approx(0.5, abs=2e-3)
    assert high == pytest.approx(0.9, abs=2e-3)


# Smaller lobe, whichever comes first

def test_smaller_lobe_first():
    assert snm.read_snm(*step_butterfly(0.5, 0.9)) == pytest.approx(0.5, abs=2e-3)


def test_smaller_lobe_second():
    low, high = snm.lobes(*step_butterfly(0.9, 0.5))
    assert low == pytest.approx(0.9, abs=2e-3)
    assert high == pytest.approx(0.5, abs=2e-3)
    assert snm.read_snm(*step_butterfly(0.9, 0.5)) == pytest.approx(0.5, abs=2e-3)


def test_curves_in_either_order():
    q_1, qb_1, q_2, qb_2 = step_butterfly(0.4, 0.7)
    assert snm.read_snm(q_1, qb_1, q_2, qb_2) == pytest.approx(snm.read_snm(q_2, qb_2, q_1, qb_1))
    assert snm.read_snm(q_1, qb_1, q_2, qb_2) == pytest.approx(0.4, abs=2e-3)


def test_closed_lobe_is_not_positive():
    # QB never rises above 0.3 V, so the Q-low state is lost
    sweep = np.linspace(0.0, SUPPLY, 301)
    weak = np.clip(0.3 - 0.3 * sweep, 0.0, None)
    strong = np.where(sweep < 0.75, SUPPLY, 0.0)
    assert snm.read_snm(sweep, weak, strong, sweep) <= 0.0


# Tails beyond the stable points

def clipped_inverter(sweep, low, high):
    """Gain of 2 about 0.5 V on a 1 V supply, held between low and high."""
    return np.clip(1.0 - 2.0 * (sweep - 0.25), low, high)


def test_lobes_with_tails_by_hand():
    # Levels of 0.1 and 0.9 V cut each square to 0.2 V and leave 0.1 V tails
    sweep = np.linspace(0.0, 1.0, 1001)
    inverter = clipped_inverter(sweep, 0.1, 0.9)
    low, high = snm.lobes(sweep, inverter, inverter, sweep)
    assert low == pytest.approx(0.2, abs=1e-3)
    assert high == pytest.approx(0.2, abs=1e-3)


@pytest.mark.parametrize("swap", [False, True])
def test_tail_of_a_closed_lobe_reads_zero(swap):
    # QB rises only to 0.4 V, where the other inverter already puts Q at
    # 0.7 V, so Q low is lost; the Q-high tail beyond (0.9, 0.1) is 0.1 V wide
    sweep = np.linspace(0.0, 1.0, 1001)
    weak = clipped_inverter(sweep, 0.1, 0.4)
    strong = clipped_inverter(sweep, 0.1, 0.9)
    curves = (strong, sweep, sweep, weak) if swap else (sweep, weak, strong, sweep)
    assert snm.lobes(*curves) == (0.0, 0.0)


@pytest.mark.parametrize("swap", [False, True])
def test_single_equilibrium_reads_zero(swap):
    # Gain of 0.5 in both inverters: one stable point in the middle, with
    # the curves apart on either side of it
    sweep = np.linspace(0.0, 1.0, 1001)
    weak = 0.5 - 0.5 * sweep
    curves = (weak, sweep, sweep, weak) if swap else (sweep, weak, weak, sweep)
    assert snm.read_snm(*curves) == 0.0


def test_curves_that_run_together_keep_their_lobes():
    # Both curves share the segment from (0.4, 0.6) to (0.6, 0.4), and a
    # 4 mV ripple on the first makes them cross five times along it. Each
    # lobe is bounded by (0, 1), (0.2, 1), (0.4, 0.6) and (0, 0.8), so its
    # square is 0.2 V.
    sweep = np.linspace(0.0, 1.0, 2001)
    inverter = np.interp(sweep, [0.0, 0.2, 0.4, 0.6, 0.8, 1.0], [1.0, 1.0, 0.6, 0.4, 0.0, 0.0])
    shared = (sweep > 0.4) & (sweep < 0.6)
    rippled = inverter + np.where(shared, 0.004 * np.sin(2 * np.pi * (sweep - 0.4) / 0.08), 0.0)
    low, high = snm.lobes(sweep, rippled, inverter, sweep)
    assert low == pytest.approx(0.2, abs=2e-3)
    assert high == pytest.approx(0.2, abs=2e-3)


def test_curves_that_never_meet_fail():
    # Two curves against forced Q, 50 mV apart, as from one file given twice
    sweep = np.linspace(0.0, 1.0, 101)
    inverter = clipped_inverter(sweep, 0.1, 0.9)
    with pytest.raises(MeasureError, match="never meet"):
        snm.lobes(sweep, inverter, sweep, inverter + 0.05)


# Files through the post script

def test_post_prints_millivolts(tmp_path):
    copy_case(tmp_path, "snm_pwl_forced_q.dat", "snm_pwl_forced_qb.dat")
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.split("=")
    assert name.strip() == "read_snm_mv"
    assert float(value) == pytest.approx(250.0, abs=0.5)


@pytest.mark.parametrize("forced_q, forced_qb", [
    (None, "snm_pwl_forced_qb.dat"),
    ("snm_pwl_forced_q.dat", None),
    ("empty.dat", "snm_pwl_forced_qb.dat"),
    ("snm_pwl_forced_q.dat", "garbled.dat"),
    ("write_trip_605mv.dat", "snm_pwl_forced_qb.dat"),
    ("snm_pwl_forced_q.dat", "snm_pwl_forced_q.dat"),
    ("snm_pwl_forced_qb.dat", "snm_pwl_forced_qb.dat"),
])
def test_bad_input_fails(tmp_path, forced_q, forced_qb):
    copy_case(tmp_path, forced_q, forced_qb)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "read_snm_mv:" in result.stderr


def test_unset_folder_fails():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", "measure.snm"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""


def test_table_reader_names_the_problem():
    with pytest.raises(MeasureError, match="empty"):
        snm.read_table(os.path.join(CASES, "empty.dat"), snm.COLUMNS)
    with pytest.raises(MeasureError, match="unreadable|columns"):
        snm.read_table(os.path.join(CASES, "garbled.dat"), snm.COLUMNS)
