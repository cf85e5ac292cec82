# ----------------------------------------------------------------------------
# test_model.py  Model parameters, equations and its bench's arithmetic
# ----------------------------------------------------------------------------

import math
import os
import shutil
import subprocess

import pytest

from model import blocks
from model import model_bench
from model import params

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    return os.path.join(CASES, name)


# ============================================================================
# Parameter file
# ============================================================================

def test_parameters_read():
    values = params.read(case("model_params_known.txt"))
    assert values["t_replica_ns"] == 0.45
    assert values["t_isolation_ns"] == 0.35
    assert values["c_bitline_ff"] == 50.0
    assert set(values) == set(params.PARAMETERS)


def test_parameter_missing_fails():
    with pytest.raises(params.ParameterError, match="sigma_offset_mv"):
        params.read(case("model_params_missing.txt"))


def test_parameter_isolation_missing_fails():
    with pytest.raises(params.ParameterError, match="t_isolation_ns"):
        params.read(case("model_params_no_isolation.txt"))


def test_parameter_garbled_fails():
    with pytest.raises(params.ParameterError, match="not a number"):
        params.read(case("model_params_garbled.txt"))


def test_parameter_file_absent_fails():
    with pytest.raises(params.ParameterError):
        params.read(case("no_such_file.txt"))


def test_plusargs():
    arguments = params.plusargs(params.read(case("model_params_known.txt")))
    assert "+t_wordline_ns=0.8" in arguments
    assert "+i_cell_ua=40" in arguments
    assert len(arguments) == len(params.PARAMETERS)


# ============================================================================
# Model equations in Icarus
# ============================================================================

def run_model(tmp_path, values):
    binary = str(tmp_path / "tb_access.vvp")
    sources = [os.path.join(ROOT, source) for source in model_bench.MODEL_SOURCES]
    subprocess.run(["iverilog", "-g2012", "-o", binary] + sources, check=True)
    return subprocess.run(["vvp", "-n", binary] + params.plusargs(values),
                          capture_output=True, text=True)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not installed")
def test_model_known_answer(tmp_path):
    values = params.read(case("model_params_known.txt"))
    run = run_model(tmp_path, values)
    found = model_bench.figures(run.stdout, ["t_access_ns", "bl_diff_mv", "read_errors"])
    assert found["t_access_ns"] == pytest.approx(1.75, abs=1e-3)
    assert found["bl_diff_mv"] == pytest.approx(155.69, abs=0.01)
    assert found["read_errors"] == 0


def model_differential(tmp_path, **changes):
    values = params.read(case("model_params_known.txt"))
    values.update(changes)
    run = run_model(tmp_path, values)
    return model_bench.figures(run.stdout, ["bl_diff_mv"])["bl_diff_mv"]


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not installed")
def test_model_differential_before_the_swing(tmp_path):
    # the swing of 500 mV is not reached by the mux's closing at 0.35 ns:
    # 0.9 * 800 * (0.35 - 0.1 (1 - e^-3.5)) = 182.17 mV
    assert model_differential(tmp_path, v_mux_swing_mv=500.0) == pytest.approx(182.17, abs=0.01)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not installed")
def test_model_differential_order(tmp_path):
    known = 155.69
    assert model_differential(tmp_path, tau_mux_ns=0.2) < known
    assert model_differential(tmp_path, i_cell_ua=20.0) < known
    assert model_differential(tmp_path, c_bitline_ff=25.0) > known
    assert model_differential(tmp_path, v_mux_swing_mv=150.0) < known
    assert model_differential(tmp_path, dl_coupling_pct=20.0) == pytest.approx(
        known * 0.8 / 0.9, abs=0.01)
    assert model_differential(tmp_path, t_isolation_ns=2.0, t_replica_ns=2.0) == pytest.approx(
        180.0, abs=0.01)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not installed")
def test_model_differential_stops_at_isolation(tmp_path):
    # the mux closes at 0.35 ns, so a later SAE adds nothing:
    # 0.9 * (200 - 73.43 e^-1) = 155.69 mV at 0.35 ns, 171.06 mV at 0.45 ns
    assert model_differential(tmp_path, t_replica_ns=2.0) == pytest.approx(155.69, abs=0.01)
    assert model_differential(tmp_path, t_isolation_ns=0.45) == pytest.approx(171.06, abs=0.01)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not installed")
def test_model_differential_takes_the_earlier_edge(tmp_path):
    # isolation and SAE swapped: the latch fires at 0.35 ns on open data lines
    swapped = model_differential(tmp_path, t_isolation_ns=0.45, t_replica_ns=0.35)
    assert swapped == pytest.approx(155.69, abs=0.01)
    assert model_differential(tmp_path, t_isolation_ns=0.25) == pytest.approx(
        0.9 * 126.57, abs=0.01)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not installed")
