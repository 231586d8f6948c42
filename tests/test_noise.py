import functools
import dataclasses
import math
from pathlib import Path

import pytest

import literal_slices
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
    # e_1 is joined to X at some address with f = 0, so its lines are read; those of e_2 never are
    assert "e_1" in sharing.joined_at_zeros(GATE.matrix, GATE.names)
    text = synthetic_netlist(GATE).replace("xlattice_e_1 VGND 1e-15", "xlattice_e_1 VGND one")
    assert text != synthetic_netlist(GATE)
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


# slices with literal pins, constant bits and the command line

# the stand-in above with a slice's ports: X and Y inside, the latch's G and Q left to the bench
SLICE_STAND_IN = """
.subckt {name} A A_N B B_N C C_N D D_N CLK G Q VPWR VGND
Cx x VGND {capacitance}
Bprecharge VPWR x I = V(VPWR, x) * (1 - V(CLK) / V(VPWR)) / 1k
By y VGND V = V(VPWR) / 2 * (1 - tanh((V(x) - {threshold}) / 0.005))
Rq Q VGND 1meg
.ends
.subckt xl_inv_1 A Y VPWR VGND
By Y VGND V = 1.4 - V(A)
.ends
.param vdd = 1.8
"""


@pytest.mark.parametrize("gate", [literal_slices.X1, literal_slices.X2], ids=["x1", "x2"])
def test_the_deck_of_a_literal_pin_slice(gate):
    deck = noise.noise_deck(gate, noise.least_load(gate, synthetic_netlist(gate)))
    assert f"\nXgate a a_n b b_n c c_n d d_n clk g q vpwr 0 {gate.name}\n" in deck
    # 0110 has f = 0
    assert ("\nVa a 0 {0}\nVa_n a_n 0 {vdd}\nVb b 0 {vdd}\nVb_n b_n 0 {0}\nVc c 0 {vdd}\nVc_n c_n 0 {0}\n"
            "Vd d 0 {0}\nVd_n d_n 0 {vdd}\nVg g 0 0\n* Y drives the latch inside the slice, its only load\n") in deck
    assert "Cy " not in deck and "vecmax(v(xgate.y) * (time ge 2e-9))" in deck


@pytest.mark.parametrize("capacitance, threshold", [(10e-15, 1.1), (30e-15, 0.47)])
def test_bisection_on_a_slice_reads_its_internal_y(tmp_path, capacitance, threshold):
    gate = literal_slices.X1
    deck = noise.noise_deck(gate, noise.least_load(gate, synthetic_netlist(gate))).replace(
        "\n.end\n", "\n" + SLICE_STAND_IN.format(name=gate.name, capacitance=capacitance, threshold=threshold)
        + ".end\n")
    figures = run.figures(characterizer.run_ngspice(tmp_path, deck), ("noise_fc", "address"))
    charge = capacitance * (VDD - threshold) * 1e15
    assert charge - RESOLUTION - 1e-3 <= figures["noise_fc"] <= charge + 1e-3, figures
    assert figures["address"] == 6


def test_a_bit_that_is_always_1_has_no_noise_deck(tmp_path):
    gate = literal_slices.ALWAYS
    with pytest.raises(noise.NoiseError, match="xl_rom16x8_b6 has no noise row: no address has f = 0"):
        noise.least_load(gate, synthetic_netlist(gate))
    with pytest.raises(noise.NoiseError, match="no noise row"):
        noise.read_load(gate, tmp_path / "xl_rom16x8_b6.spice")


def test_a_bit_that_is_always_0_is_judged_at_address_0_with_no_lattice_node_on_x():
    gate = literal_slices.NEVER
    load = noise.least_load(gate, synthetic_netlist(gate))
    assert (load.bits, load.nodes, load.lattice) == ("0000", (), 0)
    assert "* address 0000 (a b c d) has f = 0 and joins no lattice node to X,\n" in noise.noise_deck(gate, load)


def test_the_command_writes_every_gate_from_its_own_netlist(tmp_path, monkeypatch):
    table = literal_slices.table(literal_slices.X1, literal_slices.NEVER, literal_slices.ALWAYS)
    monkeypatch.setattr(gates, "library", lambda: table)
    folder = tmp_path / "extracted"
    folder.mkdir()
    for name in ("xl_gate_paper", "xl_slice_paper"):
        (folder / f"{name}.spice").write_text(extracted(name).read_text())
    for gate in (literal_slices.X1, literal_slices.NEVER):
        (folder / f"{gate.name}.spice").write_text(synthetic_netlist(gate))
    noise.main(["--out", str(tmp_path), "--extracted", str(folder)])
    written = sorted(path.name for path in (tmp_path / "benches").iterdir())
    assert written == ["gate_paper_noise.sp", "rom16x8_b0_noise.sp", "rom16x8_b7_noise.sp"]
    assert (tmp_path / "benches/gate_paper_noise.sp").read_bytes() == COMMITTED.read_bytes()


def test_the_command_fails_on_a_constant_bit_named(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(gates, "library", functools.partial(dict, gates.library(), **{literal_slices.ALWAYS.name: literal_slices.ALWAYS}))
    (tmp_path / "xl_rom16x8_b6.spice").write_text(synthetic_netlist(literal_slices.ALWAYS))
    with pytest.raises(SystemExit) as exit:
        noise.main(["--out", str(tmp_path), "--extracted", str(tmp_path), "xl_rom16x8_b6"])
    assert exit.value.code != 0 and "no noise row: no address has f = 0" in capsys.readouterr().err
    assert not (tmp_path / "benches").exists()
