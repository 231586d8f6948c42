"""The keeper's bounds for each head, from sweeps of its length in the netlists that signoff extracts for the gates
that the head serves: python3 -m exlatt.benches.keeper --run COMMIT writes doc/generated/keeper_sweep.rst."""

import argparse
import dataclasses
import re
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from exlatt import config as configuration
from exlatt.slice import gates
from exlatt.benches import gate as gate_benches, run
from exlatt.cells import head as head_cells
from exlatt.characterize import corners as corner_table

COMMAND = "python3 -m exlatt.benches.keeper"
ROOT = Path(__file__).resolve().parents[2]
CONFIG = ROOT / "signoff/exlatt.toml"
LIMITS = ROOT / "signoff/exlatt.limits.toml"
EXTRACTED = ROOT / "build/extracted"
BENCHES = ROOT / "benches"
RECORD = ROOT / "doc/generated/keeper_sweep.rst"

KEEPER_WIDTH = 0.42
DRAWN = {"xl_head_x1": head_cells.KEEPER_LENGTH, "xl_head_x2": head_cells.KEEPER_LENGTH_X2}

# the kit's ss model of pfet_01v8_hvt breaks at W = 0.42 um for L from about 0.4 to 0.6 um, so the sweep
# starts at 0.7 um; it ends at 6 um, because from about 7 um the same model stops on a negative pclm. Each head's
# drawn length is swept as well.
SWEEP_LENGTHS = (0.7, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0)

# rows that bound the keeper: the first two from below (it must be strong enough), the last from above
LOWER_KINDS = ("recovery", "noise")
UPPER_KINDS = ("contention",)

DEVICE = re.compile(r"^(x\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__pfet_01v8_hvt\b(.*)$", re.I)


class KeeperError(Exception):
    pass


def with_keeper_length(text, length):
    """The netlist with the keeper's length, and nothing else, changed. The keeper is the pfet_01v8_hvt from VPWR
    to X with its gate on Y."""
    lines = text.splitlines()
    found = []
    for index, line in enumerate(lines):
        match = DEVICE.match(line.strip())
        if match and match[3].lower() == "y" and "x" in (match[2].lower(), match[4].lower()):
            found.append(index)
    if len(found) != 1:
        raise KeeperError(f"the netlist holds {len(found)} keepers (pfet_01v8_hvt between X and VPWR, gate Y), not one")
    line = lines[found[0]]
    changed, count = re.subn(r"(\bl\s*=\s*)\S+", lambda match: f"{match[1]}{length:g}", line, flags=re.I)
    if count != 1:
        raise KeeperError(f"the keeper's line gives no single l=: {line!r}")
    lines[found[0]] = changed
    return "\n".join(lines) + "\n"


@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    low: float = None
    high: float = None

    @property
    def kind(self):
        return self.name.rsplit("_", 1)[-1]

    def holds(self, value):
        return (self.low is None or value >= self.low) and (self.high is None or value <= self.high)


def rows(names, config=CONFIG):
    """The spec rows named, with their limits, as the configuration states them."""
    try:
        by_name = configuration.spec_rows(config)
    except configuration.ConfigError as error:
        raise KeeperError(str(error)) from None
    result = []
    for name in names:
        entry = by_name.get(name)
        if entry is None:
            raise KeeperError(f"{config}: no row {name}")
        bench, _, figure = str(entry.get("figure", "")).partition(".")
        if not figure or ("min" not in entry and "max" not in entry):
            raise KeeperError(f"{config}: row {name} has no bench figure or no limit")
        result.append(Row(name, bench, figure, entry.get("min"), entry.get("max")))
    return result


def gate_rows(gate, config=CONFIG):
    """The gate's rows that bound the keeper, <name without xl_>_<kind>, leaving out those that it cannot have."""
    kept = gate_benches.rows_of(gate)[0]
    stem = gate.name.removeprefix("xl_")
    return rows([f"{stem}_{kind}" for kind in LOWER_KINDS + UPPER_KINDS if kind in kept], config)


@dataclasses.dataclass(frozen=True)
class Plan:
    """The gates that one head serves, each with its rows and its extracted netlist, and the lengths swept."""
    head: str
    gates: tuple        # (gate name, rows, netlist)
    lengths: tuple


