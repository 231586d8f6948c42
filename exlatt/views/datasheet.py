"""Datasheet pages of the cells, from the Liberty, the LEF and the layout."""

import argparse
import dataclasses
import os
import re
from pathlib import Path

from exlatt import cells, config as configuration, liberty
from exlatt.benches import head as head_benches, run as bench_run
from exlatt.characterize.corners import CornerError, corners as configured_corners
from exlatt.rst import paragraph, table
from exlatt.views import clocking
from exlatt.views.lef import LefError, read_macro
from exlatt.views.verilog import STATE, delay_paths

COMMAND = "python3 -m exlatt.views.datasheet"
OURS = {"tt": "build/lib/xl12_tt_025C_1v80.lib", "ss": "build/lib/xl12_ss_100C_1v60.lib"}
KIT = {"tt": "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib",
       "ss": "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib"}
LAYER_PROPERTIES = "sky130A/libs.tech/klayout/tech/sky130A.lyp"
CONFIG = configuration.LIBRARY
LEF = "lef"
GDS = "build/gds"
DOC = "doc/cells"
PICTURES = "build/doc/cells"
SUPPLIES = ("VPWR", "VGND")

# the point of every figure: a ramp with this 20 % to 80 % time (ns) into this load (pF)
EDGE = 0.06
LOAD = 0.01
GMIN = "at the default gmin, so it is an upper bound (see Characterisation)."
ROM_PHASES = ("The slices have no rated clock phases until the array is built, and those of xl_slice_paper do not "
              "carry over: with CLK high for 2.5 ns, bit 1 is read wrong at ss.")

# nearest sky130_fd_sc_hd cell, and its names of pins that differ from ours
KIT_CELLS = {
    "xl_inv_1": ("sky130_fd_sc_hd__inv_1", {}),
    "xl_inv_4": ("sky130_fd_sc_hd__inv_4", {}),
    "xl_buf_4": ("sky130_fd_sc_hd__buf_4", {}),
    "xl_clkbuf_2": ("sky130_fd_sc_hd__clkbuf_2", {}),
    "xl_and2_1": ("sky130_fd_sc_hd__and2_1", {}),
    "xl_tiehi": ("sky130_fd_sc_hd__conb_1", {}),
    "xl_tielo": ("sky130_fd_sc_hd__conb_1", {}),
    "xl_latq_1": ("sky130_fd_sc_hd__dlxtp_1", {"G": "GATE"}),
}

# a cell of our own libraries whose figures stand beside a cell's, pin for pin
BESIDE = {"xl_head_x2": "xl_head_x1"}


@dataclasses.dataclass(frozen=True)
class PullUpBench:
    path: str
    netlists: tuple
    chain: str          # the pull-down that the bench puts under the load, as the page states it
    load_ff: float      # capacitance on X in the rise run


# the bench of every pull-up cell, which the page runs at the corners of its Liberty columns
PULL_UP_BENCHES = {
    "xl_pload_1": PullUpBench("benches/pload.sp", ("build/extracted/xl_pload_1.spice",
                                                   "build/extracted/xl_switch4.spice", "build/extracted/xl_inv_1.spice"),
                              f"{head_benches.words(head_benches.LOAD_RATED)} xl_switch4 tiles in series with "
                              "their gates on and no foot", head_benches.RISE_LOAD_FF),
}
PULL_UP_RUNS = "build/datasheet"
PULL_UP_ROWS = (("x_low_v", "X low, load over the chain", "V"),
                ("static_ua", "Supply current with X low", "uA"),
                ("rise_ns", "X rise, chain's gates at VDD/2 to X at 90 % of VDD", "ns"),
                ("chain_kohm", "Chain alone", "kohm"),
                ("load_kohm", "Load alone", "kohm"))


class DatasheetError(Exception):
    pass


def kit_path(corner):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DatasheetError("PDK_ROOT is not set, so the sky130_fd_sc_hd Liberty cannot be found")
    return Path(root) / KIT[corner]


