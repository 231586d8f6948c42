import re
import subprocess
from pathlib import Path

import pytest

from exlatt.lattice import evaluate, function, library, netlist
from tests.hand import MODELS, corner_value, device_resistance, model_bin

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches/lattice_paper.sp"
PAPER = function.read(ROOT / "tests/cases/paper_function.txt")
FIGURES = ("wrong_addresses", "r_on_max_kohm", "r_off_min_gohm")

# the lattice as a behavioural resistance between the plates, chosen by the address that its literals carry
STAND_IN = """
.subckt xl_lattice_paper X F A B C A_N B_N C_N D_N VPWR VGND
Bpath X F I = V(X,F) / pwl(8*(V(A) > 0.9) + 4*(V(B) > 0.9) + 2*(V(C) > 0.9) + (V(D_N) < 0.9), {points})
.ends
.param vdd = 1.8
"""


def figures(text):
    found = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", text, re.M))
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise ValueError(f"the bench printed no {', '.join(missing)}")
    return {name: float(found[name]) for name in FIGURES}


def run(tmp_path, resistances, stand_in=True):
    points = ", ".join(f"{address}, {value:g}" for address, value in enumerate(resistances))
    deck = DECK.read_text().replace("\n.end\n", "\n" + (STAND_IN.format(points=points) if stand_in else "")
                                    + ".end\n")
    path = tmp_path / "deck.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path)
    return figures(result.stdout)


def paper_resistances(on, off):
    return [on[address] if value else off[address] for address, value in enumerate(PAPER.table)]


def test_expected_column_is_the_paper_function():
    line = re.search(r"^compose expect values ([01 ]+)$", DECK.read_text(), re.M)
    assert tuple(int(value) for value in line[1].split()) == PAPER.table


def test_lattice_nodes_follow_the_schematic_ports():
    nodes = re.search(r"^Xlattice (.*) xl_lattice_paper$", DECK.read_text(), re.M)[1].split()
    named = [{"0": "VGND", "vpwr": "VPWR"}.get(node, node[:-1].upper() + "_N" if len(node) == 2 else node.upper())
             for node in nodes]
    assert named == netlist.ports(library.PAPER)


def test_correct_lattice_has_no_wrong_address(tmp_path):
    result = run(tmp_path, paper_resistances([10e3] * 16, [1e10] * 16))
    assert result == {"wrong_addresses": 0, "r_on_max_kohm": pytest.approx(10), "r_off_min_gohm": pytest.approx(10)}


@pytest.mark.parametrize("rising", [True, False])
def test_worst_on_and_off_in_both_orders(tmp_path, rising):
    values = [float(address + 1) for address in range(16)]
    if not rising:
        values.reverse()
    result = run(tmp_path, paper_resistances([1e3 * value for value in values], [1e9 * value for value in values]))
    ones = [values[address] for address in PAPER.ones()]
    zeros = [values[address] for address in range(16) if address not in PAPER.ones()]
    assert result["r_on_max_kohm"] == pytest.approx(max(ones))
    assert result["r_off_min_gohm"] == pytest.approx(min(zeros))
    assert result["wrong_addresses"] == 0


def test_just_past_the_threshold_counts_as_off(tmp_path):
    on = [10e3] * 16
    first = PAPER.ones()[0]
    on[first] = 1.01e6
    assert run(tmp_path, paper_resistances(on, [1e10] * 16))["wrong_addresses"] == 1
    on[first] = 0.99e6
    result = run(tmp_path, paper_resistances(on, [1e10] * 16))
    assert result["wrong_addresses"] == 0 and result["r_on_max_kohm"] == pytest.approx(990)


def test_another_function_is_counted(tmp_path):
    swapped = [list(row) for row in library.PAPER]
    swapped[0][0], swapped[0][1] = swapped[0][1], swapped[0][0]
    other = evaluate.truth_table(swapped, PAPER.names)
    resistances = [10e3 if value else 1e10 for value in other]
    differing = sum(mine != theirs for mine, theirs in zip(other, PAPER.table))
    assert differing > 0
    assert run(tmp_path, resistances)["wrong_addresses"] == differing


def test_missing_lattice_fails(tmp_path):
    with pytest.raises(ValueError, match="printed no"):
        run(tmp_path, [1e3] * 16, stand_in=False)


def test_garbled_output_fails():
    with pytest.raises(ValueError):
        figures("wrong_addresses = 0\nr_on_max_kohm = x\n")


def test_highest_on_resistance_against_hand_calculation():
    length, address = evaluate.weakest_path(library.PAPER, PAPER)
    assert length == 3

    # no switch of that path has a parallel way round it, so the path is a plain series chain
    assignment = PAPER.assignment(address)
    for row, column in evaluate.shortest_path(library.PAPER, assignment):
        cut = [list(line) for line in library.PAPER]
        cut[row][column] = "0"
        assert not evaluate.conducts(cut, assignment)
    measured = corner_value("lattice_r_on", "tt")

    # series switches, each as the switch testbench measured it
    by_switch = length * corner_value("switch4_r_ns", "tt")
    assert 0.9 <= measured / by_switch <= 1.1, f"bench {measured:.2f} kohm against {by_switch:.2f} kohm"

    # series switches from the model bin, two devices each; the hand figure reads low, as for the switch
    bin_values = model_bin(MODELS, "sky130_fd_pr__nfet_01v8", 0.42e-6, 0.15e-6)
    by_model = length * 2 * device_resistance(bin_values, 0.42, 0.15, 1.8) / 1000
    assert 1.0 <= measured / by_model <= 1.8, f"bench {measured:.2f} kohm against hand {by_model:.2f} kohm"
