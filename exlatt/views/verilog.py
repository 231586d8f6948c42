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

# the state of a latch cell, as the cell table's functions name it
STATE = "IQ"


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


def arc_delays(library, cell, output, related, target, wanted="combinational"):
    """Rise and fall delay of one arc, the slowest over its timing groups, and the point read."""
    pin = library.pin(cell, output)
    groups = library.timing(cell, output, related)
    if not groups:
        raise VerilogError(f"{pin.where()}: cell {cell} has no timing arc from {related} to {output}")
    picked, points = {}, set()
    # an enable arc has only the edges that its output can make, and its disable groups give no delay here
    kinds = ("cell_rise", "cell_fall")
    if wanted == "three_state_enable":
        groups = [group for group in groups if group.timing_type() not in liberty.DISABLE_TIMING]
        kinds = tuple(kind for kind in kinds if any(group.subgroups(kind) for group in groups))
        if not kinds:
            raise VerilogError(f"{pin.where()}: the enable arc {related} to {output} of {cell} has no delay table")
    for group in groups:
        timing_type = group.timing_type()
        if timing_type != wanted:
            raise VerilogError(f"{group.where()}: cell {cell} arc {related} to {output} is {timing_type}, "
                               "which the writer does not model")
        for kind in kinds:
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
    for kind in kinds:
        value, table = picked[kind]
        text = f"{value * scale:.3f}"
        low, high = table.value_range()
        if not low * scale <= float(text) <= high * scale or float(text) <= 0:
            raise VerilogError(f"{table.where}: the {kind} delay {text} ns of {cell} lies outside its table "
                               f"({low * scale:g} to {high * scale:g} ns) or is not positive")
        delays.append(text)
    return delays, points.pop()


def setup_hold(library, cell, data, enable):
    """Setup and hold of data to the falling enable, each the larger of its rise and fall constraint at the
    middle of its table, and the transitions read."""
    pin = library.pin(cell, data)
    picked, points = [], set()
    for timing_type in ("setup_falling", "hold_falling"):
        groups = library.constraints(cell, data, enable, timing_type)
        if not groups:
            raise VerilogError(f"{pin.where()}: cell {cell} has no {timing_type} of {data} to {enable}")
        values = []
        for group in groups:
            for kind in ("rise_constraint", "fall_constraint"):
                value, point = library.table(group, kind).middle()
                values.append(value)
                points.add(tuple(point))
        picked.append(f"{max(values) * library.time_scale():.3f}")
    if len(points) > 1:
        raise VerilogError(f"{pin.where()}: the setup and hold tables of {data} in {cell} have different indices")
    return picked, points.pop()


def delay_paths(spec, output):
    """(input, timing type) of every delay path into an output: the pins its function reads, and for a latch
    state the data, transparent, and the enable's rising edge."""
    if output in spec.three_state:
        enabling = liberty.support(liberty.parse_function(spec.three_state[output]))
        read = liberty.support(liberty.parse_function(spec.logic[output]))
        if read - enabling:
            raise VerilogError(f"{output} reads {', '.join(sorted(read - enabling))} while driven, which the writer "
                               "does not model")
        return [(pin, "three_state_enable") for pin in spec.pins if pin in enabling]
    used = liberty.support(liberty.parse_function(spec.logic[output]))
    paths = [(pin, "combinational") for pin in spec.pins if pin in used]
    if spec.latch and STATE in used:
        enable, data = spec.latch
        paths += [(data, "combinational"), (enable, "rising_edge")]
    return paths


def check_timing(library, name, spec):
    """Every timing group of the cell must be one that the model writes."""
    known = {(output, related, timing_type) for output in spec.logic
             for related, timing_type in delay_paths(spec, output)}
    # the model gives no disable delay of its own, as each enable delay stands for the whole path
    known |= {(output, related, "three_state_disable") for output, related, timing_type in known
              if timing_type == "three_state_enable"}
    if spec.latch:
        enable, data = spec.latch
        known |= {(data, enable, "setup_falling"), (data, enable, "hold_falling")}
    for pin in library.cell(name).subgroups("pin"):
        for group in pin.subgroups("timing"):
            for related in group.related():
                if (pin.name, related, group.timing_type()) not in known:
                    raise VerilogError(f"{group.where()}: cell {name} has a {group.timing_type()} timing group "
                                       f"of {pin.name} related to {related}, which the writer does not model")


