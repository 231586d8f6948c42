"""The ngspice deck of one cell at one corner: every run of the cell in one process."""

import dataclasses
import re
from pathlib import Path

SUPPLIES = {"VPWR": "{vdd}", "VGND": "0"}

# wrdata files and echoed figures carry this prefix, so that nothing else in the log is taken for one
MARK = "@xl"


class DeckError(Exception):
    pass


# every input source has this many edges; the ones a run leaves unused lie past its end
EDGES = 8
FAR = 1.0


@dataclasses.dataclass
class Transient:
    """One transient whose probes wrdata writes."""
    label: str
    params: dict
    stop: float
    max_step: float
    probes: list


@dataclasses.dataclass
class Bisection:
    """The least separation at which a cell passes, searched inside ngspice.

    At a separation x, each entry of moving, a parameter or one of the times stop and window, is set to
    base + linear * x + absolute * |x|. A run passes when the probe, its level at stop or its extreme from window
    to stop, lies beyond the threshold. The search starts from first, or from the pass end of the previous
    bisection widened by half_width on both sides, runs both ends, and halves the bracket a fixed number of times
    only if the low end fails and the high end passes.
    """
    label: str
    params: dict
    moving: dict        # name -> (base, linear, absolute)
    max_step: float
    probe: str
    test: str           # final, min or max
    threshold: float
    above: bool
    first: tuple = ()
    half_width: float = 0.0
    iterations: int = 12


@dataclasses.dataclass
class OperatingPoint:
    label: str
    params: dict


def subckt_ports(netlist, cell):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise DeckError(f"{cell}: no extracted netlist {netlist} (signoff extract writes it)")
    for line in netlist.read_text().splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == cell:
            return fields[2:]
    raise DeckError(f"{netlist}: no .subckt {cell}")


def node(pin):
    return f"n_{pin.lower()}"


def number(value):
    return f"{value:.6g}"


def waveform(pin, start, edges, slew):
    """Parameters of one input: its start level and up to EDGES ramps, each given as (start time, level)."""
    name = pin.lower()
    if len(edges) > EDGES:
        raise DeckError(f"input {pin}: {len(edges)} edges, where the deck has {EDGES}")
    params = {f"s_{name}": slew, f"l0_{name}": start}
    level, previous = start, 0.0
    for index in range(1, EDGES + 1):
        if index <= len(edges):
            time, level = edges[index - 1]
            if time <= previous:
                raise DeckError(f"input {pin}: edge {index} at {time:.4g} s starts before the previous one ends")
            previous = time + slew
        else:
            time = FAR + index * 1e-9
        params[f"e{index}_{name}"] = time
        params[f"l{index}_{name}"] = level
    return params


def source(pin):
    name = pin.lower()
    points = [f"0 {{l0_{name}}}"]
    for index in range(1, EDGES + 1):
        points.append(f"{{e{index}_{name}}} {{l{index - 1}_{name}}} {{e{index}_{name}+s_{name}}} {{l{index}_{name}}}")
    return f"vin_{name} {node(pin)} 0 pwl({' '.join(points)})"


def evaluation(search, variable):
    """Control lines that run the cell at the separation held in variable and set xl_pass to 1 or 0."""
    if "stop" not in search.moving or (search.test != "final" and "window" not in search.moving):
        raise DeckError(f"{search.label}: the search gives no stop or window time")
    moving = dict(search.moving)
    base, linear, absolute = moving["stop"]
    moving["end"] = (base + 4 * search.max_step, linear, absolute)
    lines = []
    for name, (base, linear, absolute) in moving.items():
        lines += [f"let xl_work = {number(base)} + ({number(linear)}) * ($" + variable + f") + ({number(absolute)})"
                  " * abs($" + variable + ")", f'set xl_{name} = "$&xl_work"']
    lines += [f"alterparam {name} = $xl_{name}" for name in moving if name not in ("stop", "end", "window")]
    lines += ["reset", f"tran {number(search.max_step / 4)} $xl_end 0 {number(search.max_step)}"]
    if search.test == "final":
        lines.append(f"meas tran xl_probe find {search.probe} at=$xl_stop")
    elif search.test in ("min", "max"):
        lines.append(f"meas tran xl_probe {search.test} {search.probe} from=$xl_window to=$xl_stop")
    else:
        raise DeckError(f"{search.label}: unknown test {search.test}")
    sense = ">" if search.above else "<"
    lines += [f"if xl_probe {sense} {number(search.threshold)}", "set xl_pass = 1", "else", "set xl_pass = 0", "end",
              "destroy all"]
    return lines


