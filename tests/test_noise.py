import dataclasses
import math
from pathlib import Path

import pytest

from exlatt.slice import gates
from exlatt.benches import noise, run
from exlatt.characterize import cell as characterizer
from exlatt.characterize.corners import Corner
from exlatt.lattice import sharing

ROOT = Path(__file__).resolve().parents[1]
GATE = gates.GATES["xl_gate_paper"]
COMMITTED = ROOT / "benches" / "gate_paper_noise.sp"
EXTRACTED = ROOT / "build" / "extracted"
TT = Corner("tt_025C_1v80", "tt", 1.8, 25)
VDD = 1.8
RESOLUTION = noise.TOP_FC / 2 ** noise.ITERATIONS

# X on a capacitor, precharged through 1 kohm while CLK is low, and Y above VDD/2 exactly while X is below the
# threshold; the inverter's switching point is at 0.7 V
STAND_IN = """
.subckt xl_gate_paper A B C D CLK Y VPWR VGND
Cx x VGND {capacitance}
Bprecharge VPWR x I = V(VPWR, x) * (1 - V(CLK) / V(VPWR)) / 1k
By Y VGND V = V(VPWR) / 2 * (1 - tanh((V(x) - {threshold}) / 0.005))
.ends
.subckt xl_inv_1 A Y VPWR VGND
By Y VGND V = 1.4 - V(A)
.ends
.param vdd = 1.8
"""


def extracted(cell):
    path = EXTRACTED / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make extract before pytest")
    return path


def synthetic_netlist(gate, farads=None):
    """Capacitors to ground on X and on every lattice node, 1 fF unless farads gives the node's value."""
    farads = farads or {}
    nodes = ["x", *(noise.LATTICE_PREFIX + node for node in sharing.lattice_nodes(gate.matrix))]
    return "\n".join(f"Cw{index} {node} VGND {farads.get(node, 1e-15):g}" for index, node in enumerate(nodes)) + "\n"


def bisect(tmp_path, capacitance, threshold):
    load = noise.least_load(GATE, synthetic_netlist(GATE))
    deck = noise.noise_deck(GATE, load).replace(
        "\n.end\n", "\n" + STAND_IN.format(capacitance=capacitance, threshold=threshold) + ".end\n")
    log = characterizer.run_ngspice(tmp_path, deck)
    return run.figures(log, ("noise_fc", "trip_v", "x_v", "address"))


# committed deck

def test_the_committed_deck_is_the_generated_one(tmp_path):
    noise.main(["--netlist", str(extracted("xl_gate_paper")), "--out", str(tmp_path)])
    assert (tmp_path / "benches" / "gate_paper_noise.sp").read_text() == COMMITTED.read_text()


def test_the_paper_gate_is_evaluated_at_0110_with_no_lattice_node_on_x():
    load = noise.read_load(GATE, extracted("xl_gate_paper"))
    assert (load.bits, load.nodes, load.lattice) == ("0110", (), 0)
    deck = noise.noise_deck(GATE, load)
    assert "* address 0110 (a b c d) has f = 0 and joins no lattice node to X,\n" in deck
    assert "Va a 0 {0}\nVb b 0 {vdd}\nVc c 0 {vdd}\nVd d 0 {0}\n" in deck


# address

@pytest.mark.parametrize("heavy, address", [("c_0_0", "00"), ("c_0_1", "10")])
def test_least_loaded_address_in_both_orders(heavy, address):
    # every address of this lattice has f = 0; 00 and 01 join the right switch to X, 10 and 11 the left one
    gate = dataclasses.replace(GATE, name="xl_gate_test", matrix=(("a", "a'"), ("a'", "a")), names=("a", "b"))
    load = noise.least_load(gate, synthetic_netlist(gate, {noise.LATTICE_PREFIX + heavy: 5e-15}))
    assert load.bits == address
    assert math.isclose(load.lattice, 4e-15) and math.isclose(load.x, 1e-15)
    assert f"* address {address} (a b) has f = 0 and joins 4 lattice nodes to X" in noise.noise_deck(gate, load)