# figures

def largest(values, what):
    if not values:
        raise DatasheetError(f"no {what}")
    return max(values)


def timing_arcs(library, cell):
    """(input, output) pairs of the cell's delay groups, in the order of the file."""
    arcs = []
    for pin in cell.subgroups("pin"):
        for group in pin.subgroups("timing"):
            if group.timing_type() not in (liberty.DELAY_TIMING | liberty.ENABLE_TIMING | liberty.DISABLE_TIMING
                                           | liberty.CONSTRAINT_TIMING):
                raise DatasheetError(f"{group.where()}: {cell.name} has a {group.timing_type()} timing group, "
                                     "which the page does not show")
            if group.timing_type() in liberty.CONSTRAINT_TIMING:
                continue
            for related in group.related():
                if (related, pin.name) not in arcs:
                    arcs.append((related, pin.name))
    return arcs


def constraint_arcs(cell):
    """(constrained pin, related pin, timing type) of the cell's setup and hold groups, in the order of the file."""
    found = []
    for pin in cell.subgroups("pin"):
        for group in pin.subgroups("timing"):
            if group.timing_type() in liberty.CONSTRAINT_TIMING:
                for related in group.related():
                    if (pin.name, related, group.timing_type()) not in found:
                        found.append((pin.name, related, group.timing_type()))
    return found


def input_energy(library, cell, pin):
    """internal_power groups of an input pin that name no related pin: its energy while no output switches."""
    return [group for group in library.pin(cell, pin).subgroups("internal_power") if not group.has("related_pin")]


def figures(library, name, arcs, inputs, pins=None, edge=EDGE, load=LOAD, constraints=(), hidden=()):
    """Figures of one cell at one physical edge and load, by row.

    arcs, inputs, constraints and hidden use our pin names; pins maps them to the library's where they differ.
    Delays, transitions, energies, setup and hold are the largest over the groups of an arc. Setup and
    hold take the same edge on both pins. hidden are the inputs whose energy without an output change is given.
    """
    pins = pins or {}
    cell = library.cell(name)
    time, capacitance = library.time_scale(), library.capacitance_scale()
    slew = library.index_of_slew(edge / time)
    at = {"slew": slew, "load": load / capacitance}
    rows = {}

    for related, output in arcs:
        theirs_related, theirs_output = pins.get(related, related), pins.get(output, output)
        found = library.timing(cell, theirs_output, theirs_related)
        groups = [group for group in found if group.timing_type() not in liberty.DISABLE_TIMING]
        if not groups:
            raise DatasheetError(f"{cell.where()}: {name} has no timing arc from {theirs_related} to {theirs_output}")
        disables = [group for group in found if group.timing_type() in liberty.DISABLE_TIMING]
        edges = ("rise", "fall")
        # an enable arc gives only the edges that its output makes
        if all(group.timing_type() in liberty.ENABLE_TIMING for group in groups):
            edges = tuple(edge for edge in edges if all(group.subgroups(f"cell_{edge}") for group in groups))
        for edge in edges:
            value = largest([library.table(group, f"cell_{edge}").at(**at) for group in groups], f"cell_{edge}")
            rows[(f"{related} to {output}, {edge} delay", "ps")] = value * time * 1000
        for edge in edges:
            value = largest([library.table(group, f"{edge}_transition").at(**at) for group in groups],
                            f"{edge}_transition")
            rows[(f"{related} to {output}, {edge} transition", "ps")] = library.slew_of_index(value) * time * 1000
        powers = library.internal_power(cell, theirs_output, theirs_related)
        if not powers:
            raise DatasheetError(f"{cell.where()}: {name} has no internal_power of {theirs_output} "
                                 f"related to {theirs_related}")
        energy = largest([sum(library.table(group, f"{edge}_power").at(**at) for edge in edges)
                          for group in powers], "internal energy")
        label = "internal energy, rise plus fall" if len(edges) == 2 else f"internal energy, {edges[0]}"
        rows[(f"{related} to {output}, {label}", "fJ")] = energy * library.energy_scale() * 1000
        if disables:
            value = largest([library.table(group, kind).at(**at) for group in disables
                             for kind in ("cell_rise", "cell_fall") if group.subgroups(kind)], "disable delay")
            rows[(f"{related} to {output}, disable delay", "ps")] = value * time * 1000

    for pin in hidden:
        groups = input_energy(library, cell, pins.get(pin, pin))
        if not groups:
            raise DatasheetError(f"{cell.where()}: {name} has no internal_power of {pins.get(pin, pin)} alone")
        energy = largest([library.table(group, "rise_power").at(slew) + library.table(group, "fall_power").at(slew)
                          for group in groups], "internal energy")
        rows[(f"{pin} alone, internal energy, rise plus fall", "fJ")] = energy * library.energy_scale() * 1000

    for constrained, related, timing_type in constraints:
        theirs_constrained, theirs_related = pins.get(constrained, constrained), pins.get(related, related)
        groups = library.constraints(cell, theirs_constrained, theirs_related, timing_type)
        if not groups:
            raise DatasheetError(f"{cell.where()}: {name} has no {timing_type} of {theirs_constrained} "
                                 f"to {theirs_related}")
        check, edge_name = timing_type.split("_")
        for kind, label in (("rise_constraint", "rising"), ("fall_constraint", "falling")):
            value = largest([library.table(group, kind).at(related=slew, constrained=slew) for group in groups], kind)
            rows[(f"{constrained} {check} to {related} {edge_name}, {constrained} {label}", "ps")] = \
                value * time * 1000

    for pin in inputs:
        group = library.pin(cell, pins.get(pin, pin))
        rows[(f"{pin} capacitance", "fF")] = group.number("capacitance") * capacitance * 1000

    states = cell.subgroups("leakage_power")
    if states:
        leakage = sum(group.number("value") for group in states) / len(states)
    elif cell.has("cell_leakage_power"):
        leakage = cell.number("cell_leakage_power")
    else:
        raise DatasheetError(f"{cell.where()}: {name} has no leakage")
    rows[("Leakage, mean over input states", "pW")] = leakage * library.leakage_scale() * 1000
    return rows


