"""python3 -m exlatt.study.hd_mapping: a lattice function mapped by Yosys and ABC onto sky130_fd_sc_hd, for its area."""

import argparse
import dataclasses
import fnmatch
import json
import os
import re
import shlex
import subprocess
import sys
from pathlib import Path

from exlatt import liberty
from exlatt.lattice import function as functions
from exlatt.rst import paragraph, table

COMMAND = "python3 -m exlatt.study.hd_mapping"
DOC = "doc/generated/gate_paper_hd.rst"
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
TIME_OUT = 300

# the kit's dont_use cells, as the OpenROAD-flow-scripts platform lists them, and the cells without logic
DONT_USE = ("sky130_fd_sc_hd__probe*", "sky130_fd_sc_hd__lpflow_*", "sky130_fd_sc_hd__diode_*",
            "sky130_fd_sc_hd__fill_*", "sky130_fd_sc_hd__tap*", "sky130_fd_sc_hd__decap_*")

# count rows of the stat table that are not cells
NOT_CELLS = {"wires", "wire bits", "public wires", "public wire bits", "ports", "port bits",
             "memories", "memory bits", "processes", "submodules"}

STATISTICS = re.compile(r"^\d+(?:\.\d+)*\. Printing statistics\.$", re.MULTILINE)
ROW = re.compile(r"^\s*(\d+)\s+(-|\d+(?:\.\d*)?)\s+(\S.*?)\s*$")
CHIP_AREA = re.compile(r"^\s*Chip area for module '\\?([^']+)': (.*)$", re.MULTILINE)


class MappingError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Statistics:
    module: str
    cells: dict   # name: (count, area printed for all of them)
    area: float


def liberty_path():
    return Path(os.environ.get("PDK_ROOT") or "/opt/pdk") / LIBERTY


# verilog from the truth table

def module_name(path):
    name = re.sub(r"\W", "_", Path(path).stem)
    return name if name[:1].isalpha() else "f_" + name


def verilog(function, name, source):
    bits = "".join(str(value) for value in reversed(function.table))
    inputs = ", ".join(function.names)
    return (f"// written by {COMMAND} from {source}\n"
            f"module {name} (input {inputs}, output f);\n"
            f"  // bit k is f at address k, {function.names[0]} the most significant input\n"
            f"  wire [{len(function.table) - 1}:0] truth = {len(function.table)}'b{bits};\n"
            f"  assign f = truth[{{{inputs}}}];\n"
            f"endmodule\n")


def script(name, lib):
    dont_use = " ".join(f"-dont_use {pattern}" for pattern in DONT_USE)
    return (f"read_verilog {name}.v\n"
            f"synth -top {name}\n"
            f"abc -liberty {lib} {dont_use}\n"
            f"opt_clean\n"
            f"stat -liberty {lib}\n"
            f"write_json mapped.json\n"
            f"write_verilog -noattr mapped.v\n")


# yosys

def yosys_version():
    try:
        completed = subprocess.run(["yosys", "-V"], capture_output=True, text=True, timeout=60)
    except FileNotFoundError:
        raise MappingError("no yosys on PATH") from None
    if completed.returncode != 0 or not completed.stdout.strip():
        raise MappingError(f"yosys -V exited {completed.returncode}")
    return completed.stdout.strip()


def run_yosys(folder):
    log = folder / "yosys.log"
    log.unlink(missing_ok=True)
    command = ["yosys", "-q", "-l", "yosys.log", "-s", "map.ys"]
    try:
        completed = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIME_OUT)
    except FileNotFoundError:
        raise MappingError("no yosys on PATH") from None
    except subprocess.TimeoutExpired:
        raise MappingError(f"yosys ran past {TIME_OUT} s") from None
    if completed.returncode != 0:
        text = (completed.stderr + completed.stdout).strip() or (log.read_text() if log.is_file() else "")
        last = text.splitlines()[-1] if text else "no output"
        raise MappingError(f"yosys exited {completed.returncode} ({last}), see {log}")
    if not log.is_file():
        raise MappingError(f"yosys wrote no log {log}")
    return log.read_text()


# stat log

def half_unit(text):
    """Half of the last printed digit, the most that rounding can have moved the value."""
    decimals = len(text.split(".")[1]) if "." in text else 0
    return 0.5 * 10 ** -decimals


