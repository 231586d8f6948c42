"""Characterisation of a level-sensitive latch: D to Q while open, enable to Q, setup and hold of the data to the
closing edge, hidden energy of both inputs, and leakage in every stored state."""

import dataclasses
import itertools
import math
from pathlib import Path

import numpy as np

from exlatt.characterize import cell as characterised, deck, measure

# the constraint grid is every other point of the delay grid's transitions
CONSTRAINT_POINTS = (0, 2, 4)

# first bracket of a search (s), and the half width around the neighbour's result: a base and a share of the
# slowest edge of the two points, since the result moves by up to a third of an edge between grid points
FIRST_BRACKET = (-0.6e-9, 1.2e-9)
NEIGHBOUR_BASE = 0.1e-9
NEIGHBOUR_SHARE = 0.4
ITERATIONS = 11

# neither edge of a constraint run starts before this; at a step of 10 ps the setup came out 1 ps short of a
# 1 ps step's
CLOSING_LEAD = 0.1e-9
CONSTRAINT_SETTLE = 1.0e-9
CONSTRAINT_STEP = 2.5e-12
CONSTRAINT_LOAD = 0.002e-12

# a run passes while Q stays within this share of the supply from the level it must hold or take
PASS_SHARE = 0.1


# the enable run: levels of (enable, data) after each edge, and the edges whose energy is kept
ENABLE_SEQUENCE = (("enable", 0), ("data", 1), ("enable", 1), ("enable", 0), ("data", 0), ("enable", 1),
                   ("enable", 0), ("enable", 1))
Q_RISE_EDGE, Q_FALL_EDGE = 2, 5

# each edge of the enable run waits this much longer than a delay run's, because the inner nodes behind G
# settle after Q does: with the delay run's window, the tail of the edge that opens the latch fell into the
# window of the next edge, and the energy of G alone came out 1.4 times a separate run's at ss
ENABLE_SETTLE = 1.0e-9
HIDDEN_EDGES = {("enable", "fall"): 6, ("enable", "rise"): 7, ("data", "rise"): 1, ("data", "fall"): 4}
ENABLE_CAPACITANCE_EDGES = {"rise": 7, "fall": 6}


@dataclasses.dataclass
class Constraint:
    pin: str
    related: str
    timing_type: str    # setup_falling or hold_falling
    tables: dict        # rise_constraint, fall_constraint: ns, by related and constrained transition
    related_slews: tuple
    constrained_slews: tuple


# (data, enable, Q) of every leakage state: Q follows the data while open, and holds either level closed
STATES = ((0, 1, 0), (1, 1, 1), (0, 0, 0), (0, 0, 1), (1, 0, 0), (1, 0, 1))


def when(enable, data, output, state):
    levels = dict(zip((data, enable, output), state))
    return "&".join(name if levels[name] else f"!{name}" for name in (data, enable, output))


def leakage_runs(spec, corner):
    """Operating points of every state; a closed latch's inner node starts at the level that holds Q, since a
    transient would leave floating stack nodes far from their leakage balance for milliseconds."""
    enable, data = spec.latch
    runs = []
    for index, (data_level, enable_level, stored) in enumerate(STATES):
        params = deck.waveform(enable, enable_level * corner.vdd, [], 1e-10)
        params.update(deck.waveform(data, data_level * corner.vdd, [], 1e-10))
        params["nodeset"] = (1 - stored) * corner.vdd
        runs.append(deck.OperatingPoint(f"leak{index}", params))
    return runs


def enable_times(slew, load):
    """Start of each edge of the enable run, and the stop time."""
    times, start = [], characterised.SETTLE_BASE
    for _ in ENABLE_SEQUENCE:
        times.append(start)
        start += slew + characterised.settle_time(slew, load) + ENABLE_SETTLE
    return times, start


