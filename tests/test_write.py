# ----------------------------------------------------------------------------
# test_write.py  Write trip extraction
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

from measure import write
from measure.curves import MeasureError

CASES = os.path.join(ROOT, "tests", "cases")
SUPPLY = 1.5


def falling_sweep(trip, gain=5.0, points=301):
    bitline = np.linspace(SUPPLY, 0.0, points)
    q = SUPPLY / 2 + np.clip(gain * (bitline - trip), -SUPPLY / 2, SUPPLY / 2)
    return bitline, q, SUPPLY - q


def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "measure.write"], cwd=ROOT, env=env,
                          capture_output=True, text=True)


# Known answers

@pytest.mark.parametrize("trip", [0.2, 0.4537, 0.9])
def test_trip_between_samples(trip):
    assert write.write_trip(*falling_sweep(trip)) == pytest.approx(trip, abs=1e-9)


def test_first_flip_counts():
    # A cell that flips back later still flipped at the first crossing
    bitline, q, qb = falling_sweep(0.8)
    q[bitline < 0.3], qb[bitline < 0.3] = SUPPLY, 0.0
    assert write.write_trip(bitline, q, qb) == pytest.approx(0.8, abs=1e-9)


def test_no_flip_fails():
    bitline = np.linspace(SUPPLY, 0.0, 301)
    with pytest.raises(MeasureError, match="never flipped"):
        write.write_trip(bitline, np.full_like(bitline, SUPPLY), np.zeros_like(bitline))


def test_stored_zero_fails():
    bitline, q, qb = falling_sweep(0.5)
    with pytest.raises(MeasureError, match="hold a 1"):
        write.write_trip(bitline, qb, q)


def test_rising_bitline_fails():
    bitline, q, qb = falling_sweep(0.5)
    with pytest.raises(MeasureError, match="monoton"):
        write.write_trip(bitline[::-1], q, qb)


# Files through the post script

def test_post_prints_millivolts(tmp_path):
    shutil.copy(os.path.join(CASES, "write_trip_605mv.dat"), tmp_path / write.TRIP_FILE)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.split("=")
    assert name.strip() == "write_margin_mv"
    assert float(value) == pytest.approx(605.0, abs=0.01)


@pytest.mark.parametrize("case", [None, "empty.dat", "garbled.dat", "write_no_flip.dat",
                                  "snm_pwl_forced_q.dat"])
def test_bad_input_fails(tmp_path, case):
    if case:
        shutil.copy(os.path.join(CASES, case), tmp_path / write.TRIP_FILE)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "write_margin_mv:" in result.stderr
