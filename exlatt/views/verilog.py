"""Verilog models of the cells, with specify delays from the typical Liberty."""

import argparse
from pathlib import Path

from exlatt import cells, config as configuration, liberty

COMMAND = "python3 -m exlatt.views.verilog"
LIBERTY = "build/lib/xl12_tt_025C_1v80.lib"
CONFIG = configuration.LIBRARY
OUT = "build/verilog"
DIRECTIONS = {"INPUT": "input", "OUTPUT": "output", "INOUT": "inout"}
OPERATORS = {"and": "&", "or": "|", "xor": "^"}

# a specify delay is read at the middle input transition and at the load point nearest this load
FANOUT = 4
FANOUT_CELL, FANOUT_PIN = "xl_inv_1", "A"


class VerilogError(Exception):
    pass


def expression(tree, top=True):
    kind = tree[0]
    if kind == "var":
        return tree[1]
    if kind == "const":
        return f"1'b{tree[1]}"
    if kind == "not":
        return "~" + expression(tree[1], top=False)
    text = f"{expression(tree[1], False)} {OPERATORS[kind]} {expression(tree[2], False)}"
    return text if top else f"({text})"


def without_verilog(config):
    try:
        data = configuration.read(config)
    except configuration.ConfigError as error:
        raise VerilogError(str(error)) from None
    return {entry["name"] for entry in data.get("cell", []) if entry.get("verilog") == ""}


def fanout_load(library):
    return FANOUT * library.pin(FANOUT_CELL, FANOUT_PIN).number("capacitance")


def delay_point(table, target):
    slews, loads = table.slews(), table.loads()
    return slews[(len(slews) - 1) // 2], min(loads, key=lambda load: abs(load - target))


def arc_delays(library, cell, output, related, target):
    """Rise and fall delay of one arc, the slowest over its timing groups, and the point read."""
    pin = library.pin(cell, output)
    groups = library.timing(cell, output, related)
    if not groups:
        raise VerilogError(f"{pin.where()}: cell {cell} has no timing arc from {related} to {output}")
    picked, points = {}, set()
    for group in groups:
        timing_type = group.attributes.get("timing_type", "combinational")
        if timing_type != "combinational":
            raise VerilogError(f"{group.where()}: cell {cell} arc {related} to {output} is {timing_type}, "
                               "which the writer does not model")
        for kind in ("cell_rise", "cell_fall"):
            table = library.table(group, kind)
            point = delay_point(table, target)
            value = table.at(*point)
            points.add(point)
            if kind not in picked or value > picked[kind][0]:
                picked[kind] = (value, table)
    if len(points) > 1:
        raise VerilogError(f"{pin.where()}: the tables of arc {related} to {output} of {cell} have different indices")
    scale = library.time_scale()
    delays = []
    for kind in ("cell_rise", "cell_fall"):
        value, table = picked[kind]
        text = f"{value * scale:.3f}"
        low, high = table.value_range()
        if not low * scale <= float(text) <= high * scale or float(text) <= 0:
            raise VerilogError(f"{table.where}: the {kind} delay {text} ns of {cell} lies outside its table "
                               f"({low * scale:g} to {high * scale:g} ns) or is not positive")
        delays.append(text)
    return delays, points.pop()


def check_pins(library, name, spec):
    cell = library.cell(name)
    drawn = {pin.name: pin.text("direction") for pin in cell.subgroups("pin")}
    wanted = {pin: direction.lower() for pin, direction in spec.pins.items()}
    if drawn != wanted:
        raise VerilogError(f"{cell.where()}: the pins of {name} are {drawn} in the Liberty and {wanted} in the cell table")
    for output, function in spec.logic.items():
        pin = library.pin(cell, output)
        if pin.has("function"):
            theirs = liberty.parse_function(pin.text("function"))
            if not liberty.same_function(theirs, liberty.parse_function(function)):
                raise VerilogError(f"{pin.where()}: {name} {output} is {pin.text('function')} in the Liberty "
                                   f"and {function} in the cell table")


def specify(library, name, spec):
    target = fanout_load(library)
    paths = []
    for output, function in spec.logic.items():
        used = liberty.support(liberty.parse_function(function))
        for related in [pin for pin in spec.pins if pin in used]:
            delays, point = arc_delays(library, name, output, related, target)
            paths.append((point, f"    ({related} => {output}) = ({delays[0]}, {delays[1]});"))
    if not paths:
        return []
    time, capacitance = library.time_scale(), library.capacitance_scale()
    lines = []
    for point in sorted({point for point, _ in paths}):
        slew, load = point
        lines += [f"    // {library.name} cell_rise and cell_fall at the middle input transition ({slew * time:g} ns)",
                  f"    // and at the load nearest {FANOUT} {FANOUT_CELL} inputs ({load * capacitance:g} pF for "
                  f"{target * capacitance:.3g} pF)"]
        lines += [text for at, text in paths if at == point]
    return lines


def module(name, spec, timing):
    ports = [f"  {DIRECTIONS[direction]} {pin}" for pin, direction in spec.pins.items()]
    lines = [f"module {name} ("]
    if ports:
        lines += [port + "," for port in ports[:-1]] + [ports[-1]]
        lines += ["`ifdef USE_POWER_PINS", "  , inout VPWR", "  , inout VGND", "`endif"]
    else:
        lines += ["`ifdef USE_POWER_PINS", "  inout VPWR,", "  inout VGND", "`endif"]
    lines.append(");")
    for output in spec.outputs():
        if output not in spec.logic:
            raise VerilogError(f"{name}: the cell table gives no function for {output}")
        lines.append(f"  assign {output} = {expression(liberty.parse_function(spec.logic[output]))};")
    if timing:
        lines += ["", "  specify", *timing, "  endspecify"]
    lines.append("endmodule")
    return lines


def verilog_text(library, name, spec):
    timing = []
    if spec.pins:
        if not library.has_cell(name):
            raise VerilogError(f"{library.path}: no cell {name}")
        check_pins(library, name, spec)
        timing = specify(library, name, spec)
    return "\n".join([f"// written by {COMMAND}", "`timescale 1ns / 1ps", "", *module(name, spec, timing)]) + "\n"


def write_all(liberty_path, out, config=CONFIG, specs=None):
    specs = cells.CELLS if specs is None else specs
    library = liberty.Library(liberty_path, whole=True)
    skipped = without_verilog(config)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for name, spec in specs.items():
        if name in skipped:
            continue
        path = out / f"{name}.v"
        path.write_text(verilog_text(library, name, spec))
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--liberty", default=LIBERTY)
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--out", default=OUT)
    args = parser.parse_args(argv)
    try:
        for path in write_all(args.liberty, args.out, args.config):
            print(path)
    except (VerilogError, liberty.LibertyError) as error:
        raise SystemExit(f"{COMMAND}: {error}") from None


if __name__ == "__main__":
    main()
