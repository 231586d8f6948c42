"""The ngspice deck of one cell at one corner: every run of the cell in one process."""

import dataclasses
import re
from pathlib import Path

SUPPLIES = {"VPWR": "{vdd}", "VGND": "0"}

# wrdata files and echoed figures carry this prefix, so that nothing else in the log is taken for one
MARK = "@xl"


class DeckError(Exception):
    pass


@dataclasses.dataclass
class Transient:
    """One transient: the input pin makes a full pulse from its start level and back, the other inputs stay."""
    label: str
    params: dict
    stop: float
    max_step: float
    probes: list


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


def deck_text(cell, corner, netlist, ports, inputs, outputs, runs, spice_options):
    lines = [f"* characterisation of {cell} at {corner.name}", *corner.model_lines(), f".include {Path(netlist).resolve()}"]

    params = {"tslew": 1e-10, "t1": 1e-10, "t2": 1e-9, "cside": 1e-15}
    for pin in inputs:
        params[f"v0_{pin.lower()}"] = 0
        params[f"v1_{pin.lower()}"] = 0
    lines.append(".param " + " ".join(f"{name}={number(value)}" for name, value in params.items()))

    unknown = [port for port in ports if port not in SUPPLIES and port not in inputs and port not in outputs]
    if unknown:
        raise DeckError(f"{cell}: ports {', '.join(unknown)} are neither supplies nor signal pins")
    lines.append(f"xdut {' '.join(node(port) for port in ports)} {cell}")
    for supply, level in SUPPLIES.items():
        lines.append(f"v{supply.lower()} {node(supply)} 0 {level}")
    for pin in inputs:
        low, high = f"{{v0_{pin.lower()}}}", f"{{v1_{pin.lower()}}}"
        lines.append(f"vin_{pin.lower()} {node(pin)} 0 pwl(0 {low} {{t1}} {low} {{t1+tslew}} {high} "
                     f"{{t2}} {high} {{t2+tslew}} {low})")
    for pin in outputs:
        lines.append(f"cload_{pin.lower()} {node(pin)} 0 {{cload_{pin.lower()}}}")
        lines.append(f".param cload_{pin.lower()}={{cside}}")
    if spice_options:
        lines.append(f".option {spice_options}")

    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    current = {}
    for run in runs:
        changed = {name: value for name, value in run.params.items() if current.get(name) != value}
        for name, value in changed.items():
            lines.append(f"alterparam {name}={number(value)}")
        current.update(run.params)
        lines.append("reset")
        if isinstance(run, Transient):
            # run a little past the last window, which ngspice may otherwise end a rounding short of
            lines.append(f"tran {number(run.max_step / 4)} {number(run.stop + 4 * run.max_step)} 0 {number(run.max_step)}")
            lines.append(f"wrdata {MARK}_{run.label}.txt {' '.join(run.probes)}")
        else:
            lines.append("op")
            lines.append("let supply_current = i(vvpwr)")
            lines.append(f'echo "{MARK} {run.label} $&supply_current"')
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
