"""Characterisation of cells whose outputs are three-state: the enable arcs, the hidden energy of each input,
leakage in every input state, and the output's capacitance with its drivers off."""

import dataclasses
import itertools
import math
from pathlib import Path

import numpy as np

from exlatt.characterize import cell as characterised, deck, logic, measure

# a keeper alone pulls the output up with some ten microamps, so the window after an enabling edge is
# sized for the weakest driver of the cell, on the load and the output's own few femtofarads
SETTLE_OHMS = 600e3
SELF_LOAD = 5e-15

# hidden edges move no output, so their windows need only the input's own edge and its inner nodes
HIDDEN_SETTLE = 0.5e-9

# the output is ramped for its capacitance, and held for the disable runs, through this series resistance
FORCE_SLEW = 0.15e-9
FORCE_OHMS = 10.0
FORCE_SETTLE = 0.5e-9
FORCE_LOAD = 1e-18


# the disable delay runs to the point where the cell's current into the output, held at half the supply,
# has fallen to this share of its enabled value
DISABLE_SHARE = 0.5
DISABLE_SETTLE = 0.5e-9


@dataclasses.dataclass(frozen=True)
class Enable:
    output: str
    pin: str
    side: tuple         # ((pin, level), ...) of the other inputs
    enabling: int       # level of pin that drives the output
    value: int          # level that the output is driven to


def enables(spec, output):
    """Every input and state of the others in which the input alone turns the output's driver on and off."""
    condition = logic.parse(spec.three_state[output])
    function = logic.parse(spec.logic[output])
    inputs = spec.inputs()
    found = []
    for pin in inputs:
        others = [name for name in inputs if name != pin]
        for levels in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, levels))
            off = {level: logic.evaluate(condition, {**side, pin: level}) for level in (0, 1)}
            driven = [level for level in (0, 1) if not off[level]]
            if len(driven) == 2 and (logic.evaluate(function, {**side, pin: 0})
                                     != logic.evaluate(function, {**side, pin: 1})):
                raise characterised.CharacterizeError(
                    f"{output} follows {pin} while driven ({logic.when(tuple(side.items()))}), which this "
                    "characteriser does not measure")
            if len(driven) == 1:
                enabling = driven[0]
                value = int(logic.evaluate(function, {**side, pin: enabling}))
                found.append(Enable(output, pin, tuple(side.items()), enabling, value))
    if not found:
        raise characterised.CharacterizeError(f"no input turns the driver of {output} on or off")
    return found


def enable_times(slew, load):
    """Start of the enabling, disabling and second enabling edge, and the stop time."""
    first = characterised.SETTLE_BASE
    second = first + slew + characterised.SETTLE_BASE + 2 * slew + SETTLE_OHMS * (load + SELF_LOAD)
    third = second + slew + HIDDEN_SETTLE + 2 * slew
    stop = third + slew + HIDDEN_SETTLE + 2 * slew
    return (first, second, third), stop


def enable_run(item, corner, slew_index, load_index, slews, loads):
    slew, load = slews[slew_index] * 1e-9, loads[load_index] * 1e-12
    times, stop = enable_times(slew, load)
    disabling = 1 - item.enabling
    levels = (item.enabling, disabling, item.enabling)
    params = deck.waveform(item.pin, disabling * corner.vdd,
                           [(time, level * corner.vdd) for time, level in zip(times, levels)], slew)
    for other, level in item.side:
        params.update(deck.waveform(other, level * corner.vdd, [], slew))
    params[f"cload_{item.output.lower()}"] = load
    params[f"ic_{item.output.lower()}"] = (1 - item.value) * corner.vdd
    params[f"rforce_{item.output.lower()}"] = 1e20
    label = f"{item.output}_{item.pin}_{slew_index}_{load_index}".lower()
    probes = [f"v({deck.node(item.pin)})", f"v({deck.node(item.output)})", f"i(vin_{item.pin.lower()})", "i(vvpwr)"]
    step = max(min(slew / 25, 5e-12), 0.5e-12)
    return deck.Transient(label, params, stop, step, probes), (times, stop, slew, load)


