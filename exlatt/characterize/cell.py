"""Characterisation of one cell at one corner: the runs, one ngspice process, and the figures."""

import dataclasses
import itertools
import math
import os
import subprocess
from pathlib import Path

import numpy as np

from exlatt.characterize import deck, logic, measure

SLEWS_NS = (0.015, 0.05, 0.15, 0.5, 1.5)
LOADS_PF = (0.0005, 0.002, 0.008, 0.032, 0.128)

# full-swing ramp time from the 20 % to 80 % time
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
SLEW_DERATE = SLEW_HIGH - SLEW_LOW

# pin capacitance is taken on this grid point
CAPACITANCE_POINT = (2, 0)

# window after each input edge, before the next one: time for a weak pull-up to charge the load
SETTLE_BASE = 0.5e-9
SETTLE_OHMS = 40e3
SETTLED_SHARE = 0.02

SPICE_OPTIONS = "method=gear reltol=1e-4"

# A supply current under this is the operating point's roundoff, not leakage: where no device has a bias across
# it, as in a tie or a head with every terminal at VPWR, the solution gives a few 1e-18 A of either sign. It is
# written as no leakage at all; any larger current must flow into the cell.
LEAKAGE_FLOOR = 1e-15


class CharacterizeError(Exception):
    pass


@dataclasses.dataclass
class Arc:
    output: str
    related: str
    sense: str
    tables: dict        # cell_rise, cell_fall, rise_transition, fall_transition, rise_power, fall_power: ns, pJ
    timing_type: str = "combinational"


@dataclasses.dataclass
class Result:
    cell: str
    corner: str
    slews: tuple
    loads: tuple
    leakage: list       # (when, nW)
    capacitance: dict   # pin -> (rise pF, fall pF)
    arcs: list
    devices: int
    constraints: list = dataclasses.field(default_factory=list)
    pin_power: dict = dataclasses.field(default_factory=dict)     # pin -> (rise, fall) energy by transition, pJ


def supply_leakage(current, vdd):
    """Leakage power from the current in the supply source, which is negative while the cell draws it."""
    if abs(current) < LEAKAGE_FLOOR:
        return 0.0
    power = -current * vdd
    if not power > 0:
        raise measure.MeasureError(f"supply current {current:.4g} A does not flow into the cell")
    return power


def settle_time(slew, load):
    return SETTLE_BASE + 2 * slew + SETTLE_OHMS * load


def device_count(netlist):
    return sum(1 for line in Path(netlist).read_text().splitlines() if line[:1].upper() == "X")


def plan(spec, cell, corner):
    """The runs of one cell at one corner, and what each measures."""
    slews, loads = SLEWS_NS, LOADS_PF
    inputs, outputs = spec.inputs(), spec.outputs()
    runs, measures = [], []

    states = list(itertools.product((0, 1), repeat=len(inputs)))
    for index, state in enumerate(states):
        params = {}
        for pin, level in zip(inputs, state):
            params.update(deck.waveform(pin, level * corner.vdd, [], slews[0] * 1e-9))
        runs.append(deck.OperatingPoint(f"leak{index}", params))
        measures.append(("leakage", tuple(zip(inputs, state)), f"leak{index}"))

    for output in outputs:
        function = spec.logic.get(output)
        if function is None:
            raise CharacterizeError(f"{cell}: output {output} has no function")
        for pin in inputs:
            items = logic.sensitizations(function, inputs, pin)
            if not items:
                continue
            for side_index, item in enumerate(items):
                for slew_index, load_index in itertools.product(range(len(slews)), range(len(loads))):
                    slew, load = slews[slew_index] * 1e-9, loads[load_index] * 1e-12
                    hold = settle_time(slew, load)
                    t1 = SETTLE_BASE
                    t2 = t1 + slew + hold
                    stop = t2 + slew + hold
                    params = {}
                    for other in outputs:
                        params[f"cload_{other.lower()}"] = load if other == output else loads[0] * 1e-12
                    for other, level in item.side:
                        params.update(deck.waveform(other, level * corner.vdd, [], slew))
                    params.update(deck.waveform(pin, 0, [(t1, corner.vdd), (t2, 0)], slew))
                    label = f"{output}_{pin}_{side_index}_{slew_index}_{load_index}".lower()
                    probes = [f"v({deck.node(pin)})", f"v({deck.node(output)})", f"i(vin_{pin.lower()})", "i(vvpwr)"]
                    runs.append(deck.Transient(label, params, stop, max(min(slew / 25, 5e-12), 0.5e-12), probes))
                    measures.append(("arc", (output, pin, side_index, item, slew_index, load_index,
                                             t1, t2, stop, slew, load), label))
    return runs, measures