def plans(heads=None, gate_table=None, config=CONFIG, extracted=EXTRACTED, benches=BENCHES):
    """A Plan for every head asked for (default: every head), from the gates of gate_table (default: the library's)
    whose margins are judged on their own netlists. A head that serves none of them, a missing netlist or a missing
    testbench is an error."""
    gate_table = gate_benches.judged(gate_table)
    heads = list(heads or gates.HEAD_RATINGS)
    unknown = [head for head in heads if head not in DRAWN]
    if unknown:
        raise KeeperError(f"no head called {', '.join(unknown)}")
    found = []
    for head in heads:
        served = [gate_table[name] for name in sorted(gate_table) if gate_table[name].head == head]
        if not served:
            raise KeeperError(f"{head} serves none of the swept gates ({', '.join(sorted(gate_table))})")
        entries = []
        for gate in served:
            netlist = Path(extracted) / f"{gate.name}.spice"
            if not netlist.is_file():
                raise KeeperError(f"no netlist {netlist}: run make extract first")
            row_list = gate_rows(gate, config)
            for row in row_list:
                if not (Path(benches) / f"{row.bench}.sp").is_file():
                    raise KeeperError(f"no testbench {Path(benches) / row.bench}.sp for the row {row.name}")
            entries.append((gate.name, tuple(row_list), netlist))
        found.append(Plan(head, tuple(entries), tuple(sorted(set(SWEEP_LENGTHS) | {DRAWN[head]}))))
    return found


def simulate(task):
    corner, length, bench, figure, netlist, benches, folder = task
    text = with_keeper_length(Path(netlist).read_text(), length)
    copy = Path(folder) / Path(netlist).name
    copy.parent.mkdir(parents=True, exist_ok=True)
    copy.write_text(text)
    deck = (Path(benches) / f"{bench}.sp").read_text()
    found = run.run(deck, corner, [copy, EXTRACTED / "xl_inv_1.spice"], folder, [figure])
    return found[figure]


def sweep(plan_list, corners=None, folder=ROOT / "build/keeper", workers=2, benches=BENCHES, kinds=None):
    """figures[(row, corner, length)] for every row of every gate of the plans (or only the rows of the kinds
    given), at every corner and swept length."""
    corners = corners or corner_table.corners(LIMITS)
    tasks, keys = [], []
    for plan in plan_list:
        for _, row_list, netlist in plan.gates:
            for row in row_list:
                if kinds is not None and row.kind not in kinds:
                    continue
                for corner in corners:
                    for length in plan.lengths:
                        keys.append((row.name, corner.name, length))
                        tasks.append((corner, length, row.bench, row.figure, netlist, benches,
                                      Path(folder) / f"{row.name}_{corner.name}_{length:g}"))
    with ProcessPoolExecutor(max_workers=workers) as pool:
        values = list(pool.map(simulate, tasks))
    return dict(zip(keys, values))


def bounds(figures, row_list, corner_names, lengths):
    """(weakest, strongest) of one gate: the longest length at which every lower row holds at every corner, and
    the shortest at which every upper row does. Each must hold over an unbroken run of the swept lengths from its
    end of the sweep, or the answer is refused; None where no swept length holds."""

    def holds(row, length):
        for corner in corner_names:
            if (row.name, corner, length) not in figures:
                raise KeeperError(f"no figure of {row.name} at {corner} for L = {length:g} um")
        return all(row.holds(figures[(row.name, corner, length)]) for corner in corner_names)

    ordered = sorted(lengths)
    lower = [all(holds(row, length) for row in row_list if row.kind in LOWER_KINDS) for length in ordered]
    upper = [all(holds(row, length) for row in row_list if row.kind in UPPER_KINDS) for length in ordered]
    if lower != sorted(lower, reverse=True):
        raise KeeperError(f"the lower rows hold at {lower}, not on one run of the shortest lengths")
    if upper != sorted(upper):
        raise KeeperError(f"the upper rows hold at {upper}, not on one run of the longest lengths")
    weakest = max((length for length, passed in zip(ordered, lower) if passed), default=None)
    strongest = min((length for length, passed in zip(ordered, upper) if passed), default=None)
    return weakest, strongest


@dataclasses.dataclass(frozen=True)
class HeadBounds:
    """The weakest keeper that meets the lower rows of every gate of a head and the strongest that meets its upper
    rows, each with the gate that sets it; None where no swept length does."""
    weakest: float
    weakest_gate: str
    strongest: float
    strongest_gate: str