def enable_params(spec, corner, slew, load):
    enable, data = spec.latch
    times, stop = enable_times(slew, load)
    edges = {enable: [], data: []}
    for (pin, level), time in zip(ENABLE_SEQUENCE, times):
        edges[enable if pin == "enable" else data].append((time, level * corner.vdd))
    params = deck.waveform(enable, corner.vdd, edges[enable], slew)
    params.update(deck.waveform(data, 0, edges[data], slew))
    return params, times, stop


def constraint_search(spec, corner, kind, rising, related_slew, constrained_slew, label, neighbour=(),
                      step=None):
    """One setup or hold search. The data makes one edge (rising or not) near the enable's fall: before it by
    the setup, after which Q must have taken the new level, or after it by the hold, through which Q must keep
    the old one.

    The enable starts to close at CLOSING_LEAD plus the data edge plus the part of the separation by which
    the data edge comes first, so that the data edge never starts before CLOSING_LEAD and no run spends time
    on a quiet start."""
    enable, data = spec.latch
    output = spec.outputs()[0]
    old, new = (0, corner.vdd) if rising else (corner.vdd, 0)
    direction, target = (-1, new) if kind == "setup" else (1, old)
    lead = CLOSING_LEAD + constrained_slew
    closing = (lead, -direction / 2, 0.5)
    data_start = (lead + (related_slew - constrained_slew) / 2, direction / 2, 0.5)
    stop = (lead + related_slew + constrained_slew + CONSTRAINT_SETTLE, -direction / 2, 1.5)
    moving = {f"e1_{enable.lower()}": closing, f"e1_{data.lower()}": data_start, "stop": stop, "window": closing}

    params = deck.waveform(enable, corner.vdd, [(lead, 0)], related_slew)
    params.update(deck.waveform(data, old, [(data_start[0], new)], constrained_slew))
    params[f"cload_{output.lower()}"] = CONSTRAINT_LOAD
    high = target > corner.vdd / 2
    margin = PASS_SHARE * corner.vdd
    half_width = NEIGHBOUR_BASE + NEIGHBOUR_SHARE * max(related_slew, constrained_slew, *neighbour)
    return deck.Bisection(
        label, params, moving, step or CONSTRAINT_STEP, f"v({deck.node(output)})",
        "final" if kind == "setup" else ("min" if high else "max"), corner.vdd - margin if high else margin, high,
        first=() if neighbour else FIRST_BRACKET, half_width=half_width if neighbour else 0.0, iterations=ITERATIONS)


def snake(rows, columns):
    """Grid points in an order in which each one neighbours the one before."""
    order = []
    for row in range(rows):
        line = [(row, column) for column in range(columns)]
        order += line if row % 2 == 0 else line[::-1]
    return order


def constraint_runs(spec, corner, slews):
    runs, keys = [], []
    points = [slews[index] * 1e-9 for index in CONSTRAINT_POINTS]
    for kind, rising in itertools.product(("setup", "hold"), (True, False)):
        neighbour = ()
        for related, constrained in snake(len(points), len(points)):
            label = f"{kind}_{'rise' if rising else 'fall'}_{related}_{constrained}"
            runs.append(constraint_search(spec, corner, kind, rising, points[related], points[constrained],
                                          label, neighbour))
            keys.append((kind, rising, related, constrained, label))
            neighbour = (points[related], points[constrained])
    return runs, keys