def arc_figures(waves, vdd, positive, t1, t2, stop, slew, load, leak_low, leak_high):
    """Delays, transitions, energies and input charge of one pulse, as a dict keyed by Liberty table name."""
    pin_node, out_node, pin_current, supply = waves
    half = vdd / 2
    figures = {}
    edges = ((True, t1, t2), (False, t2, stop))
    for rising_input, start, end in edges:
        rising_output = rising_input == positive
        settled_target = vdd if rising_output else 0.0
        measure.settled(out_node[0], out_node[1], end, settled_target, SETTLED_SHARE * vdd)
        input_time = measure.crossing(pin_node[0], pin_node[1], half, rising_input, start, end)
        output_time = measure.crossing(out_node[0], out_node[1], half, rising_output, start, end)
        edge = "rise" if rising_output else "fall"
        figures[f"cell_{edge}"] = (output_time - input_time) * 1e9
        ramp = measure.transition(out_node[0], out_node[1], vdd, rising_output, start, end, SLEW_LOW, SLEW_HIGH)
        figures[f"{edge}_transition"] = ramp / SLEW_DERATE * 1e9

        # supply energy less leakage on each side of the output crossing and the load's charge
        drawn = -vdd * measure.integral(supply[0], supply[1], start, end)
        before, after = (leak_low, leak_high) if rising_input else (leak_high, leak_low)
        drawn -= before * (output_time - start) + after * (end - output_time)
        if rising_output:
            drawn -= load * vdd * vdd
        figures[f"{edge}_power"] = drawn * 1e12

        charge = -measure.integral(pin_current[0], pin_current[1], start, end)
        figures[f"charge_{'rise' if rising_input else 'fall'}"] = abs(charge) / vdd * 1e12
        if (charge > 0) != rising_input:
            raise measure.MeasureError(f"input charge {charge:.3g} C has the wrong sign for a "
                                       f"{'rising' if rising_input else 'falling'} input")
    return figures


def worst(tables):
    """Element by element, the largest of several tables of one shape."""
    if not tables:
        raise CharacterizeError("no table to take the worst of")
    shapes = {np.shape(table) for table in tables}
    if len(shapes) != 1:
        raise CharacterizeError(f"tables of different shapes {sorted(shapes)}")
    return np.max(np.array(tables, dtype=float), axis=0).tolist()