def number(value):
    if value == 0:
        return "0"
    digits = max(0, 2 - int(f"{abs(value):e}".split("e")[1]))
    return f"{value:.{digits}f}"


# layout

def draw(gds, name, png):
    import klayout.lay as lay

    gds = Path(gds)
    if not gds.is_file():
        raise DatasheetError(f"{gds}: no layout to draw")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DatasheetError("PDK_ROOT is not set, so the layer colours cannot be found")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(Path(root) / LAYER_PROPERTIES))
    cellview = view.active_cellview()
    if not cellview.layout().has_cell(name):
        raise DatasheetError(f"{gds}: no cell {name}")
    cellview.cell = cellview.layout().cell(name)
    box = cellview.cell.dbbox()
    view.max_hier()
    view.zoom_fit()
    height = 800
    png = Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), max(200, round(height * box.width() / box.height())), height)
    return png


# pages

def bench_rows(config, name):
    try:
        data = configuration.read(config)
    except configuration.ConfigError as error:
        raise DatasheetError(str(error)) from None
    benches = [entry["bench"] for entry in data.get("cell", []) if entry.get("name") == name and entry.get("bench")]
    rows = []
    for bench in benches:
        for spec in data.get("spec", []):
            if spec["figure"].startswith(f"{bench}."):
                rows.append((spec["name"], spec.get("about", ""), limit_text(spec)))
    return benches, rows


def own_vectors(config, name):
    try:
        data = configuration.read(config)
    except configuration.ConfigError as error:
        raise DatasheetError(str(error)) from None
    return [step for entry in data.get("cell", []) if entry.get("name") == name for step in entry.get("vectors", [])]


