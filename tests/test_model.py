# ----------------------------------------------------------------------------
# test_model.py  Model parameters, equations and its bench's arithmetic
# ----------------------------------------------------------------------------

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
    assert values["c_bitline_ff"] == 50.0
    assert set(values) == set(params.PARAMETERS)


def test_parameter_missing_fails():
    with pytest.raises(params.ParameterError, match="sigma_offset_mv"):
        params.read(case("model_params_missing.txt"))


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
    assert found["bl_diff_mv"] == pytest.approx(240.0, abs=0.01)
    assert found["read_errors"] == 0


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not installed")
def test_model_reads_unknown_under_six_sigma(tmp_path):
    values = params.read(case("model_params_known.txt"))
    values["sigma_offset_mv"] = 41.0          # 6 sigma = 246 mV, above the 240 mV
    run = run_model(tmp_path, values)
    assert model_bench.figures(run.stdout, ["read_errors"])["read_errors"] == 3


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not installed")
def test_model_write_short_of_trip(tmp_path):
    values = params.read(case("model_params_known.txt"))
    values["v_write_bitline_mv"] = 650.0      # above the 600 mV trip
    run = run_model(tmp_path, values)
    assert model_bench.figures(run.stdout, ["read_errors"])["read_errors"] == 3


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not installed")
def test_model_stops_without_parameter(tmp_path):
    values = params.read(case("model_params_known.txt"))
    binary = str(tmp_path / "tb_access.vvp")
    sources = [os.path.join(ROOT, source) for source in model_bench.MODEL_SOURCES]
    subprocess.run(["iverilog", "-g2012", "-o", binary] + sources, check=True)
    arguments = [a for a in params.plusargs(values) if not a.startswith("+t_sense_ns=")]
    run = subprocess.run(["vvp", "-n", binary] + arguments, capture_output=True, text=True)
    assert run.returncode != 0
    assert "t_sense_ns" in run.stdout + run.stderr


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


def test_probes_flattened_for_extracted_slice(tmp_path):
    body = "let d = v(xcol.xsense.sl) - v(xcol.xsense.slb)\n"
    flat = tmp_path / "flat.spice"
    flat.write_text("X5 xsense_tail xsense_sl xsense_slb VSS nfet\n")
    drawn = tmp_path / "drawn.spice"
    drawn.write_text("xsense DL DLB PCHB SAE WREN OUT OUTB VDD VSS sram_sense_amp\n")
    assert "v(xcol.xsense_sl) - v(xcol.xsense_slb)" in blocks.flatten_probes(body, str(flat))
    assert blocks.flatten_probes(body, str(drawn)) == body
