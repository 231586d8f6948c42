"""The keeper's bounds on the paper's gate, from sweeps of its length in the netlist that signoff extracts:
python3 -m exlatt.benches.keeper --run COMMIT writes doc/generated/keeper_sweep.rst."""

import argparse
import dataclasses
import re
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from exlatt import config as configuration
from exlatt.benches import run
from exlatt.characterize import corners as corner_table

COMMAND = "python3 -m exlatt.benches.keeper"
ROOT = Path(__file__).resolve().parents[2]
CONFIG = ROOT / "signoff/exlatt.toml"
LIMITS = ROOT / "signoff/exlatt.limits.toml"
EXTRACTED = ROOT / "build/extracted"
RECORD = ROOT / "doc/generated/keeper_sweep.rst"

KEEPER_WIDTH = 0.42

# the kit's ss model of pfet_01v8_hvt breaks at W = 0.42 um for L from about 0.4 to 0.6 um, so the sweep
# starts at 0.7 um; it ends at 6 um, because from about 7 um the same model stops on a negative pclm
SWEEP_LENGTHS = (0.7, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0)

# rows that bound the keeper: the first two from below (it must be strong enough), the last from above
LOWER_ROWS = ("gate_paper_recovery", "gate_paper_noise")
UPPER_ROWS = ("gate_paper_contention",)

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

    def holds(self, value):
        return (self.low is None or value >= self.low) and (self.high is None or value <= self.high)


def rows(config=CONFIG, names=LOWER_ROWS + UPPER_ROWS):
    """The spec rows that bound the keeper, with their limits, as the configuration states them."""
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


def simulate(task):
    corner, length, bench, figure, folder = task
    text = with_keeper_length((EXTRACTED / "xl_gate_paper.spice").read_text(), length)
    netlist = Path(folder) / "xl_gate_paper.spice"
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_text(text)
    deck = (ROOT / "benches" / f"{bench}.sp").read_text()
    found = run.run(deck, corner, [netlist, EXTRACTED / "xl_inv_1.spice"], folder, [figure])
    return found[figure]


def sweep(lengths=SWEEP_LENGTHS, corners=None, row_list=None, folder=ROOT / "build/keeper", workers=2):
    """figures[(row, corner, length)] for every row, corner and length."""
    corners = corners or corner_table.corners(LIMITS)
    row_list = row_list or rows()
    tasks, keys = [], []
    for row in row_list:
        for corner in corners:
            for length in lengths:
                keys.append((row.name, corner.name, length))
                tasks.append((corner, length, row.bench, row.figure,
                              Path(folder) / f"{row.name}_{corner.name}_{length:g}"))
    with ProcessPoolExecutor(max_workers=workers) as pool:
        values = list(pool.map(simulate, tasks))
    return dict(zip(keys, values))


def bounds(figures, row_list, corner_names, lengths):
    """(weakest, strongest): the longest length at which every lower row holds at every corner, and the shortest
    at which every upper row does. Each must hold over an unbroken run of the swept lengths from its end of the
    sweep, or the answer is refused; None where no swept length holds."""

    def holds(row, length):
        for corner in corner_names:
            if (row.name, corner, length) not in figures:
                raise KeeperError(f"no figure of {row.name} at {corner} for L = {length:g} um")
        return all(row.holds(figures[(row.name, corner, length)]) for corner in corner_names)

    ordered = sorted(lengths)
    lower = [all(holds(row, length) for row in row_list if row.name in LOWER_ROWS) for length in ordered]
    upper = [all(holds(row, length) for row in row_list if row.name in UPPER_ROWS) for length in ordered]
    if lower != sorted(lower, reverse=True):
        raise KeeperError(f"the lower rows hold at {lower}, not on one run of the shortest lengths")
    if upper != sorted(upper):
        raise KeeperError(f"the upper rows hold at {upper}, not on one run of the longest lengths")
    weakest = max((length for length, passed in zip(ordered, lower) if passed), default=None)
    strongest = min((length for length, passed in zip(ordered, upper) if passed), default=None)
    return weakest, strongest


def record(figures, row_list, corner_names, lengths, weakest, strongest, commit):
    header = "L (um)     " + "  ".join(f"{corner[:24]:<24}" for _ in row_list for corner in corner_names)
    rule = "=========  " + "  ".join("=" * 24 for _ in row_list for _ in corner_names)
    lines = [f".. written by {COMMAND} from the extracted netlist of commit {commit}", "", rule,
             "Row        " + "  ".join(f"{row.name:<24}" for row in row_list for _ in corner_names), header, rule]
    for length in sorted(lengths):
        cells = [f"{figures[(row.name, corner, length)]:<24.4g}" for row in row_list for corner in corner_names]
        lines.append(f"{length:<9g}  " + "  ".join(cells))
    lines += [rule, "",
              f"Weakest keeper that meets {' and '.join(LOWER_ROWS)}: L = "
              + (f"{weakest:g} um." if weakest is not None else "none of the swept lengths."),
              f"Strongest keeper that meets {' and '.join(UPPER_ROWS)}: L = "
              + (f"{strongest:g} um." if strongest is not None else "none of the swept lengths."), ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--run", required=True, help="the commit whose extracted netlist is swept")
    parser.add_argument("--out", default=str(RECORD))
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args(argv)
    corners = corner_table.corners(LIMITS)
    row_list = rows()
    figures = sweep(corners=corners, row_list=row_list, workers=args.workers)
    names = [corner.name for corner in corners]
    weakest, strongest = bounds(figures, row_list, names, SWEEP_LENGTHS)
    Path(args.out).write_text(record(figures, row_list, names, SWEEP_LENGTHS, weakest, strongest, args.run))
    print(f"weakest keeper L = {weakest} um, strongest L = {strongest} um; {args.out}")


if __name__ == "__main__":
    main()
