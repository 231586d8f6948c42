"""Views of the gates and slices written from the literal matrix and the row cells' schematics: the schematic,
the Verilog model and signoff's vectors. python3 -m exlatt.slice --out build writes the first two."""

import argparse
from pathlib import Path

from exlatt.lattice import function
from exlatt.slice import SliceError
from exlatt.slice.gates import GATES

COMMAND = "python3 -m exlatt.slice"
SCHEMATICS = Path(__file__).resolve().parents[2] / "cells"


def subckt_ports(name, folder=SCHEMATICS):
    path = Path(folder) / f"{name}.spice"
    if not path.is_file():
        raise SliceError(f"{path}: no schematic of {name}")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise SliceError(f"{path}: no .subckt {name}")


def instance(label, name, nets, folder):
    ports = subckt_ports(name, folder)
    missing = [port for port in ports if port not in nets]
    if missing:
        raise SliceError(f"{label}: no net for the ports {', '.join(missing)} of {name}")
    return f"{label} {' '.join(nets[port] for port in ports)} {name}"


def gate_ports(gate):
    data = ["G", "Q"] if gate.latch else ["Y"]
    if gate.literal_pins:
        literals = [port for name in gate.names for port in (name.upper(), name.upper() + "_N")]
    else:
        literals = [name.upper() for name in gate.names]
    return literals + ["CLK", *data, "VPWR", "VGND"]


def schematic(gate, folder=SCHEMATICS):
    variables = [name.upper() for name in gate.names]
    rails = {"VPWR": "VPWR", "VGND": "VGND"}
    lines = [f"* {gate.name}: written by {COMMAND}", f".subckt {gate.name} {' '.join(gate_ports(gate))}",
             instance("Xhead", "xl_head_x1", {"CLK": "CLK", "KB": "Y", "X": "X", **rails}, folder),
             instance("Xfoot", "xl_foot_x1", {"CLK": "CLK", "F": "F", **rails}, folder),
             instance("Xout", "xl_inv_1", {"A": "X", "Y": "Y", **rails}, folder)]
    for name in variables:
        lines.append(instance(f"Xliteral_{name.lower()}", "xl_inv_1", {"A": name, "Y": name + "_N", **rails}, folder))
    lattice_nets = {"X": "X", "F": "F", **rails, **{port: port for name in variables for port in (name, name + "_N")}}
    lines.append(instance("Xlattice", gate.lattice_cell, lattice_nets, folder))
    if gate.latch:
        lines.append(instance("Xlatch", "xl_latq_1", {"D": "Y", "G": "G", "Q": "Q", **rails}, folder))
    lines.append(f".ends {gate.name}")
    return "\n".join(lines) + "\n"


def verilog(gate):
    products = function.products(gate.function, gate.names)
    terms = [" & ".join(("" if polarity else "~") + name.upper() for name, polarity in term) or "1'b1"
             for term in products]
    inputs = "".join(f"  input {name.upper()},\n" for name in gate.names)
    evaluated = f"CLK & ({' | '.join(f'({term})' for term in terms)})"
    if gate.latch:
        return (f"// written by {COMMAND}\n`timescale 1ns / 1ps\n\n"
                f"// Y is f of the address while CLK is high and 0 while CLK is low, and Q takes Y while G is high;\n"
                f"// the address must hold while CLK is high, and G opens after Y is valid and closes before Y falls\n"
                f"module {gate.name} (\n{inputs}  input CLK,\n  input G,\n  output Q\n`ifdef USE_POWER_PINS\n"
                f"  , inout VPWR\n  , inout VGND\n`endif\n);\n"
                f"  wire Y = {evaluated};\n  reg IQ;\n\n  always @(G or Y)\n    if (G) IQ = Y;\n\n"
                f"  assign Q = IQ;\nendmodule\n")
    return (f"// written by {COMMAND}\n`timescale 1ns / 1ps\n\n"
            f"// Y is f of the address while CLK is high and 0 while CLK is low; the address must hold while CLK is high\n"
            f"module {gate.name} (\n{inputs}  input CLK,\n  output Y\n`ifdef USE_POWER_PINS\n  , inout VPWR\n"
            f"  , inout VGND\n`endif\n);\n"
            f"  assign Y = {evaluated};\nendmodule\n")


def vectors(gate):
    """signoff's vectors. A gate: at every address CLK falls, the address moves, then CLK rises. A slice: at every
    access the address moves while CLK is low, CLK rises, G opens after the evaluation and closes, then CLK falls;
    Q is judged after every step from the first G opening on, so a Q that follows the precharge fails."""
    steps = []
    for address in range(1 << len(gate.names)):
        bits = format(address, f"0{len(gate.names)}b")
        moved = " ".join(f"{name.upper()}={bit}" for name, bit in zip(gate.names, bits))
        if gate.latch:
            unjudged = "? " if address == 0 else ""
            steps += [unjudged + moved, unjudged + "CLK=1", "G=1", "G=0", "CLK=0"]
        else:
            steps += ["CLK=0", moved, "CLK=1"]
    return steps


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("gates", nargs="*")
    parser.add_argument("--out", default="build")
    args = parser.parse_args(argv)
    names = args.gates or sorted(GATES)
    unknown = [name for name in names if name not in GATES]
    if unknown:
        parser.error(f"no gate called {', '.join(unknown)}")
    out = Path(args.out)
    for name in names:
        gate = GATES[name]
        files = [(out / "cells" / f"{name}.spice", schematic(gate)), (out / "verilog" / f"{name}.v", verilog(gate))]
        for path, text in files:
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(text)
            print(path)