def run_ngspice(folder, deck_text, model_check=False):
    """model_check keeps BSIM4's parameter check on, so that a size where the kit's model breaks stops the run."""
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob(f"{deck.MARK}_*.txt"):
        stale.unlink()
    (folder / "deck.sp").write_text(deck_text)
    settings = ["set num_threads=1", *([] if model_check else ["set ng_nomodcheck"]), "set norefvalue", "set ngbehavior=hsa"]
    (folder / ".spiceinit").write_text("\n".join(settings) + "\n")
    environment = {**os.environ, "OMP_NUM_THREADS": "1"}
    completed = subprocess.run(["ngspice", "-b", "deck.sp", "-o", "run.log"], cwd=folder, env=environment,
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = (folder / "run.log").read_text() if (folder / "run.log").is_file() else ""
    errors = [line for line in (log + completed.stdout).splitlines() if line.lower().lstrip().startswith("error")]
    if completed.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit status {completed.returncode}"
        raise CharacterizeError(f"ngspice failed in {folder}: {detail}")
    return log


def characterize(spec, cell, corner, netlist, folder):
    """Runs one cell at one corner and returns its figures. Any failed run or missing figure raises."""
    if spec.latch:
        from exlatt.characterize import latch
        return latch.characterize(spec, cell, corner, netlist, folder, SLEWS_NS, LOADS_PF)
    if spec.three_state:
        from exlatt.characterize import three_state
        return three_state.characterize(spec, cell, corner, netlist, folder, SLEWS_NS, LOADS_PF)
    ports = deck.subckt_ports(netlist, cell)
    inputs, outputs = spec.inputs(), spec.outputs()
    slews, loads = SLEWS_NS, LOADS_PF
    runs, measures = plan(spec, cell, corner)
    devices = device_count(netlist)
    if devices == 0:
        if inputs or outputs:
            raise CharacterizeError(f"{cell} at {corner.name}: {netlist} holds no device, but the cell has signal pins")
        return Result(cell, corner.name, slews, loads, [], {}, [], devices)

    text = deck.deck_text(cell, corner, netlist, ports, inputs, outputs, runs, SPICE_OPTIONS)
    log = run_ngspice(Path(folder), text)
    echoed = deck.echoed(log)

    def fail(what, error):
        return CharacterizeError(f"{cell} {what} at {corner.name}: {error}")

    leakage, leak_power = [], {}
    for kind, key, label in measures:
        if kind != "leakage":
            continue
        if label not in echoed:
            raise fail(f"leakage {logic.when(key) or 'state'}", "no figure in the log")
        try:
            power = supply_leakage(echoed[label], corner.vdd)
        except measure.MeasureError as error:
            raise fail(f"leakage {logic.when(key)}", error) from None
        leak_power[key] = power
        leakage.append((logic.when(key), power * 1e9))

    arc_tables, senses, charges = {}, {}, {}
    for kind, key, label in measures:
        if kind != "arc":
            continue
        output, pin, side_index, item, slew_index, load_index, t1, t2, stop, slew, load = key
        what = f"arc {pin} to {output} (side {logic.when(item.side) or 'none'}, slew {slews[slew_index]} ns, " \
               f"load {loads[load_index]} pF)"
        try:
            data = measure.read_wrdata(Path(folder) / f"{deck.MARK}_{label}.txt")
            probes = [f"v({deck.node(pin)})", f"v({deck.node(output)})", f"i(vin_{pin.lower()})", "i(vvpwr)"]
            missing = [name for name in probes if name not in data]
            if missing:
                raise measure.MeasureError(f"no vector {missing[0]} in the waveform file")
            time = data["time"]
            waves = [(time, data[name]) for name in probes]
            low_state = tuple(sorted((*item.side, (pin, 0)), key=lambda pair: inputs.index(pair[0])))
            high_state = tuple(sorted((*item.side, (pin, 1)), key=lambda pair: inputs.index(pair[0])))
            figures = arc_figures(waves, corner.vdd, item.positive, t1, t2, stop, slew, load,
                                  leak_power[low_state], leak_power[high_state])
        except (measure.MeasureError, KeyError) as error:
            raise fail(what, error) from None
        tables = arc_tables.setdefault((output, pin), {}).setdefault(side_index, {})
        for name, value in figures.items():
            tables.setdefault(name, np.full((len(slews), len(loads)), math.nan))[slew_index, load_index] = value
        senses.setdefault((output, pin), {})[side_index] = item

    arcs = []
    for (output, pin), by_side in arc_tables.items():
        names = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")
        tables = {}
        for name in names:
            each = [by_side[side][name] for side in sorted(by_side)]
            if any(np.isnan(table).any() for table in each):
                raise fail(f"arc {pin} to {output}", f"table {name} is incomplete")
            tables[name] = worst(each)
        arcs.append(Arc(output, pin, logic.timing_sense(list(senses[(output, pin)].values())), tables))
        first = by_side[min(by_side)]
        point = CAPACITANCE_POINT
        previous = charges.get(pin)
        rise, fall = first["charge_rise"][point], first["charge_fall"][point]
        charges[pin] = (rise, fall) if previous is None else (max(previous[0], rise), max(previous[1], fall))

    for pin in inputs:
        if pin not in charges:
            raise CharacterizeError(f"{cell} at {corner.name}: input {pin} drives no arc, so its capacitance is not measured")
    return Result(cell, corner.name, slews, loads, leakage, charges, arcs, devices)