def force_run(spec, output, corner):
    """The output driven from outside through a small resistance, with the cell's drivers off."""
    off = [state for state in itertools.product((0, 1), repeat=len(spec.inputs()))
           if logic.evaluate(logic.parse(spec.three_state[output]), dict(zip(spec.inputs(), state)))]
    state = off[0]
    params = {}
    for pin, level in zip(spec.inputs(), state):
        params.update(deck.waveform(pin, level * corner.vdd, [], FORCE_SLEW))
    first = characterised.SETTLE_BASE
    second = first + FORCE_SLEW + FORCE_SETTLE
    stop = second + FORCE_SLEW + FORCE_SETTLE
    params.update(deck.waveform(deck.forcing(output), 0, [(first, corner.vdd), (second, 0)], FORCE_SLEW))
    params[f"rforce_{output.lower()}"] = FORCE_OHMS
    params[f"cload_{output.lower()}"] = FORCE_LOAD
    params[f"ic_{output.lower()}"] = 0
    label = f"{output}_force".lower()
    probes = [f"v({deck.node(output)})", f"i(vin_{deck.forcing(output).lower()})"]
    return deck.Transient(label, params, stop, FORCE_SLEW / 25, probes), (first, second, stop)


def disable_run(item, corner, slew_index, slews):
    """The output held at half the supply through a small resistance while the input turns its driver off."""
    slew = slews[slew_index] * 1e-9
    start = characterised.SETTLE_BASE
    stop = start + slew + DISABLE_SETTLE + 2 * slew
    disabling = 1 - item.enabling
    params = deck.waveform(item.pin, item.enabling * corner.vdd, [(start, disabling * corner.vdd)], slew)
    for other, level in item.side:
        params.update(deck.waveform(other, level * corner.vdd, [], slew))
    params.update(deck.waveform(deck.forcing(item.output), corner.vdd / 2, [], slew))
    params[f"rforce_{item.output.lower()}"] = FORCE_OHMS
    params[f"cload_{item.output.lower()}"] = FORCE_LOAD
    params[f"ic_{item.output.lower()}"] = corner.vdd / 2
    label = f"{item.output}_{item.pin}_off_{slew_index}".lower()
    probes = [f"v({deck.node(item.pin)})", f"i(vin_{deck.forcing(item.output).lower()})"]
    step = max(min(slew / 25, 5e-12), 0.5e-12)
    return deck.Transient(label, params, stop, step, probes), (start, stop)


def disable_figures(data, item, vdd, timing):
    """Time from the input's midpoint to the fall of the cell's current into the held output, and the time in
    which that current falls between the library's slew thresholds, scaled as its transitions are."""
    start, stop = timing
    time = data["time"]
    pin_wave = data[f"v({deck.node(item.pin)})"]
    current = data[f"i(vin_{deck.forcing(item.output).lower()})"]
    enabled = measure.level_at(time, current, start)
    # the driver pushes current into the output towards the level it drives
    if (enabled > 0) != bool(item.value):
        raise measure.MeasureError(f"the enabled current {enabled:.3g} A into {item.output} has the wrong sign")
    rising_input = not item.enabling
    input_time = measure.crossing(time, pin_wave, vdd / 2, rising_input, start, stop)
    size = np.abs(current)
    released = measure.crossing(time, size, DISABLE_SHARE * abs(enabled), False, start, stop)
    remaining = abs(measure.level_at(time, current, stop))
    if remaining > DISABLE_SHARE * abs(enabled) / 5:
        raise measure.MeasureError(f"{remaining:.3g} A still flows into {item.output} at the end of the run")
    upper = measure.crossing(time, size, characterised.SLEW_HIGH * abs(enabled), False, start, stop)
    lower = measure.crossing(time, size, characterised.SLEW_LOW * abs(enabled), False, upper, stop)
    if not lower > upper:
        raise measure.MeasureError(f"the current into {item.output} falls from 80 % to 20 % in no time")
    return (released - input_time) * 1e9, (lower - upper) / characterised.SLEW_DERATE * 1e9


def leakage_runs(spec, corner):
    runs, states = [], []
    for index, state in enumerate(itertools.product((0, 1), repeat=len(spec.inputs()))):
        params = {}
        for pin, level in zip(spec.inputs(), state):
            params.update(deck.waveform(pin, level * corner.vdd, [], 1e-10))
        runs.append(deck.OperatingPoint(f"leak{index}", params))
        states.append((tuple(zip(spec.inputs(), state)), f"leak{index}"))
    return runs, states