def head_bounds(per_gate):
    """HeadBounds from {gate: (weakest, strongest)}: the shortest of the gates' weakest lengths and the longest of
    their strongest, the first gate by name among equals setting each."""
    if not per_gate:
        raise KeeperError("no gate to bound the keeper")
    names = sorted(per_gate)
    missing_lower = [name for name in names if per_gate[name][0] is None]
    missing_upper = [name for name in names if per_gate[name][1] is None]
    weakest_gate = missing_lower[0] if missing_lower else min(names, key=lambda name: per_gate[name][0])
    strongest_gate = missing_upper[0] if missing_upper else max(names, key=lambda name: per_gate[name][1])
    return HeadBounds(per_gate[weakest_gate][0], weakest_gate, per_gate[strongest_gate][1], strongest_gate)


def drawn_verdict(head, drawn, found):
    if found.weakest is not None and drawn > found.weakest:
        return f"The drawn keeper of {head} is weaker than the weakest that meets the lower rows."
    if found.strongest is not None and drawn < found.strongest:
        return f"The drawn keeper of {head} is stronger than the strongest that meets the contention rows."
    if found.weakest is None or found.strongest is None:
        return f"No swept length meets both bounds of {head}."
    return f"The drawn keeper of {head} lies within both bounds."


def gate_table_text(figures, row_list, corner_names, lengths):
    rule = "=========  " + "  ".join("=" * 24 for _ in row_list for _ in corner_names)
    lines = [rule, "Row        " + "  ".join(f"{row.name:<24}" for row in row_list for _ in corner_names),
             "L (um)     " + "  ".join(f"{corner[:24]:<24}" for _ in row_list for corner in corner_names), rule]
    for length in sorted(lengths):
        cells = [f"{figures[(row.name, corner, length)]:<24.4g}" for row in row_list for corner in corner_names]
        lines.append(f"{length:<9g}  " + "  ".join(cells))
    return lines + [rule]


def length_text(length):
    return "none of the swept lengths" if length is None else f"{length:g} um"


def record(plan_list, figures, corner_names, commit):
    """The record: for each head, a table of every gate it serves, each gate's bounds, and the head's."""
    lines = [f".. written by {COMMAND} from the extracted netlists of commit {commit}", ""]
    for plan in plan_list:
        drawn = DRAWN[plan.head]
        names = [name for name, _, _ in plan.gates]
        lines += [f"{plan.head} serves {', '.join(names)}. Its keeper is drawn at L = {drawn:g} um and "
                  f"W = {KEEPER_WIDTH:g} um.", ""]
        per_gate = {}
        for name, row_list, _ in plan.gates:
            per_gate[name] = bounds(figures, row_list, corner_names, plan.lengths)
            lines += gate_table_text(figures, row_list, corner_names, plan.lengths) + [""]
        found = head_bounds(per_gate)
        rule = "=" * 24 + "  " + "=" * 26 + "  " + "=" * 26
        lines += [rule, f"{'Gate':<24}  {'weakest L, lower rows':<26}  {'strongest L, contention':<26}", rule]
        lines += [f"{name:<24}  {length_text(per_gate[name][0]):<26}  {length_text(per_gate[name][1]):<26}"
                  for name in names]
        lines += [rule, ""]
        lines += [f"Weakest keeper of {plan.head} that meets the {' and '.join(LOWER_KINDS)} rows of every gate "
                  f"that it serves: L = {length_text(found.weakest)}, set by {found.weakest_gate}.",
                  f"Strongest keeper of {plan.head} that meets the {' and '.join(UPPER_KINDS)} rows of every gate "
                  f"that it serves: L = {length_text(found.strongest)}, set by {found.strongest_gate}.",
                  drawn_verdict(plan.head, drawn, found), ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--run", required=True, help="the commit whose extracted netlists are swept")
    parser.add_argument("--out", default=str(RECORD))
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--heads", nargs="*", help="default: every head")
    args = parser.parse_args(argv)
    try:
        plan_list = plans(args.heads)
        corners = corner_table.corners(LIMITS)
        figures = sweep(plan_list, corners, workers=args.workers)
        text = record(plan_list, figures, [corner.name for corner in corners], args.run)
    except (KeeperError, run.BenchError, corner_table.CornerError) as error:
        parser.exit(1, f"{COMMAND}: {error}\n")
    Path(args.out).write_text(text)
    for line in text.splitlines():
        if line.startswith(("Weakest", "Strongest", "The drawn", "No swept")):
            print(line)
    print(args.out)


if __name__ == "__main__":
    main()
