"""Views of the gates and slices written from the literal matrix and the row cells' schematics: the schematic,
the Verilog model and signoff's vectors. python3 -m exlatt.slice --out build writes the first two. A ROM slice's
schematic holds its lattice's subcircuit, written from the literal matrix by exlatt.lattice.netlist."""

import argparse
from pathlib import Path

from exlatt.lattice import evaluate, function, matrix as literal_matrix, netlist
from exlatt.slice import SliceError
from exlatt.slice.gates import library

COMMAND = "python3 -m exlatt.slice"
SCHEMATICS = Path(__file__).resolve().parents[2] / "cells"

# the latch's storage node, the complement of Q, as signoff's extraction names it in a slice
STORAGE = "xlatch_m"


def subckt_ports(name, folder=SCHEMATICS):
    path = Path(folder) / f"{name}.spice"
    if not path.is_file():
        raise SliceError(f"{path}: no schematic of {name}")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise SliceError(f"{path}: no .subckt {name}")


def instance(label, name, nets, folder, ports=None):
    ports = subckt_ports(name, folder) if ports is None else ports
    missing = [port for port in ports if port not in nets]
    if missing:
        raise SliceError(f"{label}: no net for the ports {', '.join(missing)} of {name}")
    return f"{label} {' '.join(nets[port] for port in ports)} {name}"


def literal_ports(gate):
    if gate.literal_pins:
        return [port for name in gate.names for port in (name.upper(), name.upper() + "_N")]
    return [name.upper() for name in gate.names]


def gate_ports(gate):
    data = ["G", "Q"] if gate.latch else ["Y"]
    return literal_ports(gate) + ["CLK", *data, "VPWR", "VGND"]


def schematic(gate, folder=SCHEMATICS):
    """The gate's subcircuit; a ROM slice's file holds its lattice's subcircuit first."""
    variables = [name.upper() for name in gate.names]
    rails = {"VPWR": "VPWR", "VGND": "VGND"}
    lines = [f"* {gate.name}: written by {COMMAND}"]
    lattice_ports = None
    if gate.literal_pins:
        lattice = netlist.subcircuit(gate.lattice_cell, gate.matrix).splitlines()
        lines += [f"* {gate.lattice_cell}: {literal_matrix.text(gate.matrix)}", *lattice[1:]]
        lattice_ports = netlist.ports(gate.matrix)
    lines += [f".subckt {gate.name} {' '.join(gate_ports(gate))}",
              instance("Xhead", gate.head, {"CLK": "CLK", "KB": "Y", "X": "X", **rails}, folder),
              instance("Xfoot", "xl_foot_x1", {"CLK": "CLK", "F": "F", **rails}, folder),
              instance("Xout", "xl_inv_1", {"A": "X", "Y": "Y", **rails}, folder)]
    if not gate.literal_pins:
        for name in variables:
            lines.append(instance(f"Xliteral_{name.lower()}", "xl_inv_1", {"A": name, "Y": name + "_N", **rails},
                                  folder))
    lattice_nets = {"X": "X", "F": "F", **rails, **{port: port for name in variables for port in (name, name + "_N")}}
    lines.append(instance("Xlattice", gate.lattice_cell, lattice_nets, folder, lattice_ports))
    if gate.latch:
        lines.append(instance("Xlatch", "xl_latq_1", {"D": "Y", "G": "G", "Q": "Q", **rails}, folder))
    lines.append(f".ends {gate.name}")
    return "\n".join(lines) + "\n"