def plan(spec, cell, corner, slews, loads):
    enable, data = spec.latch
    output = spec.outputs()[0]
    runs = leakage_runs(spec, corner)
    arcs = []
    for slew_index, load_index in itertools.product(range(len(slews)), range(len(loads))):
        slew, load = slews[slew_index] * 1e-9, loads[load_index] * 1e-12

        # data to Q while open
        hold = characterised.settle_time(slew, load)
        t1 = characterised.SETTLE_BASE
        t2 = t1 + slew + hold
        stop = t2 + slew + hold
        params = deck.waveform(enable, corner.vdd, [], slew)
        params.update(deck.waveform(data, 0, [(t1, corner.vdd), (t2, 0)], slew))
        params[f"cload_{output.lower()}"] = load
        label = f"{output}_{data}_{slew_index}_{load_index}".lower()
        probes = [f"v({deck.node(data)})", f"v({deck.node(output)})", f"i(vin_{data.lower()})", "i(vvpwr)"]
        step = max(min(slew / 25, 5e-12), 0.5e-12)
        runs.append(deck.Transient(label, params, stop, step, probes))
        arcs.append(("data", slew_index, load_index, label, (t1, t2, stop, slew, load)))

        # enable to Q
        params, times, stop = enable_params(spec, corner, slew, load)
        params[f"cload_{output.lower()}"] = load
        label = f"{output}_{enable}_{slew_index}_{load_index}".lower()
        probes = [f"v({deck.node(enable)})", f"v({deck.node(data)})", f"v({deck.node(output)})",
                  f"i(vin_{enable.lower()})", f"i(vin_{data.lower()})", "i(vvpwr)"]
        runs.append(deck.Transient(label, params, stop, step, probes))
        arcs.append(("enable", slew_index, load_index, label, (times, stop, slew, load)))

    searches, keys = constraint_runs(spec, corner, slews)
    return runs + searches, arcs, keys


def held(level, stored, vdd):
    """Raises unless an operating point left the output at the stored level."""
    if level is None:
        raise measure.MeasureError("no level in the log")
    if abs(level - stored * vdd) > characterised.SETTLED_SHARE * vdd:
        raise measure.MeasureError(f"the operating point holds {level:.4g} V, where the state is {stored}")


def search_result(echoed, label):
    """The pass end of one search, from the figures it echoed."""
    figures = {}
    for name in ("lopass", "hipass", "lo", "hi"):
        if f"{label}_{name}" not in echoed:
            raise measure.MeasureError(f"no {name} figure in the log")
        figures[name] = echoed[f"{label}_{name}"]
    if figures["lopass"] != 0 or figures["hipass"] != 1:
        raise measure.MeasureError(
            f"the bracket {figures['lo'] * 1e9:.4g} to {figures['hi'] * 1e9:.4g} ns holds no change from fail to "
            f"pass (low end {'passes' if figures['lopass'] else 'fails'}, high end "
            f"{'passes' if figures['hipass'] else 'fails'})")
    if not figures["lo"] < figures["hi"]:
        raise measure.MeasureError(f"the bracket ends {figures['lo']:.4g} and {figures['hi']:.4g} s are out of order")
    return figures["hi"]


def constraint_tables(spec, cell, corner, echoed, keys, slews):
    enable, data = spec.latch
    points = tuple(slews[index] for index in CONSTRAINT_POINTS)
    values = {}
    for kind, rising, related_index, constrained_index, label in keys:
        try:
            value = search_result(echoed, label)
        except measure.MeasureError as error:
            raise characterised.CharacterizeError(
                f"{cell} {kind} of {data} {'rising' if rising else 'falling'} to {enable} falling ({enable} "
                f"{points[related_index]} ns, {data} {points[constrained_index]} ns) at {corner.name}: {error}") from None
        table = values.setdefault((kind, rising), np.full((len(points), len(points)), math.nan))
        table[related_index, constrained_index] = value * 1e9
    constraints = []
    for kind in ("setup", "hold"):
        tables = {}
        for rising, name in ((True, "rise_constraint"), (False, "fall_constraint")):
            table = values.get((kind, rising))
            if table is None or np.isnan(table).any():
                raise characterised.CharacterizeError(f"{cell} {kind} of {data} at {corner.name}: {name} is incomplete")
            tables[name] = table.tolist()
        constraints.append(Constraint(data, enable, f"{kind}_falling", tables, points, points))
    return constraints


def window_energy(time, supply, vdd, start, end, switched, before, after):
    """Supply energy over one window, less the leakage before and after the switching time."""
    drawn = -vdd * measure.integral(time, supply, start, end)
    return drawn - before * (switched - start) - after * (end - switched)


