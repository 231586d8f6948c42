import ast
import collections
import re
from pathlib import Path

import pytest

from exlatt.lattice import library, matrix, netlist

ROOT = Path(__file__).resolve().parents[1]
DEVICE = re.compile(r"^XM([NESW])_(\d+)_(\d+) (\S+) (\S+) (\S+) VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15$")


def devices(text):
    found = [DEVICE.match(line) for line in text.splitlines() if line.startswith("XM")]
    assert all(found)
    return [match.groups() for match in found]


def test_four_devices_a_switch_around_its_centre():
    parts = devices(netlist.subcircuit("probe", library.PAPER))
    assert len(parts) == 36
    by_switch = collections.defaultdict(set)
    for side, row, column, _, _, centre in parts:
        assert centre == f"c_{row}_{column}"
        by_switch[(row, column)].add(side)
    assert all(sides == set("NESW") for sides in by_switch.values())


def test_neighbours_share_arms_and_plates_end_the_columns():
    parts = {(side, int(row), int(column)): (terminal, gate) for side, row, column, terminal, gate, _ in
             devices(netlist.subcircuit("probe", library.PAPER))}
    for column in range(3):
        assert parts[("N", 0, column)][0] == "X"
        assert parts[("S", 2, column)][0] == "F"
        assert parts[("S", 0, column)][0] == parts[("N", 1, column)][0] == f"v_0_{column}"
    for row in range(3):
        assert parts[("E", row, 0)][0] == parts[("W", row, 1)][0] == f"h_{row}_0"
        assert parts[("W", row, 0)][0] == f"w_{row}"
        assert parts[("E", row, 2)][0] == f"e_{row}"


def test_gates_follow_the_literals():
    parts = devices(netlist.subcircuit("probe", library.PAPER))
    for side, row, column, _, gate, _ in parts:
        assert gate == matrix.port_name(library.PAPER[int(row)][int(column)])


def test_port_order():
    header = netlist.subcircuit("probe", (("a", "b'"), ("1", "c"))).splitlines()[1]
    assert header == ".subckt probe X F A C B_N VPWR VGND"
    assert netlist.ports((("0",),)) == ["X", "F", "VGND"]


def test_exchanged_literals_change_the_netlist():
    swapped = [list(row) for row in library.PAPER]
    swapped[0][0], swapped[0][1] = swapped[0][1], swapped[0][0]
    assert netlist.subcircuit("probe", swapped) != netlist.subcircuit("probe", library.PAPER)


def test_committed_schematic_is_the_writer_s():
    committed = (ROOT / "cells/xl_lattice_paper.spice").read_text()
    assert committed == netlist.subcircuit("xl_lattice_paper", library.PAPER)


def test_writer_shares_no_code_with_the_layout():
    tree = ast.parse((ROOT / "exlatt/lattice/netlist.py").read_text())
    imported = {node.module for node in ast.walk(tree) if isinstance(node, ast.ImportFrom)}
    imported |= {alias.name for node in ast.walk(tree) if isinstance(node, ast.Import) for alias in node.names}
    assert not any(name.startswith(("exlatt.pcells", "exlatt.cells", "exlatt.draw", "klayout")) for name in imported)


@pytest.mark.parametrize("literal", ["A", "ab", "a''", "2", ""])
def test_bad_literal_has_no_port(literal):
    with pytest.raises(matrix.MatrixError):
        matrix.port_name(literal)


def test_unknown_cell_is_refused(tmp_path):
    with pytest.raises(SystemExit):
        netlist.main(["xl_lattice_none", "--out", str(tmp_path)])
