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
    assert values["t_isolation_ns"] == 0.3
    assert values["c_dataline_ff"] == 20.0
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
    assert "+i_cell_ua=100000" in arguments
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
    assert found["bl_diff_mv"] == pytest.approx(216.0, abs=1.0)
    assert found["read_errors"] == 0


def model_differential(tmp_path, **changes):
    values = params.read(case("model_params_known.txt"))
    values.update(changes)
    run = run_model(tmp_path, values)
    return model_bench.figures(run.stdout, ["bl_diff_mv"])["bl_diff_mv"]


# The mux tracks a slow bitline: 40 uA into 50 fF is 0.8 V/ns, the current
# builds over 0.1 ns and the strong mux lags by 5 ps, so by SAE at 0.35 ns
# the data line is 0.8 * (0.35 - 0.05 - 0.005) = 236 mV down.
TRACKING = dict(t_isolation_ns=2.0, t_replica_ns=0.35, i_cell_ua=40.0, c_bitline_ff=50.0,
                c_dataline_ff=0.001, v_mux_swing_mv=1.0e5, t_mux_half_ns=0.01,
                t_wordline_rise_ns=0.1)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not installed")
def test_model_differential_tracks_a_slow_bitline(tmp_path):
    assert model_differential(tmp_path, **TRACKING) == pytest.approx(0.9 * 236.0, abs=1.0)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not installed")
def test_model_differential_saturated_until_sae(tmp_path):
    # SELB rises after SAE, so the data line falls 400 * 0.45 / 0.65 mV
    assert model_differential(tmp_path, t_isolation_ns=2.0) == pytest.approx(
        0.9 * 276.92, abs=1.0)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not installed")
def test_model_differential_stops_at_isolation(tmp_path):
    # the steep SELB closes the mux at 0.2 ns: 400 * 0.2 / 0.4 = 200 mV
    assert model_differential(tmp_path, t_isolation_ns=0.2) == pytest.approx(180.0, abs=1.0)
    assert model_differential(tmp_path, t_replica_ns=2.0) == pytest.approx(216.0, abs=1.0)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not installed")
def test_model_differential_order(tmp_path):
    known = 216.0
    assert model_differential(tmp_path, t_mux_half_ns=0.4) < known - 10
    assert model_differential(tmp_path, v_mux_swing_mv=300.0) < known - 10
    assert model_differential(tmp_path, selb_slope_v_per_ns=1.0) > known + 10
    assert model_differential(tmp_path, dl_coupling_pct=20.0) == pytest.approx(
        known * 0.8 / 0.9, abs=1.0)
    tracking = model_differential(tmp_path, **TRACKING)
    assert model_differential(tmp_path, **dict(TRACKING, i_cell_ua=20.0)) < tracking - 10
    assert model_differential(tmp_path, **dict(TRACKING, c_dataline_ff=50.0)) < tracking - 10
    assert model_differential(tmp_path, **dict(TRACKING, t_wordline_rise_ns=0.3)) < tracking - 10


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not installed")
@pytest.mark.parametrize("sigma,errors", [(36.1, 3), (35.0, 0)])
def test_model_reads_unknown_under_six_sigma(tmp_path, sigma, errors):
    # 6 sigma is 216.6 mV or 210 mV against the differential of 216 mV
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
@pytest.mark.parametrize("name", ["t_sense_ns", "t_isolation_ns", "t_mux_half_ns", "v_mux_swing_mv",
                                  "dl_coupling_pct", "c_dataline_ff", "selb_slope_v_per_ns",
                                  "t_wordline_rise_ns"])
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
@pytest.mark.parametrize("name,value", [("t_mux_half_ns", 0.0), ("t_isolation_ns", -0.1),
                                        ("c_dataline_ff", 0.0), ("t_wordline_rise_ns", -0.05)])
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
            ".include ../cells/sram_row_decoder.spice\n.include ../cells/sram_array.spice\n"
            ".include ../cells/sram_column.spice\n.include ic/array_ic.inc\nvdd vdd 0 {vdd}\n")
    deck = blocks.rewrite_bench(text, None, "/run/header.spice", "/run/cells.spice")
    lines = deck.splitlines()
    assert lines[:3] == ["access: title", ".include /run/header.spice", ".include /run/cells.spice"]
    assert ".include /kit/lib/cells.spice" in lines
    assert f".include {ROOT}/cells/sram_row_decoder.spice" in lines
    assert f".include {ROOT}/bench/ic/array_ic.inc" in lines
    assert not any("sram_column" in line or "sram_array" in line for line in lines)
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