def enable_figures(data, item, vdd, times, stop, load, leak):
    """Delay, transition and energy of the enabling edge, and the hidden energy and input charge of the
    disabling edge and of the second enabling edge, which finds the output already at its level."""
    time = data["time"]
    pin_wave = data[f"v({deck.node(item.pin)})"]
    output_wave = data[f"v({deck.node(item.output)})"]
    current = data[f"i(vin_{item.pin.lower()})"]
    supply = data["i(vvpwr)"]
    ends = (*times[1:], stop)
    rising_output = bool(item.value)
    edge = "rise" if rising_output else "fall"
    target = item.value * vdd
    disabling = 1 - item.enabling
    enabled_state = state_of(item, item.enabling)
    disabled_state = state_of(item, disabling)

    figures = {}
    for index, (start, end) in enumerate(zip(times, ends)):
        # a floating output moves with the coupling of the disabling edge, so it is judged only while driven
        if index != 1:
            measure.settled(time, output_wave, end, target, characterised.SETTLED_SHARE * vdd)
        level = item.enabling if index != 1 else disabling
        rising_input = bool(level)
        input_time = measure.crossing(time, pin_wave, vdd / 2, rising_input, start, end)
        drawn = -vdd * measure.integral(time, supply, start, end)
        before, after = (disabled_state, enabled_state) if index != 1 else (enabled_state, disabled_state)
        sense = "rise" if rising_input else "fall"
        if index == 0:
            output_time = measure.crossing(time, output_wave, vdd / 2, rising_output, start, end)
            figures[f"cell_{edge}"] = (output_time - input_time) * 1e9
            ramp = measure.transition(time, output_wave, vdd, rising_output, start, end,
                                      characterised.SLEW_LOW, characterised.SLEW_HIGH)
            figures[f"{edge}_transition"] = ramp / characterised.SLEW_DERATE * 1e9
            drawn -= leak[before] * (output_time - start) + leak[after] * (end - output_time)
            if rising_output:
                drawn -= load * vdd * vdd
            figures[f"{edge}_power"] = drawn * 1e12
        else:
            drawn -= leak[before] * (input_time - start) + leak[after] * (end - input_time)
            figures[f"hidden_{sense}"] = drawn * 1e12

        charge = -measure.integral(time, current, start, end)
        if (charge > 0) != rising_input:
            raise measure.MeasureError(f"input charge {charge:.3g} C of {item.pin} has the wrong sign")
        key = f"charge_{sense}"
        figures[key] = max(figures.get(key, 0.0), abs(charge) / vdd * 1e12)
    return figures


def state_of(item, level):
    return tuple(sorted((*item.side, (item.pin, level))))


def force_figures(data, output, vdd, timing):
    """Capacitance of the output with its drivers off, rising and falling, from the forcing source's charge."""
    first, second, stop = timing
    time = data["time"]
    current = data[f"i(vin_{deck.forcing(output).lower()})"]
    level = data[f"v({deck.node(output)})"]
    figures = {}
    for sense, start, end, target in (("rise", first, second, vdd), ("fall", second, stop, 0.0)):
        measure.settled(time, level, end, target, characterised.SETTLED_SHARE * vdd)
        charge = -measure.integral(time, current, start, end)
        if (charge > 0) != (sense == "rise"):
            raise measure.MeasureError(f"the charge {charge:.3g} C into {output} has the wrong sign")
        figures[sense] = abs(charge) / vdd * 1e12 - FORCE_LOAD * 1e12
    return figures