def verilog(gate):
    products = function.products(gate.function, gate.names)
    terms = [" & ".join(("" if polarity else "~") + name.upper() for name, polarity in term) or "1'b1"
             for term in products] or ["1'b0"]
    inputs = "".join(f"  input {port},\n" for port in literal_ports(gate))
    evaluated = f"CLK & ({' | '.join(f'({term})' for term in terms)})"
    first, last = gate.names[0].upper(), gate.names[-1].upper()
    notes = (f"// {first}_N to {last}_N carry the complements of {first} to {last} from the driver row, so the "
             f"model reads {first} to {last} only\n" if gate.literal_pins else "")
    value = constant(gate)
    power_up = ""
    if value is not None:
        notes += f"// Q powers up at {1 - value}, as the logic check starts it, so that the first access moves it\n"
        power_up = f" = 1'b{1 - value}"
    if gate.latch:
        return (f"// written by {COMMAND}\n`timescale 1ns / 1ps\n\n"
                f"// Y is f of the address while CLK is high and 0 while CLK is low, and Q takes Y while G is high;\n"
                f"// the address must hold while CLK is high, and G opens after Y is valid and closes before Y falls\n"
                f"{notes}"
                f"module {gate.name} (\n{inputs}  input CLK,\n  input G,\n  output Q\n`ifdef USE_POWER_PINS\n"
                f"  , inout VPWR\n  , inout VGND\n`endif\n);\n"
                f"  wire Y = {evaluated};\n  reg IQ{power_up};\n\n  always @(G or Y)\n    if (G) IQ = Y;\n\n"
                f"  assign Q = IQ;\nendmodule\n")
    return (f"// written by {COMMAND}\n`timescale 1ns / 1ps\n\n"
            f"// Y is f of the address while CLK is high and 0 while CLK is low; the address must hold while CLK is high\n"
            f"module {gate.name} (\n{inputs}  input CLK,\n  output Y\n`ifdef USE_POWER_PINS\n  , inout VPWR\n"
            f"  , inout VGND\n`endif\n);\n"
            f"  assign Y = {evaluated};\nendmodule\n")


def constant(gate):
    """0 or 1 for a ROM slice of a constant bit, else None."""
    if not gate.literal_pins:
        return None
    values = set(evaluate.truth_table(gate.matrix, gate.names))
    return values.pop() if len(values) == 1 else None


def start(gate):
    """signoff's power-up state of a slice of a constant bit: Q at the other level, since no access could show Q
    at two levels otherwise. Other gates need none."""
    value = constant(gate)
    return {} if value is None else {STORAGE: "vdd" if value else "0"}


def vectors(gate):
    """signoff's vectors. A gate: at every address CLK falls, the address moves, then CLK rises. A slice: at every
    access the address moves while CLK is low, CLK rises, G opens after the evaluation and closes, then CLK falls;
    Q is judged after every step from the first G opening on, so a Q that follows the precharge fails. A ROM slice
    gets every literal with its complement, and one of a constant bit, which starts Q at the other level, is judged
    from the first step."""
    judged_from_start = constant(gate) is not None
    steps = []
    for address in range(1 << len(gate.names)):
        bits = format(address, f"0{len(gate.names)}b")
        if gate.literal_pins:
            moved = " ".join(f"{name.upper()}={bit} {name.upper()}_N={1 - int(bit)}" for name, bit in zip(gate.names, bits))
        else:
            moved = " ".join(f"{name.upper()}={bit}" for name, bit in zip(gate.names, bits))
        if gate.latch:
            unjudged = "? " if address == 0 and not judged_from_start else ""
            steps += [unjudged + moved, unjudged + "CLK=1", "G=1", "G=0", "CLK=0"]
        else:
            steps += ["CLK=0", moved, "CLK=1"]
    return steps


def pin_directions(gate):
    """Signal pins in the port order with their LEF directions."""
    return {port: "OUTPUT" if port in ("Y", "Q") else "INPUT" for port in gate_ports(gate)[:-2]}


def write(gate, out, folder=SCHEMATICS):
    """Writes the gate's schematic and Verilog model under out/cells and out/verilog."""
    out = Path(out)
    files = [(out / "cells" / f"{gate.name}.spice", schematic(gate, folder)),
             (out / "verilog" / f"{gate.name}.v", verilog(gate))]
    for path, text in files:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return [path for path, _ in files]


def main(argv=None, gates=None):
    """The CLI over the library's gates, or over the gates given by name (a ROM's slices)."""
    gates = library() if gates is None else gates
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("gates", nargs="*")
    parser.add_argument("--out", default="build")
    args = parser.parse_args(argv)
    names = args.gates or sorted(gates)
    unknown = [name for name in names if name not in gates]
    if unknown:
        parser.error(f"no gate called {', '.join(unknown)}")
    for name in names:
        for path in write(gates[name], args.out):
            print(path)

