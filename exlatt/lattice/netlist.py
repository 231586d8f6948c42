"""python3 -m exlatt.lattice.netlist: lattice schematics written from the literal matrix, never from a layout.

Every switch is four nfet_01v8 from its terminals to its centre. Internal nodes are named by position, so that an
LVS mismatch points at a switch: c_R_C is the centre of row R, column C; v_R_C the vertical arm below it; h_R_C the
horizontal arm to its right; w_R and e_R the floating stubs at the west and east ends of row R.
"""

import argparse
from pathlib import Path

from exlatt.lattice import library, matrix

COMMAND = "python3 -m exlatt.lattice.netlist"
DEVICE = "sky130_fd_pr__nfet_01v8"
TOP, BOTTOM = "X", "F"
CELLS = {"xl_lattice_paper": library.PAPER}


def ports(literals):
    used = matrix.ports(literals)
    return [TOP, BOTTOM, *(port for port in used if port != "VGND"), "VGND"]


def terminals(literals, row, column):
    """North, east, south and west nodes of one switch."""
    rows, cols = len(literals), len(literals[0])
    north = TOP if row == 0 else f"v_{row - 1}_{column}"
    south = BOTTOM if row == rows - 1 else f"v_{row}_{column}"
    west = f"w_{row}" if column == 0 else f"h_{row}_{column - 1}"
    east = f"e_{row}" if column == cols - 1 else f"h_{row}_{column}"
    return {"N": north, "E": east, "S": south, "W": west}


def subcircuit(name, literals, width=0.42, length=0.15):
    lines = [f"* {name}: written by {COMMAND}", f".subckt {name} {' '.join(ports(literals))}"]
    for row, line in enumerate(literals):
        for column, literal in enumerate(line):
            gate = matrix.port_name(literal)
            for side, node in terminals(literals, row, column).items():
                lines.append(f"XM{side}_{row}_{column} {node} {gate} c_{row}_{column} VGND {DEVICE} "
                             f"w={width:g} l={length:g}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--out", default="build/cells")
    args = parser.parse_args(argv)
    names = args.cells or sorted(CELLS)
    unknown = [name for name in names if name not in CELLS]
    if unknown:
        parser.error(f"no literal matrix for {', '.join(unknown)}")
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in names:
        path = out / f"{name}.spice"
        path.write_text(subcircuit(name, CELLS[name]))
        print(path)


if __name__ == "__main__":
    main()