def bisection_lines(search):
    if search.first:
        low, high = search.first
        lines = [f"set xl_lo = {number(low)}", f"set xl_hi = {number(high)}", f"set xl_prev = {number(high)}"]
    else:
        width = number(search.half_width)
        lines = [f"let xl_work = $xl_prev - {width}", 'set xl_lo = "$&xl_work"',
                 f"let xl_work = $xl_prev + {width}", 'set xl_hi = "$&xl_work"']
    lines += evaluation(search, "xl_lo") + ["set xl_lopass = $xl_pass"]
    lines += evaluation(search, "xl_hi") + ["set xl_hipass = $xl_pass"]
    lines += ["if $xl_lopass eq 0", "if $xl_hipass eq 1", f"repeat {search.iterations}",
              "let xl_work = ($xl_lo + $xl_hi) / 2", 'set xl_mid = "$&xl_work"']
    lines += evaluation(search, "xl_mid")
    lines += ["if $xl_pass eq 1", 'set xl_hi = "$xl_mid"', "else", 'set xl_lo = "$xl_mid"', "end", "end",
              'set xl_prev = "$xl_hi"', "end", "end"]
    for name in ("lopass", "hipass", "lo", "hi"):
        lines.append(f'echo "{MARK} {search.label}_{name} $xl_{name}"')
    return lines


def forcing(output):
    """The source that drives a three-state output through the resistor rforce_OUTPUT."""
    return f"{output}_force"


def deck_text(cell, corner, netlist, ports, inputs, outputs, runs, spice_options, storage="", three_state=()):
    """With storage, the operating points start that inner node from the parameter nodeset, so that a run
    picks which of a latch's two states it solves. Each three-state output starts every transient at its
    parameter ic_OUTPUT, and has a source behind a resistor of rforce_OUTPUT, which stays open (1e20 ohm)
    except in the runs that hold the output, for its capacitance and its disable delay."""
    lines = [f"* characterisation of {cell} at {corner.name}", *corner.model_lines(), f".include {Path(netlist).resolve()}"]

    params = {"cside": 1e-15}
    if storage:
        params["nodeset"] = 0
    for pin in inputs:
        params.update(waveform(pin, 0, [], 1e-10))
    for pin in three_state:
        params.update(waveform(forcing(pin), 0, [], 1e-10))
        params[f"ic_{pin.lower()}"] = 0
        params[f"rforce_{pin.lower()}"] = 1e20
    lines.append(".param " + " ".join(f"{name}={number(value)}" for name, value in params.items()))

    unknown = [port for port in ports if port not in SUPPLIES and port not in inputs and port not in outputs]
    if unknown:
        raise DeckError(f"{cell}: ports {', '.join(unknown)} are neither supplies nor signal pins")
    lines.append(f"xdut {' '.join(node(port) for port in ports)} {cell}")
    if storage:
        lines.append(f".nodeset v(xdut.{storage.lower()})={{nodeset}}")
    for supply, level in SUPPLIES.items():
        lines.append(f"v{supply.lower()} {node(supply)} 0 {level}")
    for pin in inputs:
        lines.append(source(pin))
    for pin in outputs:
        lines.append(f"cload_{pin.lower()} {node(pin)} 0 {{cload_{pin.lower()}}}")
        lines.append(f".param cload_{pin.lower()}={{cside}}")
    for pin in three_state:
        if pin not in outputs:
            raise DeckError(f"{cell}: three-state pin {pin} is not an output")
        lines.append(f".ic v({node(pin)})={{ic_{pin.lower()}}}")
        lines.append(f"rforce_{pin.lower()} {node(pin)} {node(forcing(pin))} {{rforce_{pin.lower()}}}")
        lines.append(source(forcing(pin)))
    if spice_options:
        lines.append(f".option {spice_options}")

    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    current = {}
    for run in runs:
        changed = {name: value for name, value in run.params.items() if current.get(name) != value}
        for name, value in changed.items():
            lines.append(f"alterparam {name}={number(value)}")
        current.update(run.params)
        if isinstance(run, Bisection):
            lines += bisection_lines(run)
            continue
        lines.append("reset")
        if isinstance(run, Transient):
            # run a little past the last window, which ngspice may otherwise end a rounding short of
            lines.append(f"tran {number(run.max_step / 4)} {number(run.stop + 4 * run.max_step)} 0 {number(run.max_step)}")
            lines.append(f"wrdata {MARK}_{run.label}.txt {' '.join(run.probes)}")
        else:
            lines.append("op")
            lines.append("let supply_current = i(vvpwr)")
            lines.append(f'echo "{MARK} {run.label} $&supply_current"')
            for pin in outputs:
                lines.append(f"let output_level = v({node(pin)})")
                lines.append(f'echo "{MARK} {run.label}_{pin.lower()} $&output_level"')
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


ECHO = re.compile(rf"^{re.escape(MARK)} (\S+) (\S+)\s*$")


def echoed(log_text):
    """Figures echoed into the log, by label; a marked line that doesn't parse is an error."""
    figures = {}
    for number_, line in enumerate(log_text.splitlines(), start=1):
        if not line.startswith(MARK):
            continue
        match = ECHO.match(line)
        if not match:
            raise DeckError(f"log line {number_}: unparsed {line!r}")
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            raise DeckError(f"log line {number_}: {match.group(2)!r} is not a number") from None
    return figures