def limit_text(spec):
    return " and ".join(f"{word} {spec[word]:g} {spec.get('unit', '')}".rstrip() for word in ("min", "max") if word in spec)


def spec_rows(config, name):
    """Rows whose testbench must hold the cell."""
    try:
        data = configuration.read(config)
    except configuration.ConfigError as error:
        raise DatasheetError(str(error)) from None
    return [(spec["name"], spec.get("about", ""), limit_text(spec)) for spec in data.get("spec", [])
            if spec.get("cell") == name]


class Sources:
    def __init__(self, ours, kit, config=CONFIG, lef=LEF, records=clocking.RECORDS, pull_up=None,
                 runs=PULL_UP_RUNS, corners=None):
        """corners maps each column of ours to its Corner; by default the configured corner that each
        Liberty names as its default_operating_conditions."""
        self.records = records
        self.pull_up = PULL_UP_BENCHES if pull_up is None else pull_up
        self.runs = Path(runs)
        self.corners = corners
        self.ours = {corner: liberty.Library(path, whole=True) for corner, path in ours.items()}
        self.kit_paths = {corner: Path(path) for corner, path in kit.items()}
        for corner, path in self.kit_paths.items():
            if not path.is_file():
                raise DatasheetError(f"{path}: no such Liberty file")
        self.kit = {}
        self.config = config
        self.lef = Path(lef)

    def kit_library(self, corner):
        if corner not in self.kit:
            self.kit[corner] = liberty.Library(self.kit_paths[corner])
        return self.kit[corner]

    def corner(self, column):
        if self.corners is not None:
            if column not in self.corners:
                raise DatasheetError(f"no corner given for the {column} column")
            return self.corners[column]
        library = self.ours[column]
        wanted = library.header.text("default_operating_conditions")
        try:
            known = configured_corners(self.config)
        except CornerError as error:
            raise DatasheetError(str(error)) from None
        found = [corner for corner in known if corner.name == wanted]
        if not found:
            raise DatasheetError(f"{library.path}: its operating conditions {wanted} are no corner of {self.config}")
        return found[0]


