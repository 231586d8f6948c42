"""A testbench run outside signoff, for the sweeps and cross-checks that change a netlist before simulating it.
The deck is the one that signoff runs: the models of the corner and the given netlists go after its title line.
BSIM4's parameter check stays on, so that a size where the kit's model breaks stops the run."""

import math
import re
from pathlib import Path

from exlatt.characterize import cell as characterizer
from exlatt.characterize.corners import Corner

# meas lines may end in the time of the extreme or the window
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)(?:\s+(?:at|from|to)\s*=\s*\S+)*\s*$")


class BenchError(Exception):
    pass


def deck_with_models(deck, corner, netlists):
    lines = deck.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise BenchError("a testbench starts with its title line")
    missing = [str(path) for path in netlists if not Path(path).is_file()]
    if missing:
        raise BenchError(f"no netlist {missing[0]}: run make extract first")
    head = [lines[0], *corner.model_lines(), *(f".include {Path(path).resolve()}" for path in netlists)]
    return "\n".join(head + lines[1:]) + "\n"


def figures(log, expected=()):
    """Every 'name = number' line of a run's log, the last value of each name; an expected name that is
    missing, or printed with something other than a finite number, is an error."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            if name in expected:
                raise BenchError(f"{name} is printed as {text!r}, not a number") from None
            continue
        if not math.isfinite(value):
            raise BenchError(f"{name} is printed as {text}")
        found[name] = value
    absent = [name for name in expected if name not in found]
    if absent:
        raise BenchError(f"the run prints no {', '.join(absent)}")
    return found


def run(deck, corner, netlists, folder, expected=()):
    if not isinstance(corner, Corner):
        raise BenchError(f"{corner!r} is not a corner")
    text = deck_with_models(deck, corner, netlists)
    try:
        log = characterizer.run_ngspice(Path(folder), text, model_check=True)
    except characterizer.CharacterizeError as error:
        raise BenchError(str(error)) from None
    return figures(log, expected)