def parse_statistics(text):
    """Cells and chip area of the last stat table in a Yosys log."""
    sections = list(STATISTICS.finditer(text))
    if not sections:
        raise MappingError("the log holds no statistics")
    section = text[sections[-1].end():]

    areas = list(CHIP_AREA.finditer(section))
    if not areas:
        raise MappingError("the last statistics give no chip area (was stat run with -liberty?)")
    module, printed = areas[0].group(1), areas[0].group(2).strip()
    try:
        area = float(printed)
    except ValueError:
        raise MappingError(f"chip area of {module}: '{printed}' is not a number") from None
    if not area > 0:
        raise MappingError(f"chip area of {module} is {printed}, not a positive area")

    cells, total = {}, None
    for line in section[:areas[0].start()].splitlines():
        match = ROW.match(line)
        if not match:
            continue
        count, row_area, name = int(match.group(1)), match.group(2), match.group(3)
        if name in NOT_CELLS:
            continue
        if row_area == "-":
            raise MappingError(f"{name}: {count} cells with no area in the Liberty, so the design is not mapped")
        if name == "cells":
            total = (count, row_area)
        elif name in cells:
            raise MappingError(f"{name} is listed twice")
        else:
            cells[name] = (count, row_area)
    if not cells or total is None:
        raise MappingError(f"no cell rows ahead of the chip area of {module}")

    # the rows are rounded, the chip area is not
    count = sum(number for number, _ in cells.values())
    if count != total[0]:
        raise MappingError(f"the cell rows add up to {count} cells, the total row says {total[0]}")
    summed = sum(float(printed) for _, printed in cells.values())
    slack = sum(half_unit(printed) for _, printed in cells.values()) + 1e-9
    if abs(summed - area) > slack:
        raise MappingError(f"the cell rows add up to {summed:.4f} um^2, the chip area of {module} is {area:.6f}")
    return Statistics(module, {name: (number, float(printed)) for name, (number, printed) in cells.items()}, area)


# check of the mapped netlist

def cell_functions(library, name):
    """Input pins and a tree for each output pin of a Liberty cell."""
    if not name.startswith("sky130_fd_sc_hd__") or not library.has_cell(name):
        raise MappingError(f"{name} is not a cell of {library.path}")
    inputs, outputs = [], {}
    for pin in library.cell(name).subgroups("pin"):
        direction = pin.attributes.get("direction")
        if direction == "input":
            inputs.append(pin.name)
        elif direction == "output":
            if not pin.has("function"):
                raise MappingError(f"{name}: output {pin.name} has no function in the Liberty")
            outputs[pin.name] = liberty.parse_function(liberty.unquote(pin.text("function")))
        else:
            raise MappingError(f"{name}: pin {pin.name} has the direction {direction}, which the check cannot evaluate")
    return inputs, outputs


def bit(connection, where):
    if len(connection) != 1:
        raise MappingError(f"{where}: {len(connection)} bits, one expected")
    return connection[0]


def simulate(netlist, name, library, function):
    """Evaluate the mapped module at every address and compare it with the truth table; the number of addresses."""
    try:
        module = netlist["modules"][name]
    except KeyError:
        raise MappingError(f"the mapped netlist has no module {name}") from None
    ports = module.get("ports", {})
    if set(ports) != set(function.names) | {"f"}:
        raise MappingError(f"module {name} has the ports {' '.join(sorted(ports))}, not {' '.join(function.names)} f")

    cells = []
    for instance, cell in module.get("cells", {}).items():
        inputs, outputs = cell_functions(library, cell["type"])
        connections = cell["connections"]
        missing = [pin for pin in inputs + list(outputs) if pin not in connections]
        if missing:
            raise MappingError(f"{instance} ({cell['type']}): pin {missing[0]} is not connected")
        cells.append((instance, cell["type"], {pin: bit(connections[pin], instance) for pin in inputs},
                      {pin: (bit(connections[pin], instance), tree) for pin, tree in outputs.items()}))

    for address, wanted in enumerate(function.table):
        values = {"0": 0, "1": 1}
        for input_name, value in function.assignment(address).items():
            values[bit(ports[input_name]["bits"], input_name)] = value
        waiting = list(cells)
        while waiting:
            ready = [cell for cell in waiting if all(net in values for net in cell[2].values())]
            if not ready:
                raise MappingError(f"{waiting[0][0]} ({waiting[0][1]}) never gets all of its inputs, a loop or an undriven net")
            for cell in ready:
                pins = {pin: values[net] for pin, net in cell[2].items()}
                for pin, (net, tree) in cell[3].items():
                    values[net] = liberty.evaluate(tree, pins)
                waiting.remove(cell)
        output = bit(ports["f"]["bits"], "f")
        if output not in values:
            raise MappingError("output f is not driven")
        if values[output] != wanted:
            bits = format(address, f"0{function.width}b")
            raise MappingError(f"at address {bits} ({' '.join(function.names)}) the mapped netlist gives {values[output]}, f is {wanted}")
    return len(function.table)