def enable_figures(data, spec, vdd, times, stop, load, leak):
    """Delays, transitions and energies of one enable run, and the hidden energies and input charges."""
    enable, data_pin = spec.latch
    output = spec.outputs()[0]
    time = data["time"]
    wave = {pin: data[f"v({deck.node(pin)})"] for pin in (enable, data_pin, output)}
    current = {pin: data[f"i(vin_{pin.lower()})"] for pin in (enable, data_pin)}
    supply = data["i(vvpwr)"]

    level = {enable: 1, data_pin: 0}
    stored = 0
    ends = times[1:] + [stop]
    figures = {}
    for index, ((name, value), start, end) in enumerate(zip(ENABLE_SEQUENCE, times, ends)):
        pin = enable if name == "enable" else data_pin
        before = (level[data_pin], level[enable], stored)
        level[pin] = value
        if level[enable]:
            stored = level[data_pin]
        after = (level[data_pin], level[enable], stored)
        measure.settled(time, wave[output], end, stored * vdd, characterised.SETTLED_SHARE * vdd)
        rising = bool(value)
        input_time = measure.crossing(time, wave[pin], vdd / 2, rising, start, end)

        if index in (Q_RISE_EDGE, Q_FALL_EDGE):
            output_rising = index == Q_RISE_EDGE
            edge = "rise" if output_rising else "fall"
            output_time = measure.crossing(time, wave[output], vdd / 2, output_rising, start, end)
            figures[f"cell_{edge}"] = (output_time - input_time) * 1e9
            ramp = measure.transition(time, wave[output], vdd, output_rising, start, end,
                                      characterised.SLEW_LOW, characterised.SLEW_HIGH)
            figures[f"{edge}_transition"] = ramp / characterised.SLEW_DERATE * 1e9
            energy = window_energy(time, supply, vdd, start, end, output_time, leak[before], leak[after])
            if output_rising:
                energy -= load * vdd * vdd
            figures[f"{edge}_power"] = energy * 1e12
        else:
            if before[2] != after[2]:
                raise measure.MeasureError(f"Q changed on edge {index + 1}, which must leave it")
            energy = window_energy(time, supply, vdd, start, end, input_time, leak[before], leak[after])
            for (role, sense), edge_index in HIDDEN_EDGES.items():
                if edge_index == index:
                    figures[f"hidden_{role}_{sense}"] = energy * 1e12

        for sense, edge_index in ENABLE_CAPACITANCE_EDGES.items():
            if edge_index == index:
                charge = -measure.integral(time, current[enable], start, end)
                if (charge > 0) != (sense == "rise"):
                    raise measure.MeasureError(f"input charge {charge:.3g} C of {enable} has the wrong sign")
                figures[f"charge_{sense}"] = abs(charge) / vdd * 1e12
    return figures


