"""Rise against fall delay of the clock buffer, read from the Liberty: python3 -m exlatt.characterize.balance LIB ..."""

import argparse
import dataclasses
import math
import sys

from exlatt import config as configuration, liberty

COMMAND = "python3 -m exlatt.characterize.balance"
CELL, INPUT, OUTPUT = "xl_clkbuf_2", "A", "X"
ROW = "clkbuf_balance"

# a clock net is kept sharp, so the ratio holds up to this full-swing input transition (90 ps from 20 % to
# 80 %), ns; past it the delays follow where the input crosses the first stage's switching point
MAX_TRANSITION = 0.15


class BalanceError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Point:
    slew: float
    load: float
    rise: float
    fall: float

    @property
    def ratio(self):
        return max(self.rise, self.fall) / min(self.rise, self.fall)

    @property
    def slower(self):
        return "rise" if self.rise > self.fall else "fall"


def stated_ratio(path=configuration.LIBRARY):
    """The most that the slower edge's delay may be of the faster one's, from the specification's row."""
    try:
        rows = configuration.spec_rows(path)
    except configuration.ConfigError as error:
        raise BalanceError(str(error)) from None
    row = rows.get(ROW)
    if row is None or "max" not in row:
        raise BalanceError(f"{path}: no [[spec]] row {ROW} with a max")
    limit = float(row["max"])
    if not limit >= 1:
        raise BalanceError(f"{path}: the {ROW} limit {limit:g} is below 1, which no pair of delays can meet")
    return limit


def points(library, cell=CELL, related=INPUT, output=OUTPUT, max_transition=MAX_TRANSITION):
    """Rise and fall delay at every point of the arc's tables up to the input transition, the slower of the
    timing groups at each."""
    try:
        groups = library.timing(cell, output, related)
        if not groups:
            raise BalanceError(f"{library.path}: {cell} has no arc from {related} to {output}")
        tables = {kind: [library.table(group, kind) for group in groups] for kind in ("cell_rise", "cell_fall")}
    except liberty.LibertyError as error:
        raise BalanceError(str(error)) from None
    first = tables["cell_rise"][0]
    slews, loads = first.slews(), first.loads()
    for table in tables["cell_rise"] + tables["cell_fall"]:
        if table.slews() != slews or table.loads() != loads:
            raise BalanceError(f"{table.where}: {cell} tables of {related} to {output} have different indices")
    found = []
    for slew in [slew for slew in slews if slew <= max_transition * (1 + 1e-9)]:
        for load in loads:
            rise = max(table.at(slew=slew, load=load) for table in tables["cell_rise"])
            fall = max(table.at(slew=slew, load=load) for table in tables["cell_fall"])
            if not (math.isfinite(rise) and math.isfinite(fall) and rise > 0 and fall > 0):
                raise BalanceError(f"{library.path}: {cell} delays {rise:g} and {fall:g} at slew {slew:g}, "
                                   f"load {load:g} are not both positive")
            found.append(Point(slew, load, rise, fall))
    return found


def worst(found):
    if not found:
        raise BalanceError("no table point to judge")
    return max(found, key=lambda point: point.ratio)


def check(path, limit):
    """The worst point of one library, and whether it holds."""
    try:
        library = liberty.Library(path)
    except (OSError, liberty.LibertyError) as error:
        raise BalanceError(f"{path}: {error}") from None
    point = worst(points(library))
    return point, point.ratio <= limit


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("libraries", nargs="+")
    parser.add_argument("--config", default=configuration.LIBRARY)
    args = parser.parse_args(argv)
    try:
        limit = stated_ratio(args.config)
        failed = False
        for path in args.libraries:
            point, holds = check(path, limit)
            failed |= not holds
            print(f"{path}: {CELL} {point.slower} slower by {point.ratio:.3f} at transition {point.slew:g}, "
                  f"load {point.load:g} (cell_rise {point.rise:.4g}, cell_fall {point.fall:.4g}); "
                  f"{'holds' if holds else 'FAILS'} the stated {limit:g} up to transition {MAX_TRANSITION:g}")
    except BalanceError as error:
        print(f"{COMMAND}: {error}", file=sys.stderr)
        return 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
