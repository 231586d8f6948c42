"""Least clock phases of a slice, taken from the specification values of one signoff run and kept in a small
TOML record that the datasheet reads."""

import argparse
import csv
import math
import re
import tomllib
from pathlib import Path

COMMAND = "python3 -m exlatt.views.clocking"
VALUES = "build/signoff/exlatt/spec/values.csv"
RECORDS = Path(__file__).resolve().parents[2] / "doc" / "generated"
CORNERS = ("tt_025C_1v80", "ss_100C_1v60")

# slice -> (figure name in the record, specification row) for each least phase
PHASES = {
    "xl_slice_paper": (("least_clk_high_ns", "slice_paper_clk_high"), ("least_clk_low_ns", "slice_paper_clk_low")),
}
LABELS = {"least_clk_high_ns": "least CLK high time (ns)", "least_clk_low_ns": "least CLK low time (ns)"}


class ClockingError(Exception):
    pass


def read_values(path):
    """(row, corner) -> value of the extracted netlists' runs in signoff's values.csv."""
    path = Path(path)
    if not path.is_file():
        raise ClockingError(f"{path}: no such file")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"row", "where", "value", "netlist"} - set(reader.fieldnames or ())
        if missing:
            raise ClockingError(f"{path}: no column {', '.join(sorted(missing))}")
        for line, entry in enumerate(reader, start=2):
            if entry["netlist"] != "layout":
                continue
            try:
                value = float(entry["value"])
            except (TypeError, ValueError):
                raise ClockingError(f"{path}:{line}: {entry['row']} at {entry['where']} has the value "
                                    f"{entry['value']!r}") from None
            if not math.isfinite(value):
                raise ClockingError(f"{path}:{line}: {entry['row']} at {entry['where']} is {entry['value']}")
            key = (entry["row"], entry["where"])
            if key in values and values[key] != value:
                raise ClockingError(f"{path}:{line}: {entry['row']} at {entry['where']} has two values")
            values[key] = value
    return values


def record(cell, values, run):
    if cell not in PHASES:
        raise ClockingError(f"{cell} has no clock phases to record")
    if not re.fullmatch(r"[0-9a-f]{7,40}", run):
        raise ClockingError(f"the run {run!r} is not a commit")
    lines = [f"# written by {COMMAND} from signoff's values of the run of commit {run}", f'run = "{run}"']
    for corner in CORNERS:
        lines += ["", f"[{corner}]"]
        for figure, row in PHASES[cell]:
            if (row, corner) not in values:
                raise ClockingError(f"the values hold no {row} at {corner}")
            lines.append(f"{figure} = {values[(row, corner)]:.3f}")
    return "\n".join(lines) + "\n"


def read_record(cell, folder=RECORDS):
    """The run and, by corner, the least phases of a slice, from its committed record."""
    path = Path(folder) / f"{cell}_clock.toml"
    if not path.is_file():
        raise ClockingError(f"{path}: no record of {cell}'s clock phases")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ClockingError(f"{path}: {error}") from None
    run = data.get("run")
    if not isinstance(run, str) or not run:
        raise ClockingError(f"{path}: no run")
    phases = {}
    for corner in CORNERS:
        entry = data.get(corner)
        if not isinstance(entry, dict):
            raise ClockingError(f"{path}: no [{corner}]")
        phases[corner] = {}
        for figure, _ in PHASES[cell]:
            value = entry.get(figure)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise ClockingError(f"{path}: [{corner}] has no number {figure}")
            phases[corner][figure] = float(value)
    return run, phases


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("run", help="the commit that the signoff run was made on")
    parser.add_argument("--values", action="append", help=f"signoff's values.csv, once or more (default {VALUES})")
    parser.add_argument("--out", default=RECORDS)
    args = parser.parse_args(argv)
    try:
        values = {}
        for path in args.values or [VALUES]:
            for key, value in read_values(path).items():
                if key in values and values[key] != value:
                    raise ClockingError(f"{path}: {key[0]} at {key[1]} differs from an earlier file")
                values[key] = value
        for cell in PHASES:
            path = Path(args.out) / f"{cell}_clock.toml"
            path.write_text(record(cell, values, args.run))
            print(path)
    except ClockingError as error:
        raise SystemExit(f"{COMMAND}: {error}") from None


if __name__ == "__main__":
    main()