@pytest.mark.parametrize("sigma,errors", [(26.0, 3), (25.0, 0)])
def test_model_reads_unknown_under_six_sigma(tmp_path, sigma, errors):
    # 6 sigma is 156 mV or 150 mV against the differential of 155.69 mV
    values = params.read(case("model_params_known.txt"))
    values["sigma_offset_mv"] = sigma
    run = run_model(tmp_path, values)
    assert model_bench.figures(run.stdout, ["read_errors"])["read_errors"] == errors


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not installed")
def test_model_write_short_of_trip(tmp_path):
    values = params.read(case("model_params_known.txt"))
    values["v_write_bitline_mv"] = 650.0      # above the 600 mV trip
    run = run_model(tmp_path, values)
    assert model_bench.figures(run.stdout, ["read_errors"])["read_errors"] == 3


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not installed")
@pytest.mark.parametrize("name", ["t_sense_ns", "t_isolation_ns", "tau_mux_ns", "v_mux_swing_mv",
                                  "dl_coupling_pct"])
def test_model_stops_without_parameter(tmp_path, name):
    values = params.read(case("model_params_known.txt"))
    binary = str(tmp_path / "tb_access.vvp")
    sources = [os.path.join(ROOT, source) for source in model_bench.MODEL_SOURCES]
    subprocess.run(["iverilog", "-g2012", "-o", binary] + sources, check=True)
    arguments = [a for a in params.plusargs(values) if not a.startswith(f"+{name}=")]
    run = subprocess.run(["vvp", "-n", binary] + arguments, capture_output=True, text=True)
    assert run.returncode != 0
    assert name in run.stdout + run.stderr


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not installed")
@pytest.mark.parametrize("name,value", [("tau_mux_ns", 0.0), ("t_isolation_ns", -0.1)])
def test_model_stops_on_time_not_positive(tmp_path, name, value):
    values = params.read(case("model_params_known.txt"))
    values[name] = value
    run = run_model(tmp_path, values)
    assert run.returncode != 0
    assert name in run.stdout + run.stderr


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not installed")
def test_model_stops_on_garbled_isolation(tmp_path):
    values = params.read(case("model_params_known.txt"))
    binary = str(tmp_path / "tb_access.vvp")
    sources = [os.path.join(ROOT, source) for source in model_bench.MODEL_SOURCES]
    subprocess.run(["iverilog", "-g2012", "-o", binary] + sources, check=True)
    arguments = [a for a in params.plusargs(values) if not a.startswith("+t_isolation_ns=")]
    run = subprocess.run(["vvp", "-n", binary] + arguments + ["+t_isolation_ns=early"],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "t_isolation_ns" in run.stdout + run.stderr


# ============================================================================
# Bench arithmetic and parsing
# ============================================================================

def test_error_known_answer():
    assert model_bench.access_error_pct(1.1, 1.0) == pytest.approx(10.0)
    assert model_bench.access_error_pct(2.0, 1.0) == pytest.approx(100.0)


def test_error_sign_and_order():
    assert model_bench.access_error_pct(0.9, 1.0) == pytest.approx(10.0)
    assert model_bench.access_error_pct(1.0, 1.1) == pytest.approx(100 * 0.1 / 1.1)


def test_error_needs_positive_times():
    with pytest.raises(model_bench.BenchError):
        model_bench.access_error_pct(1.0, 0.0)
    with pytest.raises(model_bench.BenchError):
        model_bench.access_error_pct(-1.0, 1.0)


def test_differential_error_known_answer():
    assert model_bench.bl_diff_error_pct(440.0, 400.0) == pytest.approx(10.0)
    assert model_bench.bl_diff_error_pct(800.0, 400.0) == pytest.approx(100.0)


def test_differential_error_sign_and_order():
    assert model_bench.bl_diff_error_pct(360.0, 400.0) == pytest.approx(10.0)
    assert model_bench.bl_diff_error_pct(400.0, 360.0) == pytest.approx(100 * 40 / 360)


def test_differential_error_needs_positive_differentials():
    with pytest.raises(model_bench.BenchError):
        model_bench.bl_diff_error_pct(400.0, 0.0)
    with pytest.raises(model_bench.BenchError):
        model_bench.bl_diff_error_pct(-400.0, 400.0)


def test_figures_parsed():
    text = "tq0_rise = 1e-9 targ= 2e-9\nt_access_ns = 1.7568\nbl_diff_mv = 354.1\n"
    found = model_bench.figures(text, ["t_access_ns", "bl_diff_mv"])
    assert found == {"t_access_ns": 1.7568, "bl_diff_mv": 354.1}


def test_figures_missing_or_garbled_fail():
    with pytest.raises(model_bench.BenchError, match="bl_diff_mv"):
        model_bench.figures("t_access_ns = 1.7\n", ["t_access_ns", "bl_diff_mv"])
    with pytest.raises(model_bench.BenchError, match="not a number"):
        model_bench.figures("t_access_ns = fast\n", ["t_access_ns"])
    with pytest.raises(model_bench.BenchError, match="twice"):
        model_bench.figures("t_access_ns = 1\nt_access_ns = 2\n", ["t_access_ns"])


def test_bench_deck_takes_cells_from_netlist(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    text = ("access: title\n.include $PDK_ROOT/lib/cells.spice\n"
            ".include ../cells/sram_array.spice\n.include ../cells/sram_column.spice\n"
            ".include ic/array_ic.inc\nvdd vdd 0 {vdd}\n")
    deck = blocks.rewrite_bench(text, None, "/run/header.spice", "/run/cells.spice")
    lines = deck.splitlines()
    assert lines[:3] == ["access: title", ".include /run/header.spice", ".include /run/cells.spice"]
    assert ".include /kit/lib/cells.spice" in lines
    assert f".include {ROOT}/cells/sram_array.spice" in lines
    assert f".include {ROOT}/bench/ic/array_ic.inc" in lines
    assert not any("sram_column" in line for line in lines)
    assert lines[-1] == "vdd vdd 0 {vdd}"


def test_bench_deck_takes_a_title(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    deck = blocks.rewrite_bench("write: old\nvdd vdd 0 1\n", "write: new", "/h", "/n")
    assert deck.splitlines()[0] == "write: new"


# ============================================================================
# Block runs
# ============================================================================

def test_block_figures():
    text = "t_sae = 1.6e-09\nfigure t_sense_ns = 0.3097\nfigure t_output_ns = 0.246\n"
    assert blocks.figures(text) == {"t_sense_ns": 0.3097, "t_output_ns": 0.246}
    with pytest.raises(blocks.BlockError):
        blocks.figures("figure t_sense_ns = nan-ish\n")


def test_mismatch_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param MC_MM_SWITCH=0\n.option seed=1 \n.temp 27\n")
    path = blocks.mismatch_header(str(header), 7, str(tmp_path / "seed_7"))
    text = open(path).read()
    assert ".param MC_MM_SWITCH=1" in text and ".option seed=7" in text


def test_mismatch_header_needs_switch(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".option seed=1\n")
    with pytest.raises(blocks.BlockError, match="MC_MM_SWITCH"):
        blocks.mismatch_header(str(header), 3, str(tmp_path / "seed_3"))


def approach(swing_mv, tau_ns, times_ns, start_mv=1500.0):
    """Levels of a data line falling towards start - swing with time constant tau."""
    return [start_mv - swing_mv * (1 - math.exp(-time / tau_ns)) for time in times_ns]


@pytest.mark.parametrize("offset_ns", [0.0, 0.03])
def test_mux_lag_known_answer(offset_ns):
    times = [offset_ns + 0.1, offset_ns + 0.2, offset_ns + 0.3]
    swing, tau = blocks.mux_lag(1500.0, approach(450.0, 0.18, times), 0.1)
    assert swing == pytest.approx(450.0, rel=1e-6)
    assert tau == pytest.approx(0.18, rel=1e-6)


def test_mux_lag_spacing_scales_time_constant():
    levels = approach(800.0, 0.13, [0.1, 0.2, 0.3])
    assert blocks.mux_lag(1500.0, levels, 0.2)[1] == pytest.approx(0.26, rel=1e-6)


@pytest.mark.parametrize("levels", [
    [1400.0, 1300.0, 1200.0],          # linear, no final level
    [1400.0, 1350.0, 1360.0],          # rises again
    [1300.0, 1350.0, 1400.0],          # order swapped
    [1600.0, 1550.0, 1520.0],          # above the start
])
def test_mux_lag_garbled_fails(levels):
    with pytest.raises(blocks.BlockError):
        blocks.mux_lag(1500.0, levels, 0.1)


def test_coupling_known_answer_and_garbled():
    assert blocks.coupling_pct(400.0, 48.0) == pytest.approx(12.0)
    assert blocks.coupling_pct(400.0, 0.0) == 0.0
    for fall, held in [(48.0, 400.0), (0.0, 0.0), (400.0, -5.0)]:
        with pytest.raises(blocks.BlockError):
            blocks.coupling_pct(fall, held)