def check_latch(library, name, spec):
    cell = library.cell(name)
    found = library.latch(cell)
    if not spec.latch:
        if found or cell.subgroups("ff"):
            raise VerilogError(f"{cell.where()}: {name} holds state in the Liberty, and the cell table gives no latch")
        return
    if found is None:
        raise VerilogError(f"{cell.where()}: {name} has no latch group in the Liberty")
    if (found.state, found.enable, found.data) != (STATE, *spec.latch):
        raise VerilogError(f"{cell.where()}: the latch of {name} is {found.state} enabled by {found.enable} with data "
                           f"{found.data} in the Liberty, and {STATE} enabled by {spec.latch[0]} with data "
                           f"{spec.latch[1]} in the cell table")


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
        condition = spec.three_state.get(output)
        if pin.has("three_state") != (condition is not None) or (
                condition is not None and not liberty.same_function(liberty.parse_function(pin.text("three_state")),
                                                                    liberty.parse_function(condition))):
            theirs = pin.text("three_state") if pin.has("three_state") else "none"
            raise VerilogError(f"{pin.where()}: {name} {output} is three-state when {theirs} in the Liberty and "
                               f"when {condition or 'never'} in the cell table")
        driver = pin.text("driver_type") if pin.has("driver_type") else "none"
        wanted = "pull_up" if output in spec.pull_up else "none"
        if driver != wanted:
            raise VerilogError(f"{pin.where()}: {name} {output} has driver_type {driver} in the Liberty and "
                               f"{wanted} from the cell table")


def specify(library, name, spec):
    target = fanout_load(library)
    paths = []
    for output in spec.logic:
        for related, timing_type in delay_paths(spec, output):
            delays, point = arc_delays(library, name, output, related, target, timing_type)
            if timing_type == "rising_edge":
                text = f"    (posedge {related} => ({output} +: {spec.latch[1]})) = ({delays[0]}, {delays[1]});"
            elif timing_type == "three_state_enable":
                text = f"    ({related} => {output}) = {max(delays, key=float)};"
            else:
                text = f"    ({related} => {output}) = ({delays[0]}, {delays[1]});"
            paths.append((point, text))
    if not paths:
        return []
    time, capacitance = library.time_scale(), library.capacitance_scale()
    lines = []
    for point in sorted({point for point, _ in paths}):
        slew, load = point
        tables = "the enable arcs' delay tables" if spec.three_state else "cell_rise and cell_fall"
        lines += [f"    // {library.name} {tables} at the middle input transition ({slew * time:g} ns)",
                  f"    // and at the load nearest {FANOUT} {FANOUT_CELL} inputs ({load * capacitance:g} pF for "
                  f"{target * capacitance:.3g} pF)"]
        if spec.three_state:
            lines.append("    // each enable delay stands for every edge of its path, as the model gives no disable delay")
        lines += [text for at, text in paths if at == point]
    if spec.latch:
        enable, data = spec.latch
        (setup, hold), (related, constrained) = setup_hold(library, name, data, enable)
        lines += [f"    // the larger of rise_constraint and fall_constraint at the middle transitions of {enable} "
                  f"({related * time:g} ns) and {data} ({constrained * time:g} ns)",
                  f"    $setuphold(negedge {enable}, {data}, {setup}, {hold});"]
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
    if spec.latch:
        enable, data = spec.latch
        lines += [f"  reg {STATE};", "", f"  always @({enable} or {data})", f"    if ({enable}) {STATE} = {data};", ""]
    for output in spec.outputs():
        if output not in spec.logic:
            raise VerilogError(f"{name}: the cell table gives no function for {output}")
        driven = expression(liberty.parse_function(spec.logic[output]))
        if output in spec.pull_up:
            # pull strength, so that a strong 0 on the net wins in a gate-level simulation
            if driven != "1'b1" or output in spec.three_state:
                raise VerilogError(f"{name}: the pull-up {output} has the function {spec.logic[output]}, not a "
                                   "constant 1 that is never released")
            lines.append(f"  pullup ({output});")
        elif output in spec.three_state:
            condition = expression(liberty.parse_function(spec.three_state[output]))
            lines.append(f"  assign {output} = ({condition}) ? 1'bz : {driven};")
        else:
            lines.append(f"  assign {output} = {driven};")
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
        check_latch(library, name, spec)
        timing = specify(library, name, spec)
        check_timing(library, name, spec)
    return "\n".join([f"// written by {COMMAND}", "`timescale 1ns / 1ps", "", *module(name, spec, timing)]) + "\n"


def write_all(liberty_path, out, config=CONFIG, specs=None):
    specs = cells.CELLS if specs is None else specs
    library = liberty.Library(liberty_path, whole=True)
    skipped = without_verilog(config)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for name, spec in specs.items():
        if name in skipped or spec.verilog_from != "liberty":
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