def page(name, spec, sources):
    try:
        width, height, lef_pins = read_macro(sources.lef / f"{name}.lef", name)
    except LefError as error:
        raise DatasheetError(str(error)) from None
    characterised = [corner for corner, library in sources.ours.items() if library.has_cell(name)]
    if characterised and len(characterised) != len(sources.ours):
        raise DatasheetError(f"{name} is in the Liberty of {', '.join(characterised)} only")
    lines = [f".. written by {COMMAND}", "", name, "=" * len(name), ""]
    summary = spec.summary[:1].upper() + spec.summary[1:] if spec.summary else name
    lines += [f"{summary}.", ""]

    if spec.logic and spec.three_state:
        lines += table(["Output", "Function", "High impedance"],
                       [(output, f"``{spec.logic[output]}``", f"``{spec.three_state[output]}``")
                        for output in spec.outputs()])
        lines += [""]
    elif spec.logic:
        lines += table(["Output", "Function"], [(output, f"``{spec.logic[output]}``") for output in spec.outputs()])
        lines += [""]
    if spec.pull_up:
        lines += paragraph(" ".join(f"{output} is a weak 1, which any driven 0 overrides." for output in spec.pull_up))
    if spec.latch:
        enable, data = spec.latch
        lines += table(["State", "Written", "From"], [(STATE, f"while {enable} = 1", data)]) + [""]

    lines += ["Pins", "----", ""]
    # a lattice cell may carry VGND alone
    supplies = [pin for pin in SUPPLIES if spec.row or pin in lef_pins]
    pins = [*spec.pins, *supplies]
    missing = [pin for pin in pins if pin not in lef_pins]
    if missing:
        raise DatasheetError(f"{sources.lef / f'{name}.lef'}: no pin {', '.join(missing)} in {name}")
    corners = list(sources.ours) if characterised and spec.inputs() else []
    header = ["Pin", "Direction", "Layer", *(f"C {corner} (fF)" for corner in corners)]
    rows = []
    for pin in pins:
        direction = spec.pins.get(pin, "INOUT").lower()
        capacitances = []
        for corner in corners:
            library = sources.ours[corner]
            if direction == "input" or pin in spec.three_state:
                value = library.pin(name, pin).number("capacitance") * library.capacitance_scale() * 1000
                capacitances.append(number(value))
            else:
                capacitances.append("")
        rows.append((pin, direction, lef_pins[pin], *capacitances))
    lines += table(header, rows) + [""]

    lines += ["Size", "----", "",
              *paragraph(f"The cell is {width:g} x {height:g} um, an area of {width * height:.3f} um^2, as its "
                         "LEF gives."),
              *paragraph(f"A picture of the layout is drawn into ``{PICTURES}/{name}.png`` by ``{COMMAND}``, "
                         "and is not committed.")]

    if characterised:
        lines += figures_section(name, spec, sources)
        rows = spec_rows(sources.config, name)
        if rows:
            lines += ["Specification", "-------------", "",
                      *paragraph("Testbenches that hold the cell are judged against these rows at every sign-off "
                                 "corner."),
                      *table(["Row", "Figure", "Limit"], rows), ""]
        if spec.pull_up:
            lines += pull_up_section(name, sources)
    elif spec.pins:
        benches, rows = bench_rows(sources.config, name)
        steps = own_vectors(sources.config, name)
        rows += [row for row in spec_rows(sources.config, name) if row not in rows]
        if not rows and not steps:
            raise DatasheetError(f"{name} has signal pins, but neither a Liberty cell, nor bench rows, nor vectors")
        if benches:
            text = f"The cell has no Liberty model. It is judged by the bench {', '.join(benches)} against these rows."
        else:
            text = (f"The cell has no Liberty model. signoff's logic check drives its extracted netlist with the "
                    f"cell's own {len(steps)} vectors and compares the outputs with its Verilog model.")
            if rows:
                text += " Testbenches that hold the cell are judged against these rows at every sign-off corner."
        if spec.function == "rom_slice":
            text += " " + ROM_PHASES
        lines += ["Specification", "-------------", "", *paragraph(text)]
        if rows:
            lines += [*table(["Row", "Figure", "Limit"], rows), ""]
    if name in clocking.PHASES:
        lines += clock_section(name, sources.records)
    return "\n".join(lines).rstrip() + "\n"


def clock_section(name, folder):
    try:
        run, phases = clocking.read_record(name, folder)
    except clocking.ClockingError as error:
        raise DatasheetError(str(error)) from None
    corners = list(phases)
    figures = [figure for figure, _ in clocking.PHASES[name]]
    rows = [(clocking.LABELS[figure], *(f"{phases[corner][figure]:.3f}" for corner in corners)) for figure in figures]
    return ["Clock", "-----", "",
            *paragraph(f"The least CLK phases of the slice on its extracted netlist, from the sign-off run of commit "
                       f"{run}. The low time is the shortest low phase, with the address moving as CLK falls after an "
                       f"evaluation, at which every access of the setup testbench still reads right. The high time is "
                       f"the slowest Y valid after CLK rises plus the setup of xl_latq_1, in which G can open as Y "
                       f"becomes valid and close with CLK a setup later."),
            *table(["Phase", *corners], rows), ""]