# write-up

def expression(path):
    for line in Path(path).read_text().splitlines():
        line = line.split("#", 1)[0].strip()
        if line.startswith("f") and line[1:].lstrip().startswith("="):
            return line[1:].lstrip()[1:].strip()
    return ""


def write_up(argv, source, version, lib, rows, total, checked):
    lines = [f".. written by {COMMAND} {shlex.join(argv)}", ""]
    lines += paragraph(f"The function f = {expression(source)} of ``{source}`` was synthesised by "
                       f"{version.split(' (')[0]} (``synth``, then ``abc -liberty``) onto sky130_fd_sc_hd with the "
                       f"typical Liberty ``{Path(lib).name}``. The kit's probe, lpflow, diode, fill, tap and decap "
                       f"cells were excluded. Areas are the Liberty cell areas, and the total is the chip area "
                       f"that ``stat -liberty`` reports.")
    body = [(name, count, f"{each:.4f}", f"{count * each:.4f}") for name, count, each in rows]
    body.append(("total", sum(count for _, count, _ in rows), "", f"{total:.4f}"))
    lines += table(("Cell", "Count", "Area each (um^2)", "Area (um^2)"), body)
    lines.append("")
    lines += paragraph(f"The mapped netlist was checked by evaluating it at all {checked} addresses with the "
                       f"functions that the Liberty gives its cells. It matched the truth table of the function "
                       f"file at every address.")
    return "\n".join(lines)


def study(argv):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("function", help="function file (inputs and f = lines)")
    parser.add_argument("--out", default="build/hd_mapping")
    parser.add_argument("--doc", default=DOC)
    args = parser.parse_args(argv)

    try:
        function = functions.read(args.function)
    except functions.FunctionError as error:
        raise MappingError(str(error)) from None
    lib = liberty_path()
    if not lib.is_file():
        raise MappingError(f"no Liberty {lib} (PDK_ROOT {os.environ.get('PDK_ROOT') or 'unset, so /opt/pdk'})")
    version = yosys_version()

    # synthesis
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    name = module_name(args.function)
    (out / f"{name}.v").write_text(verilog(function, name, args.function))
    (out / "map.ys").write_text(script(name, lib.resolve()))
    statistics = parse_statistics(run_yosys(out))
    if statistics.module != name:
        raise MappingError(f"the statistics are of module {statistics.module}, not {name}")
    banned = [cell for cell in statistics.cells if any(fnmatch.fnmatchcase(cell, pattern) for pattern in DONT_USE)]
    if banned:
        raise MappingError(f"ABC used the dont_use cells {' '.join(banned)}")

    # areas from the liberty
    try:
        library = liberty.Library(lib)
        rows = [(cell, count, library.cell(cell).number("area"))
                for cell, (count, _) in sorted(statistics.cells.items())]
    except liberty.LibertyError as error:
        raise MappingError(str(error)) from None
    summed = sum(count * each for _, count, each in rows)
    if abs(summed - statistics.area) > 1e-4:
        raise MappingError(f"the Liberty areas add up to {summed:.4f} um^2, Yosys reports {statistics.area:.6f}")

    # the netlist must compute f
    try:
        netlist = json.loads((out / "mapped.json").read_text())
    except (OSError, ValueError) as error:
        raise MappingError(f"{out / 'mapped.json'}: {error}") from None
    try:
        checked = simulate(netlist, name, library, function)
    except liberty.LibertyError as error:
        raise MappingError(str(error)) from None

    report = {
        "command": f"{COMMAND} {shlex.join(argv)}",
        "function": args.function,
        "inputs": list(function.names),
        "table": "".join(map(str, function.table)),
        "yosys": version,
        "liberty": str(lib),
        "dont_use": list(DONT_USE),
        "cells": [{"name": cell, "count": count, "area_each": each, "area": count * each} for cell, count, each in rows],
        "area": statistics.area,
        "check": {"method": "mapped netlist evaluated with the Liberty cell functions", "addresses": checked,
                  "result": "match"},
    }
    (out / "report.json").write_text(json.dumps(report, indent=2) + "\n")

    text = write_up(argv, args.function, version, lib, rows, statistics.area, checked)
    doc = Path(args.doc)
    doc.parent.mkdir(parents=True, exist_ok=True)
    doc.write_text(text)
    return text, out / "report.json", doc


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    try:
        text, report, doc = study(argv)
    except MappingError as error:
        print(f"hd mapping failed: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    print(f"{report}, {doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
