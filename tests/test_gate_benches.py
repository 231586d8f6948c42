import functools
import dataclasses
import math
import re
import subprocess
from pathlib import Path

import pytest

import literal_slices
from exlatt.slice import gates
from exlatt.benches import gate as gate_benches, run
from exlatt.characterize.corners import Corner

ROOT = Path(__file__).resolve().parents[1]
GATE = gates.GATES["xl_gate_paper"]
TT = Corner("tt_025C_1v80", "tt", 1.8, 25)
ONES = [0, 2, 3, 4, 8, 12, 14, 15]

# Y charged from CLK through a resistance chosen by the address, into the bench's own 10 fF
STAND_IN = """
.subckt xl_gate_paper A B C D CLK Y VPWR VGND
Bpath CLK Y I = V(CLK,Y) / pwl(8*(V(A) > 0.9) + 4*(V(B) > 0.9) + 2*(V(C) > 0.9) + (V(D) > 0.9), {points})
.ends
.param vdd = 1.8
"""


def evaluate(tmp_path, resistances):
    points = ", ".join(f"{address}, {value:g}" for address, value in enumerate(resistances))
    deck = gate_benches.evaluation_deck(GATE).replace("\n.end\n", "\n" + STAND_IN.format(points=points) + ".end\n")
    path = tmp_path / "deck.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path)
    found = dict(re.findall(r"^(slowest_address|clk_to_y_ns) = (\S+)\s*$", result.stdout, re.M))
    if len(found) != 2:
        raise ValueError(f"the bench printed {found}")
    return int(found["slowest_address"]), float(found["clk_to_y_ns"])


def test_the_stand_in_addresses_follow_the_function():
    assert re.search(r"^compose ones values (.*)$", gate_benches.evaluation_deck(GATE), re.M)[1].split() == [
        str(address) for address in ONES]


@pytest.mark.parametrize("rising", [True, False])
def test_slowest_address_in_both_orders(tmp_path, rising):
    resistances = [20e3 + 2e3 * (address if rising else 15 - address) for address in range(16)]
    address, delay = evaluate(tmp_path, resistances)
    assert address == (ONES[-1] if rising else ONES[0])
    fastest = evaluate(tmp_path, [20e3] * 16)[1]
    assert delay > fastest


def test_delay_against_an_rc_by_hand(tmp_path):
    # 100 kohm into 10 fF is a 1 ns time constant, far slower than the edge, which acts as a step at its
    # middle, so Y reaches half way ln 2 time constants after CLK does
    address, delay = evaluate(tmp_path, [100e3] * 16)
    hand = 100e3 * 10e-15 * math.log(2) * 1e9
    assert 0.95 <= delay / hand <= 1.05, f"bench {delay:.3f} ns against hand {hand:.3f} ns"


def test_a_y_that_never_rises_fails_the_row(tmp_path):
    resistances = [20e3] * 16
    resistances[3] = 1e15
    address, delay = evaluate(tmp_path, resistances)
    assert address == 3 and delay > 1e6


# literal pins, slices and constant bits

def test_a_literal_pin_slice_drives_each_complement_and_holds_its_internal_y():
    deck = gate_benches.contention_deck(literal_slices.X1)
    assert "Xgate a a_n b b_n c c_n d d_n clk g q vpwr 0 xl_rom16x8_b0\n" in deck
    # the weakest vector is 0000, so every true pin is low and every complement high
    assert ("Va a 0 {0}\nVa_n a_n 0 {vdd}\nVb b 0 {0}\nVb_n b_n 0 {vdd}\nVc c 0 {0}\nVc_n c_n 0 {vdd}\n"
            "Vd d 0 {0}\nVd_n d_n 0 {vdd}\nVg g 0 0\nVclk clk 0 {vdd}\nVy xgate.y 0 0\n") in deck


def test_the_head_is_the_netlists_and_not_the_decks():
    x1, x2 = (gate_benches.contention_deck(gate) for gate in (literal_slices.X1, literal_slices.X2))
    assert x2 == x1.replace("xl_rom16x8_b0", "xl_rom16x8_b1")
    assert "head" not in x1


def test_an_evaluation_deck_with_literal_pins_drives_the_complements():
    gate = dataclasses.replace(literal_slices.X1, name="xl_gate_pins", latch=False)
    deck = gate_benches.evaluation_deck(gate)
    assert "Xgate a a_n b b_n c c_n d d_n clk y vpwr 0 xl_gate_pins\n" in deck
    assert "Va a 0 {bit_a * vdd}\nVa_n a_n 0 {(1 - bit_a) * vdd}\n" in deck
    assert "Cy y 0 10f\n" in deck and "Vg " not in deck


def test_a_slice_has_no_evaluation_deck():
    with pytest.raises(gate_benches.BenchError, match="xl_rom16x8_b0 has no evaluation row: Y is internal"):
        gate_benches.evaluation_deck(literal_slices.X1)