def pull_up_figures(bench, corners, folder):
    """The bench's figures at each corner (column -> Corner), each run in its own folder under folder."""
    path = Path(bench.path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no pull-up testbench")
    deck = path.read_text()
    names = [name for name, _, _ in PULL_UP_ROWS]
    columns = {}
    for column, corner in corners.items():
        try:
            found = bench_run.run(deck, corner, bench.netlists, Path(folder) / corner.name, expected=names)
        except bench_run.BenchError as error:
            raise DatasheetError(f"{path} at {corner.name}: {error}") from None
        if not 0 <= found["x_low_v"] <= corner.vdd:
            raise DatasheetError(f"{path} at {corner.name}: x_low_v {found['x_low_v']:g} V lies outside the "
                                 f"supply, 0 to {corner.vdd:g} V")
        for name in names[1:]:
            if found[name] <= 0:
                raise DatasheetError(f"{path} at {corner.name}: {name} {found[name]:g} is not positive")
        columns[column] = found
    return columns


def pull_up_section(name, sources):
    if name not in sources.pull_up:
        raise DatasheetError(f"{name} has a pull-up output, but no pull-up testbench")
    bench = sources.pull_up[name]
    corners = {column: sources.corner(column) for column in sources.ours}
    columns = pull_up_figures(bench, corners, sources.runs)
    stems = [Path(netlist).stem for netlist in bench.netlists]
    netlists = ", ".join(stems[:-1]) + " and " + stems[-1] if len(stems) > 1 else "".join(stems)
    rows = [(label, unit, *(number(columns[column][figure]) for column in columns))
            for figure, label, unit in PULL_UP_ROWS]
    named = " and ".join(corner.name for corner in corners.values())
    text = (f"The load of a pseudo-NMOS gate over {bench.chain}, from the testbench ``{bench.path}`` on the "
            f"extracted netlists of {netlists}, run at {named} by ``{COMMAND}``. X low is the level of X with the "
            f"chain's gates on, and the supply current is the load's in that state. The rise time runs from the "
            f"chain's gates falling through VDD/2 to X at 90 % of VDD, with {bench.load_ff:g} fF on X. The chain "
            f"and the load are also given alone. The Liberty's leakage is that of X left at VDD, which draws none "
            f"of this current.")
    return ["Pull-up", "-------", "", *paragraph(text), *table(["Figure", "Unit", *columns], rows), ""]


def figures_section(name, spec, sources):
    corners = list(sources.ours)
    first = sources.ours[corners[0]]
    arcs = timing_arcs(first, first.cell(name))
    inputs = spec.inputs()
    if not arcs and not inputs and not first.cell(name).subgroups("leakage_power") \
            and not first.cell(name).has("cell_leakage_power"):
        return ["Figures", "-------", "", *paragraph("The Liberty cell holds only the area, as the cell has no "
                                                     "signal pins.")]
    for output in spec.logic:
        for related, _ in delay_paths(spec, output):
            if (related, output) not in arcs:
                raise DatasheetError(f"{first.cell(name).where()}: {name} has no timing arc from {related} to {output}")
    constraints = constraint_arcs(first.cell(name))
    if spec.latch:
        enable, data = spec.latch
        for timing_type in ("setup_falling", "hold_falling"):
            if (data, enable, timing_type) not in constraints:
                raise DatasheetError(f"{first.cell(name).where()}: {name} has no {timing_type} of {data} to {enable}")

    hidden = [pin for pin in inputs if input_energy(first, first.cell(name), pin)]
    columns = {corner: figures(sources.ours[corner], name, arcs, inputs, constraints=constraints, hidden=hidden)
               for corner in corners}
    header = ["Figure", "Unit", *(f"{corner}" for corner in corners)]
    kit_name = None
    if name in KIT_CELLS:
        kit_name, pins = KIT_CELLS[name]
        for corner in corners:
            columns[f"kit {corner}"] = figures(sources.kit_library(corner), kit_name, arcs, inputs, pins,
                                               constraints=constraints, hidden=hidden)
        header += [f"{kit_name.split('__')[-1]} {corner}" for corner in corners]
    beside = BESIDE.get(name)
    if beside:
        if cells.CELLS[beside].pins != spec.pins:
            raise DatasheetError(f"{beside} has the pins {cells.CELLS[beside].pins}, and {name} {spec.pins}")
        for corner in corners:
            columns[f"{beside} {corner}"] = figures(sources.ours[corner], beside, arcs, inputs,
                                                    constraints=constraints, hidden=hidden)
        header += [f"{beside} {corner}" for corner in corners]
    keys = list(columns[corners[0]])
    rows = [(label, unit, *(number(column[(label, unit)]) for column in columns.values())) for label, unit in keys]

    slew_ours = first.index_of_slew(EDGE / first.time_scale()) * first.time_scale()
    text = [f"The figures are read from the {' and '.join(library.name for library in sources.ours.values())} "
            f"libraries at an input ramp of {EDGE * 1000:g} ps from 20 % to 80 % of the swing and a load of "
            f"{LOAD * 1000:g} fF, by bilinear interpolation between the table points. "
            f"The transition values of these libraries are full-swing ramp times (slew_derate_from_library "
            f"{first.slew_measure()[2]:g}), so the ramp is the index value {slew_ours:.4g} ns in their tables."]
    if kit_name:
        kit = sources.kit_library(corners[0])
        slew_kit = kit.index_of_slew(EDGE / kit.time_scale()) * kit.time_scale()
        text.append(f"The nearest cell of the PDK is {kit_name}. Its libraries hold 20 % to 80 % times "
                    f"(slew_derate_from_library {kit.slew_measure()[2]:g}), so the same ramp is the index value "
                    f"{slew_kit:.4g} ns there.")
        if pins:
            text.append("Our " + ", and our ".join(f"{ours} is its {theirs}" for ours, theirs in pins.items()) + ".")
    if beside:
        text.append(f"The {beside} columns are that cell's figures from the same libraries at the same point.")
    text.append("Output transitions are given as 20 % to 80 % times in every column. The internal energy of "
                "an arc is the sum of its rise and fall energy. Where an arc has several timing or power "
                "groups, the largest value is given.")
    if hidden:
        text.append("The energy of an input alone is that of its edges while no output switches.")
    if constraints:
        text.append("Setup and hold are read with the same ramp on both pins, for a rising and a falling data "
                    "edge. A negative hold lets the data change that long before the enable edge.")
    if spec.latch:
        text.append(f"Leakage is the mean over the states of the inputs and of {STATE} {GMIN}")
    else:
        text.append(f"Leakage is the mean over the input states {GMIN}")
    return ["Figures", "-------", "", *paragraph(" ".join(text)), *table(header, rows), ""]


def index_page(names):
    lines = [f".. written by {COMMAND}", "", "Cell datasheets", "===============", "",
             "Each page is generated from the Liberty at tt and ss, the LEF and the layout.", "",
             ".. toctree::", "   :maxdepth: 1", ""]
    lines += [f"   {name}" for name in names]
    return "\n".join(lines) + "\n"


def write_all(ours=None, kit=None, config=CONFIG, lef=LEF, gds=GDS, doc=DOC, pictures=PICTURES, specs=None):
    specs = cells.CELLS if specs is None else specs
    sources = Sources(ours or OURS, kit or {corner: kit_path(corner) for corner in KIT}, config, lef)
    doc = Path(doc)
    doc.mkdir(parents=True, exist_ok=True)
    written = []
    for name, spec in specs.items():
        path = doc / f"{name}.rst"
        path.write_text(page(name, spec, sources))
        written.append(path)
        written.append(draw(Path(gds) / f"{name}.gds", name, Path(pictures) / f"{name}.png"))
    index = doc / "index.rst"
    index.write_text(index_page(list(specs)))
    written.append(index)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--tt", default=OURS["tt"])
    parser.add_argument("--ss", default=OURS["ss"])
    parser.add_argument("--doc", default=DOC)
    parser.add_argument("--pictures", default=PICTURES)
    parser.add_argument("--lef", default=LEF)
    args = parser.parse_args(argv)
    try:
        for path in write_all({"tt": args.tt, "ss": args.ss}, lef=args.lef, doc=args.doc, pictures=args.pictures):
            print(path)
    except (DatasheetError, liberty.LibertyError) as error:
        raise SystemExit(f"{COMMAND}: {error}") from None


if __name__ == "__main__":
    main()
