# ----------------------------------------------------------------------------
# test_wire_energy.py  Net-by-net wire energy of the drawn slice
# ----------------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import wire_energy  # noqa: E402
from wire_energy import WireEnergyError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
VDD = 1.8


def case(name):
    return os.path.join(CASES, name)


def text(name):
    with open(case(name)) as handle:
        return handle.read()


def evaluate(netlist="wire_energy_slice.spice", waves="wire_energy_waves.dat"):
    return wire_energy.evaluate(text(netlist), case(waves), text("wire_energy_macro.spice"),
                                text("wire_energy_deck.sp"))


def run_cli(*arguments):
    return subprocess.run([sys.executable, os.path.join(ROOT, "tools", "wire_energy.py"), "weigh",
                           "--macro", case("wire_energy_macro.spice"),
                           "--deck", case("wire_energy_deck.sp")] + list(arguments),
                          capture_output=True, text=True)


# ============================================================================
# Known answer
# ============================================================================

def test_known_answer():
    # 10 fF to ground on a net that rises 1.8 V, and 2 fF from it to SAE,
    # which rises 0.9 V, both taken at the larger swing
    result = evaluate()
    sense = result["nets"]["xsense_sl"]
    assert sense["swing"] == pytest.approx(1.8, abs=1e-12)
    assert sense["farads"] == pytest.approx(12e-15, rel=1e-12)
    assert sense["joules"] == pytest.approx(12e-15 * VDD * 1.8, rel=1e-9)
    assert set(result["nets"]) == {"xsense_sl"}
    assert wire_energy.total_pj(result) == pytest.approx(0.03888, rel=1e-9)
    assert result["vdd"] == pytest.approx(VDD)
    assert result["window"] == pytest.approx((10e-9, 20e-9))


def test_window_is_the_repeat_read_not_a_stream_read():
    deck = ("meas tran e0 integ i(vdd) from=1.000n to=2.000n\n"
            "meas tran charge integ i(vdd) from=10.000n to=20.000n\n"
            "meas tran e1 integ i(vdd) from=30.000n to=40.000n\n")
    assert wire_energy.read_window(deck) == pytest.approx((10e-9, 20e-9))
    with open(os.path.join(ROOT, "bench", "access.sp")) as handle:
        assert wire_energy.read_window(handle.read()) == pytest.approx((53e-9, 63e-9))


def test_table_gives_one_and_four_slices():
    completed = run_cli("--netlist", case("wire_energy_slice.spice"),
                        "--waves", case("wire_energy_waves.dat"))
    assert completed.returncode == 0, completed.stderr
    lines = completed.stdout.splitlines()
    assert any(line.startswith("| One slice") and line.rstrip(" |").endswith("0.0389") for line in lines)
    assert any(line.startswith("| 4 slices") and line.rstrip(" |").endswith("0.1555") for line in lines)


def test_names_follow_the_hierarchy():
    ports = ["BL0", "SAE", "D", "OUT", "VDD", "VSS"]
    nets = ports + ["xsense_sl"]
    nodes = wire_energy.node_map(nets, ports, text("wire_energy_macro.spice"),
                                 text("wire_energy_deck.sp"))
    assert nodes == {"BL0": "xmacro.bl0", "SAE": "xmacro.sae", "D": "xmacro.d0_l",
                     "OUT": "q0", "VDD": "vdd", "VSS": "0",
                     "xsense_sl": "xmacro.xcolumn0.xsense_sl"}


def test_every_rise_counts():
    times = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    values = [0.0, 1.0, 0.2, 1.5, 1.5, 0.0]
    assert wire_energy.upward_swing(times, values, 0.0, 5.0) == pytest.approx(2.3)
    assert wire_energy.upward_swing(times, values, 0.5, 2.5) == pytest.approx(0.5 + 0.65)


# ============================================================================
# Sign and order
# ============================================================================

def test_falling_net_takes_nothing():
    times = [0.0, 1.0, 2.0]
    falling = [VDD, VDD, 0.0]
    assert wire_energy.upward_swing(times, falling, 0.0, 2.0) == 0.0
    nets = wire_energy.weigh([("c0", "n", "VSS", 10e-15)], {"n": 0.0, "VSS": 0.0}, VDD,
                             rails={"VSS"})
    assert nets["n"]["joules"] == 0.0
    assert nets["n"]["farads"] == pytest.approx(10e-15)


@pytest.mark.parametrize("first, second", [("a", "b"), ("b", "a")])
@pytest.mark.parametrize("swings, owner", [({"a": 1.5, "b": 0.3}, "a"), ({"a": 0.3, "b": 1.5}, "b")])
def test_coupling_charged_by_the_larger_swing(first, second, swings, owner):
    nets = wire_energy.weigh([("c0", first, second, 4e-15)], swings, VDD)
    assert set(nets) == {owner}
    assert nets[owner]["joules"] == pytest.approx(4e-15 * VDD * 1.5, rel=1e-12)


def test_tie_with_a_rail_goes_to_the_net():
    nets = wire_energy.weigh([("c0", "VDD", "n", 1e-15)], {"VDD": 0.0, "n": 0.0}, VDD,
                             rails={"VDD"})
    assert set(nets) == {"n"}


# ============================================================================
# Missing or garbled inputs
# ============================================================================

def test_no_netlist_fails():
    completed = run_cli("--netlist", case("no_such_netlist.spice"),
                        "--waves", case("wire_energy_waves.dat"))
    assert completed.returncode != 0
    assert "cannot read the netlist" in completed.stderr


def test_no_waveform_file_fails():
    with pytest.raises(WireEnergyError, match="cannot read the waveform file"):
        evaluate(waves="no_such_waves.dat")


def test_net_without_waveform_fails():
    with pytest.raises(WireEnergyError, match=r"no waveform for net SAE \(xmacro.sae\)"):
        evaluate(waves="wire_energy_no_sae.dat")
    with pytest.raises(WireEnergyError, match="no waveform for net m"):
        wire_energy.weigh([("c0", "n", "m", 1e-15)], {"n": 1.0}, VDD)


def test_garbled_capacitance_fails():
    with pytest.raises(WireEnergyError, match="not a number"):
        evaluate(netlist="wire_energy_garbled.spice")


def test_garbled_waveform_fails():
    with pytest.raises(WireEnergyError, match="not a number"):
        evaluate(waves="wire_energy_garbled.dat")


def test_empty_waveform_fails():
    with pytest.raises(WireEnergyError, match="no waveform data"):
        evaluate(waves="empty.dat")


def test_schematic_slice_fails():
    with pytest.raises(WireEnergyError, match="holds no capacitors"):
        wire_energy.capacitors(".subckt sram_column A VDD VSS\nX0 A VDD VSS inv\n.ends\n")


def test_window_outside_waveforms_fails():
    with pytest.raises(WireEnergyError, match="not the window"):
        wire_energy.upward_swing([0.0, 1e-9], [0.0, 1.0], 0.5e-9, 2e-9)