def characterize(spec, cell, corner, netlist, folder, slews, loads):
    inputs, outputs = spec.inputs(), spec.outputs()
    if set(spec.three_state) != set(outputs):
        raise characterised.CharacterizeError(f"{cell}: every output of a three-state cell needs its condition")
    ports = deck.subckt_ports(netlist, cell)

    runs, states = leakage_runs(spec, corner)
    enabled, disabled, forced = [], [], {}
    for output in outputs:
        items = enables(spec, output)
        for item in items:
            for slew_index, load_index in itertools.product(range(len(slews)), range(len(loads))):
                run, timing = enable_run(item, corner, slew_index, load_index, slews, loads)
                runs.append(run)
                enabled.append((item, slew_index, load_index, run.label, timing))
        for item in items:
            for slew_index in range(len(slews)):
                run, timing = disable_run(item, corner, slew_index, slews)
                runs.append(run)
                disabled.append((item, slew_index, run.label, timing))
        run, timing = force_run(spec, output, corner)
        runs.append(run)
        forced[output] = (run.label, timing)

    text = deck.deck_text(cell, corner, netlist, ports, inputs, outputs, runs, characterised.SPICE_OPTIONS,
                          three_state=outputs)
    log = characterised.run_ngspice(Path(folder), text)
    echoed = deck.echoed(log)

    def fail(what, error):
        return characterised.CharacterizeError(f"{cell} {what} at {corner.name}: {error}")

    # leakage
    leakage, leak = [], {}
    for state, label in states:
        condition = logic.when(state)
        if label not in echoed:
            raise fail(f"leakage {condition}", "no figure in the log")
        try:
            power = characterised.supply_leakage(echoed[label], corner.vdd)
        except measure.MeasureError as error:
            raise fail(f"leakage {condition}", error) from None
        for output in outputs:
            if logic.evaluate(logic.parse(spec.three_state[output]), dict(state)):
                continue
            level = echoed.get(f"{label}_{output.lower()}")
            expected = logic.evaluate(logic.parse(spec.logic[output]), dict(state)) * corner.vdd
            if level is None or abs(level - expected) > characterised.SETTLED_SHARE * corner.vdd:
                raise fail(f"leakage {condition}", f"{output} is at {level} V, where {expected:g} V is driven")
        leak[tuple(sorted(state))] = power
        leakage.append((condition, power * 1e9))

    # enable runs
    shape = (len(slews), len(loads))
    tables, hidden, charges = {}, {}, {}
    for item, slew_index, load_index, label, (times, stop, slew, load) in enabled:
        what = f"arc {item.pin} to {item.output} (slew {slews[slew_index]} ns, load {loads[load_index]} pF)"
        try:
            data = measure.read_wrdata(Path(folder) / f"{deck.MARK}_{label}.txt")
            figures = enable_figures(data, item, corner.vdd, times, stop, load, leak)
        except (measure.MeasureError, KeyError) as error:
            raise fail(what, error) from None
        for name, value in figures.items():
            if name.startswith("hidden_"):
                if load_index == 0:
                    hidden.setdefault(item.pin, {}).setdefault(name, [math.nan] * len(slews))[slew_index] = value
            elif name.startswith("charge_"):
                if (slew_index, load_index) == characterised.CAPACITANCE_POINT:
                    charges.setdefault(item.pin, {})[name] = value
            else:
                tables.setdefault((item.output, item.pin), {}).setdefault(
                    name, np.full(shape, math.nan))[slew_index, load_index] = value

    arcs = []
    for (output, pin), by_name in tables.items():
        for name, table in by_name.items():
            if np.isnan(table).any():
                raise fail(f"arc {pin} to {output}", f"table {name} is incomplete")
        # the sense of an enable arc is that of the edge which turns the driver on, whatever level it drives
        senses = {item.enabling == 1 for item in enables(spec, output) if item.pin == pin}
        sense = "positive_unate" if senses == {True} else "negative_unate" if senses == {False} else "non_unate"
        arcs.append(characterised.Arc(output, pin, sense, {name: table.tolist() for name, table in by_name.items()},
                                      "three_state_enable"))

    # disable runs hold the output, so the delay does not depend on the load
    delays = {}
    for item, slew_index, label, timing in disabled:
        what = f"disable {item.pin} to {item.output} (slew {slews[slew_index]} ns)"
        try:
            data = measure.read_wrdata(Path(folder) / f"{deck.MARK}_{label}.txt")
            figures = disable_figures(data, item, corner.vdd, timing)
        except (measure.MeasureError, KeyError) as error:
            raise fail(what, error) from None
        key = (item.output, item.pin, item.value, 1 - item.enabling)
        delays.setdefault(key, [(math.nan, math.nan)] * len(slews))[slew_index] = figures
    for (output, pin, value, disabling), by_slew in delays.items():
        if any(math.isnan(figure) for pair in by_slew for figure in pair):
            raise fail(f"disable {pin} to {output}", "table is incomplete")
        edge = "fall" if value else "rise"
        tables = {f"cell_{edge}": [[delay] * len(loads) for delay, _ in by_slew],
                  f"{edge}_transition": [[ramp] * len(loads) for _, ramp in by_slew]}
        arcs.append(characterised.Arc(output, pin, "positive_unate" if disabling else "negative_unate", tables,
                                      "three_state_disable"))

    pin_power, capacitance = {}, {}
    for pin in inputs:
        found = hidden.get(pin, {})
        if set(found) != {"hidden_rise", "hidden_fall"} or any(math.isnan(value) for values in found.values()
                                                               for value in values):
            raise fail(f"hidden energy of {pin}", "table is incomplete")
        pin_power[pin] = (found["hidden_rise"], found["hidden_fall"])
        charge = charges.get(pin, {})
        if set(charge) != {"charge_rise", "charge_fall"}:
            raise fail(f"capacitance of {pin}", "no input charge measured")
        capacitance[pin] = (charge["charge_rise"], charge["charge_fall"])

    for output, (label, timing) in forced.items():
        try:
            data = measure.read_wrdata(Path(folder) / f"{deck.MARK}_{label}.txt")
            figures = force_figures(data, output, corner.vdd, timing)
        except (measure.MeasureError, KeyError) as error:
            raise fail(f"capacitance of {output}", error) from None
        capacitance[output] = (figures["rise"], figures["fall"])

    devices = characterised.device_count(netlist)
    return characterised.Result(cell, corner.name, slews, loads, leakage, capacitance, arcs, devices,
                                pin_power=pin_power)
