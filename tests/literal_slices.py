"""Slices of the paper's lattice that take both literals as pins, as the ROM's slices do, with the schematic and
netlists that the tests simulate them on until the ROM's own slices are drawn."""

import dataclasses
import re
from pathlib import Path

import pytest

from exlatt.lattice import netlist
from exlatt.slice import gates, views

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build/extracted"

X1 = dataclasses.replace(gates.GATES["xl_slice_paper"], name="xl_rom16x8_b0", literal_pins=True)
X2 = dataclasses.replace(X1, name="xl_rom16x8_b1", head="xl_head_x2")
NEVER = dataclasses.replace(X1, name="xl_rom16x8_b7", matrix=(("0",),), function="0")
ALWAYS = dataclasses.replace(X1, name="xl_rom16x8_b6", matrix=(("1",),), function="1")


def schematic(gate):
    """The slice from the row cells' schematics and the lattice's, with its subcircuits."""
    cells = "".join((ROOT / "cells" / f"{name}.spice").read_text()
                    for name in (gate.head, "xl_inv_1", "xl_foot_x1", "xl_latq_1"))
    lattice = f"{gate.name}_lattice"
    return cells + netlist.subcircuit(lattice, gate.matrix) + "\n".join([
        f".subckt {gate.name} {' '.join(views.gate_ports(gate))}",
        f"Xhead CLK Y X VPWR VGND {gate.head}",
        "Xfoot CLK F VPWR VGND xl_foot_x1",
        "Xout X Y VPWR VGND xl_inv_1",
        f"Xlattice {' '.join(netlist.ports(gate.matrix))} {lattice}",
        "Xlatch Y G Q VPWR VGND xl_latq_1",
        f".ends {gate.name}", ""])


def extracted(gate):
    """xl_slice_paper's extraction with its literal inverters taken out and their outputs made pins; for
    xl_head_x2, the keeper at that head's length and a second precharge finger beside the first."""
    path = EXTRACTED / "xl_slice_paper.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make extract before pytest")
    complements = {f"{name}_n" for name in gate.names}
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        if line.startswith(".subckt"):
            line = f".subckt {gate.name} {' '.join(views.gate_ports(gate))}"
        elif line.startswith(".ends"):
            line = f".ends {gate.name}"
        elif words and words[0].startswith("X") and words[1] in complements:
            continue
        line = re.sub(r"\b([a-z])_n\b", lambda match: match[1].upper() + "_N", line)
        if gate.head == "xl_head_x2" and re.match(r"X\S+ VPWR y x VPWR sky130_fd_pr__pfet_01v8_hvt ", line):
            line = re.sub(r" l=\S+", " l=0.85", line)
        lines.append(line)
        if gate.head == "xl_head_x2" and re.match(r"X\S+ x CLK VPWR VPWR sky130_fd_pr__pfet_01v8 ", line):
            lines.append("Xprecharge2 " + line.split(" ", 1)[1])
    return "\n".join(lines) + "\n"


def table(*extra):
    """A gate table of the paper's gate and slice and the gates given, for the commands' default lists."""
    paper = {name: gates.GATES[name] for name in ("xl_gate_paper", "xl_slice_paper")}
    return paper | {gate.name: gate for gate in extra}