# bisection on the stand-in

@pytest.mark.parametrize("capacitance, threshold", [(10e-15, 1.1), (30e-15, 0.47), (10e-15, 1.7)])
def test_bisection_finds_a_threshold_within_its_resolution(tmp_path, capacitance, threshold):
    charge = capacitance * (VDD - threshold) * 1e15
    figures = bisect(tmp_path, capacitance, threshold)
    found = figures["noise_fc"]
    assert charge - RESOLUTION - 1e-3 <= found <= charge + 1e-3, f"{found} fC against {charge} fC"
    assert math.isclose(figures["trip_v"], 0.7, abs_tol=2e-3)
    assert math.isclose(figures["x_v"], VDD, abs_tol=1e-3)
    assert figures["address"] == 6


def test_a_threshold_just_past_the_top_gives_the_top(tmp_path):
    assert bisect(tmp_path, 30e-15, VDD - (noise.TOP_FC + 0.5) / 30)["noise_fc"] == noise.TOP_FC


def test_a_threshold_below_the_resolution_gives_zero(tmp_path):
    assert bisect(tmp_path, 10e-15, VDD - RESOLUTION / 20)["noise_fc"] == 0


def test_y_high_with_no_charge_gives_zero(tmp_path):
    assert bisect(tmp_path, 10e-15, VDD + 0.1)["noise_fc"] == 0


# missing and garbled netlists

def test_a_missing_netlist_fails(tmp_path, capsys):
    missing = tmp_path / "xl_gate_paper.spice"
    with pytest.raises(noise.NoiseError, match="no netlist .*xl_gate_paper.spice"):
        noise.read_load(GATE, missing)
    with pytest.raises(SystemExit) as exit:
        noise.main(["--netlist", str(missing), "--out", str(tmp_path)])
    assert exit.value.code != 0 and "run make extract first" in capsys.readouterr().err
    assert not (tmp_path / "benches").exists()


def test_a_netlist_without_a_lattice_node_fails_naming_it():
    text = "\n".join(line for line in synthetic_netlist(GATE).splitlines() if " xlattice_h_1_0 " not in line)
    with pytest.raises(noise.NoiseError, match="no node xlattice_h_1_0"):
        noise.least_load(GATE, text)


def test_a_netlist_without_x_fails_naming_it():
    text = "\n".join(line for line in synthetic_netlist(GATE).splitlines() if " x " not in line)
    with pytest.raises(noise.NoiseError, match="no node x$"):
        noise.least_load(GATE, text)


def test_a_garbled_line_on_a_lattice_node_fails_naming_it():
    text = synthetic_netlist(GATE) + ("X9 xlattice_c_1_1 B xlattice_v_1_1 VGND sky130_fd_pr__nfet_01v8 "
                                      "ad=0.1512 pd=1.14 w=0.42 l=0.15\n")
    with pytest.raises(noise.NoiseError, match="xlattice_c_1_1.*xlattice_v_1_1"):
        noise.least_load(GATE, text)


def test_a_capacitor_that_does_not_read_fails_naming_it():
    text = synthetic_netlist(GATE).replace("xlattice_e_2 VGND 1e-15", "xlattice_e_2 VGND one")
    with pytest.raises(noise.NoiseError, match=r"the capacitor cw\d+ reads 'one'"):
        noise.least_load(GATE, text)


# hand comparison

def test_noise_charge_against_x_capacitance_by_hand(tmp_path):
    # the keeper refills X during and after the pulse, lifting the bench above the hand charge of zero-bias junctions
    netlists = [extracted("xl_gate_paper"), extracted("xl_inv_1")]
    load = noise.read_load(GATE, netlists[0])
    figures = run.run(COMMITTED.read_text(), TT, netlists, tmp_path, ("noise_fc", "trip_v", "address"))
    hand = load.total * (TT.vdd - figures["trip_v"]) * 1e15
    assert figures["address"] == load.address
    assert 0.8 <= figures["noise_fc"] / hand <= 1.5, f"bench {figures['noise_fc']:.2f} fC against hand {hand:.2f} fC"