def test_the_rows_of_the_paper_gate_and_of_a_slice():
    assert gate_benches.rows_of(GATE) == (gate_benches.ROWS, {})
    kept, left_out = gate_benches.rows_of(literal_slices.X2)
    assert kept == ("contention", "sharing", "recovery", "noise") and list(left_out) == ["evaluation"]


def test_a_bit_that_is_always_0_has_no_contention_and_no_sharing_rows():
    kept, left_out = gate_benches.rows_of(literal_slices.NEVER)
    assert kept == ("noise",)
    assert left_out["contention"] == "the lattice conducts at no address, so no path ever works against the keeper"
    assert left_out["sharing"] == left_out["recovery"]
    assert left_out["sharing"].startswith("the lattice conducts at no address")
    with pytest.raises(gate_benches.BenchError, match="has no contention row: the lattice conducts at no address"):
        gate_benches.contention_deck(literal_slices.NEVER)


def test_a_bit_that_is_always_1_has_no_sharing_and_no_noise_rows():
    kept, left_out = gate_benches.rows_of(literal_slices.ALWAYS)
    assert kept == ("contention",)
    assert left_out["noise"] == "no address has f = 0, so X never has to hold its precharge in evaluation"
    assert left_out["sharing"].startswith("no address has f = 0")
    deck = gate_benches.contention_deck(literal_slices.ALWAYS)
    assert "* the weakest vector 0000 (a b c d) conducts through 1 switches: (0, 0)\n" in deck


def test_a_lattice_that_shares_nothing_has_no_sharing_rows():
    # f = a on one switch: no node of the lattice is ever isolated from both plates
    gate = dataclasses.replace(GATE, name="xl_gate_a", matrix=(("a",),), names=("a",), function="a")
    kept, left_out = gate_benches.rows_of(gate)
    assert kept == ("contention", "evaluation", "noise")
    assert left_out == {row: "no access leaves a discharged node that an address with f = 0 joins to X"
                        for row in ("sharing", "recovery")}


# command line

def test_the_committed_decks_are_the_written_ones(tmp_path):
    gate_benches.main(["--out", str(tmp_path)])
    for name in ("gate_paper_contention.sp", "gate_paper_evaluation.sp"):
        assert (tmp_path / "benches" / name).read_bytes() == (ROOT / "benches" / name).read_bytes(), name


def test_every_gate_gets_the_decks_that_it_has(tmp_path, monkeypatch):
    table = literal_slices.table(literal_slices.X1, literal_slices.NEVER, literal_slices.ALWAYS)
    monkeypatch.setattr(gates, "library", lambda: table)
    gate_benches.main(["--out", str(tmp_path)])
    written = sorted(path.name for path in (tmp_path / "benches").iterdir())
    assert written == ["gate_paper_contention.sp", "gate_paper_evaluation.sp", "rom16x8_b0_contention.sp",
                       "rom16x8_b6_contention.sp"]


def test_a_gate_named_without_any_of_its_decks_fails_with_the_reasons(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(gates, "library", functools.partial(dict, gates.library(), **{literal_slices.NEVER.name: literal_slices.NEVER}))
    with pytest.raises(SystemExit) as exit:
        gate_benches.main(["--out", str(tmp_path), literal_slices.NEVER.name])
    error = capsys.readouterr().err
    assert exit.value.code != 0
    assert "xl_rom16x8_b7 has no contention bench: the lattice conducts at no address" in error
    assert "xl_rom16x8_b7 has no evaluation bench: Y is internal to the slice" in error
    assert not (tmp_path / "benches").exists()


# contention on schematics, which serve for a DC level although they carry no junction areas

def contention_x(tmp_path, gate, netlist_text):
    folder = tmp_path / gate.name
    folder.mkdir()
    path = folder / f"{gate.name}.spice"
    path.write_text(netlist_text)
    return run.run(gate_benches.contention_deck(gate), TT, [path], folder, ("x_v", "margin_v"))


def test_a_literal_pin_slice_holds_x_where_the_paper_gate_does(tmp_path):
    paper_text = "".join((ROOT / "cells" / f"{name}.spice").read_text() for name in (
        "xl_head_x1", "xl_inv_1", "xl_foot_x1", "xl_lattice_paper", "xl_gate_paper"))
    paper = contention_x(tmp_path, GATE, paper_text)
    x1 = contention_x(tmp_path, literal_slices.X1, literal_slices.schematic(literal_slices.X1))
    x2 = contention_x(tmp_path, literal_slices.X2, literal_slices.schematic(literal_slices.X2))
    assert abs(x1["x_v"] - paper["x_v"]) < 1e-3, (x1, paper)
    # a complement pin left at the true level would turn off the weakest path, and a Y left free would turn the
    # keeper off; either moves X by far more than a millivolt
    assert 0.05 < paper["x_v"] < 0.4
    # xl_head_x2's shorter keeper holds X higher against the same path
    assert x2["x_v"] > x1["x_v"] + 0.01, (x2, x1)