STROBES = [0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8]


def hyperbola(swing_mv, half_ns, times_ns):
    return [swing_mv * time / (half_ns + time) for time in times_ns]


def test_square_law_known_answer():
    swing, half = blocks.square_law(STROBES, hyperbola(600.0, 0.24, STROBES))
    assert swing == pytest.approx(600.0, rel=1e-6)
    assert half == pytest.approx(0.24, rel=1e-6)


def test_square_law_either_order():
    falls = hyperbola(1100.0, 0.17, STROBES)
    forward = blocks.square_law(STROBES, falls)
    backward = blocks.square_law(STROBES[::-1], falls[::-1])
    assert forward == pytest.approx(backward)
    assert forward[0] == pytest.approx(1100.0, rel=1e-6)


def test_square_law_slow_half_time_fails():
    # a half time beyond half the last strobe leaves the swing unpinned
    with pytest.raises(blocks.BlockError, match="half time"):
        blocks.square_law(STROBES, hyperbola(2000.0, 0.5, STROBES))


@pytest.mark.parametrize("falls", [
    [100.0 * time for time in STROBES],                          # linear, no final level
    [450.0 * (1 - math.exp(-time / 0.1)) for time in STROBES],   # exponential, as an RC would give
    hyperbola(600.0, 0.24, STROBES)[:-1] + [300.0],              # rises again
    [-fall for fall in hyperbola(600.0, 0.24, STROBES)],         # rises above the start
])
def test_square_law_garbled_fails(falls):
    with pytest.raises(blocks.BlockError):
        blocks.square_law(STROBES, falls)


@pytest.mark.parametrize("times,falls", [
    ([0.1, 0.2], [100.0, 150.0]),                 # too few
    ([0.1, 0.2, 0.3], [100.0, 150.0]),            # lengths differ
    ([0.0, 0.2, 0.3], [100.0, 150.0, 180.0]),     # strobe at the step
])
def test_square_law_missing_input_fails(times, falls):
    with pytest.raises(blocks.BlockError):
        blocks.square_law(times, falls)


def test_selb_edge_known_answer():
    start, slope = blocks.selb_edge(0.467, 0.599, 1.5)
    assert slope == pytest.approx(0.6 / 0.132, rel=1e-6)
    assert start == pytest.approx(0.467 - 0.15 * 0.132 / 0.6, rel=1e-6)


@pytest.mark.parametrize("tenth,half,vdd", [
    (0.599, 0.467, 1.5),      # crossings swapped
    (-0.1, 0.3, 1.5),         # before the word line
    (0.2, 0.3, 0.0),          # no supply
])
def test_selb_edge_garbled_fails(tenth, half, vdd):
    with pytest.raises(blocks.BlockError):
        blocks.selb_edge(tenth, half, vdd)


def test_capacitances_known_answer_and_order():
    assert blocks.capacitances(47.1, 18.3) == pytest.approx((18.3, 28.8))
    for open_ff, closed_ff in [(18.3, 47.1), (20.0, 20.0), (47.1, 0.0)]:
        with pytest.raises(blocks.BlockError):
            blocks.capacitances(open_ff, closed_ff)


def test_coupling_known_answer_and_garbled():
    assert blocks.coupling_pct(400.0, 48.0) == pytest.approx(12.0)
    assert blocks.coupling_pct(400.0, 0.0) == 0.0
    for fall, held in [(48.0, 400.0), (0.0, 0.0), (400.0, -5.0)]:
        with pytest.raises(blocks.BlockError):
            blocks.coupling_pct(fall, held)