def characterize(spec, cell, corner, netlist, folder, slews, loads):
    enable, data_pin = spec.latch
    output = spec.outputs()[0]
    if set(spec.inputs()) != {enable, data_pin} or len(spec.outputs()) != 1:
        raise characterised.CharacterizeError(f"{cell}: a latch has exactly its enable and data inputs and one output")
    ports = deck.subckt_ports(netlist, cell)
    runs, arcs, keys = plan(spec, cell, corner, slews, loads)
    if not spec.storage:
        raise characterised.CharacterizeError(f"{cell}: the cell table names no storage node of the latch")
    text = deck.deck_text(cell, corner, netlist, ports, spec.inputs(), spec.outputs(), runs,
                          characterised.SPICE_OPTIONS, spec.storage)
    log = characterised.run_ngspice(Path(folder), text)
    echoed = deck.echoed(log)

    def fail(what, error):
        return characterised.CharacterizeError(f"{cell} {what} at {corner.name}: {error}")

    # leakage
    leakage, leak = [], {}
    for index, state in enumerate(STATES):
        condition = when(enable, data_pin, output, state)
        label = f"leak{index}"
        if label not in echoed:
            raise fail(f"leakage {condition}", "no figure in the log")
        try:
            power = characterised.supply_leakage(echoed[label], corner.vdd)
        except measure.MeasureError as error:
            raise fail(f"leakage {condition}", error) from None
        try:
            held(echoed.get(f"{label}_{output.lower()}"), state[2], corner.vdd)
        except measure.MeasureError as error:
            raise fail(f"leakage {condition}", f"{output}: {error}") from None
        leak[state] = power
        leakage.append((condition, power * 1e9))

    # delay runs
    shape = (len(slews), len(loads))
    tables = {"data": {}, "enable": {}}
    hidden, charges = {}, {}
    for kind, slew_index, load_index, label, timing in arcs:
        related = data_pin if kind == "data" else enable
        what = f"arc {related} to {output} (slew {slews[slew_index]} ns, load {loads[load_index]} pF)"
        try:
            data = measure.read_wrdata(Path(folder) / f"{deck.MARK}_{label}.txt")
            if kind == "data":
                probes = [f"v({deck.node(data_pin)})", f"v({deck.node(output)})", f"i(vin_{data_pin.lower()})",
                          "i(vvpwr)"]
            else:
                probes = [f"v({deck.node(enable)})", f"v({deck.node(data_pin)})", f"v({deck.node(output)})",
                          f"i(vin_{enable.lower()})", f"i(vin_{data_pin.lower()})", "i(vvpwr)"]
            missing = [name for name in probes if name not in data]
            if missing:
                raise measure.MeasureError(f"no vector {missing[0]} in the waveform file")
            if kind == "data":
                t1, t2, stop, slew, load = timing
                waves = [(data["time"], data[name]) for name in probes]
                figures = characterised.arc_figures(waves, corner.vdd, True, t1, t2, stop, slew, load,
                                                    leak[(0, 1, 0)], leak[(1, 1, 1)])
            else:
                times, stop, slew, load = timing
                figures = enable_figures(data, spec, corner.vdd, times, stop, load, leak)
        except (measure.MeasureError, KeyError) as error:
            raise fail(what, error) from None
        for name, value in figures.items():
            if name.startswith("hidden_"):
                if load_index == 0:
                    hidden.setdefault(name, [math.nan] * len(slews))[slew_index] = value
            elif name.startswith("charge_"):
                if (slew_index, load_index) == characterised.CAPACITANCE_POINT:
                    charges.setdefault(related, {})[name] = value
            else:
                tables[kind].setdefault(name, np.full(shape, math.nan))[slew_index, load_index] = value

    result_arcs = []
    for kind, sense, timing_type in (("data", "positive_unate", "combinational"),
                                     ("enable", "non_unate", "rising_edge")):
        related = data_pin if kind == "data" else enable
        names = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")
        for name in names:
            if name not in tables[kind] or np.isnan(tables[kind][name]).any():
                raise fail(f"arc {related} to {output}", f"table {name} is incomplete")
        result_arcs.append(characterised.Arc(output, related, sense, {name: tables[kind][name].tolist()
                                                                      for name in names}, timing_type))
    for name, values in hidden.items():
        if any(math.isnan(item) for item in values):
            raise fail(f"hidden energy {name}", "table is incomplete")
    pin_power = {}
    for pin, role in ((enable, "enable"), (data_pin, "data")):
        pin_power[pin] = (hidden[f"hidden_{role}_rise"], hidden[f"hidden_{role}_fall"])
    capacitance = {}
    for pin in (enable, data_pin):
        found = charges.get(pin, {})
        if set(found) != {"charge_rise", "charge_fall"}:
            raise fail(f"capacitance of {pin}", "no input charge measured")
        capacitance[pin] = (found["charge_rise"], found["charge_fall"])

    constraints = constraint_tables(spec, cell, corner, echoed, keys, slews)
    devices = characterised.device_count(netlist)
    return characterised.Result(cell, corner.name, slews, loads, leakage, capacitance, result_arcs, devices,
                                constraints, pin_power)
