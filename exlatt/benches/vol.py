"""The pseudo-NMOS load's low level: a testbench of xl_pload_1 over each library lattice at its weakest vector,
python3 -m exlatt.benches.vol --out build, and the record of the VOL derivation from the worst-case lattice
resistance, python3 -m exlatt.benches.vol --derive --run COMMIT, which writes doc/generated/pload_vol.rst."""

import argparse
import dataclasses
import math
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from exlatt import config as configuration
from exlatt.benches import head, run
from exlatt.characterize import corners as corner_table
from exlatt.lattice import matrix, netlist, weakest
from exlatt.rst import paragraph, table

COMMAND = "python3 -m exlatt.benches.vol"
ROOT = Path(__file__).resolve().parents[2]
CONFIG = ROOT / "signoff/exlatt.toml"
EXTRACTED = ROOT / "build/extracted"
BENCHES = ROOT / "benches"
RECORD = ROOT / "doc/generated/pload_vol.rst"

VOL_ROW = "pload_vol"
CHAIN = f"a chain of {head.words(head.LOAD_RATED)} xl_switch4 tiles"

# the testbench that measures each library lattice's resistance over its on vectors, and its figure
LATTICE_BENCHES = {"xl_lattice_paper": ("lattice_paper.sp", "r_on_max_kohm")}

# the division of the supply between the chain and the load, each simulated alone, may differ from the
# bench's X by this share either way: both resistances are taken at small or zero drop, while on the bench the
# upper switches carry body bias and the load has VOL less across it
DIVISION_BAND = 0.25


class VolError(Exception):
    pass


def variables(literals):
    return sorted({literal.rstrip("'") for row in literals for literal in row if literal not in matrix.CONSTANTS})


def lattice_deck(name, literals):
    """xl_pload_1 over the lattice, F at ground, at the weakest vector; and the lattice alone at 50 mV."""
    names = variables(literals)
    vector = weakest.weakest_vector(literals, names)
    ports = netlist.ports(literals)
    levels = {}
    for port in ports[2:-1]:
        if port == "VPWR":
            continue
        bit = vector.assignment[port.removesuffix("_N").lower()]
        levels[port] = bit != port.endswith("_N")
    nodes = [{"VPWR": "vpwr", "VGND": "0"}.get(port, port.lower()) for port in ports[2:]]
    path = " ".join(f"({row}, {column})" for row, column in vector.path)
    return "\n".join([
        f"* {name} under {head.LOAD} at its weakest vector, written by {COMMAND}",
        "",
        f"* the weakest vector {vector.bits} ({' '.join(names)}) conducts through {vector.length} switches: {path}",
        "Vpwr vpwr 0 {vdd}",
        *(f"V{port.lower()} {port.lower()} 0 {{{'vdd' if level else 0}}}" for port, level in levels.items()),
        "",
        "* X low: the load over the lattice, F at ground",
        f"Xlattice x 0 {' '.join(nodes)} {name}",
        f"Xload x vpwr 0 {head.LOAD}",
        "Xout x y vpwr 0 xl_inv_1",
        "",
        "* the lattice alone at the same vector, 50 mV across",
        f"Xalone xa 0 {' '.join(nodes)} {name}",
        "Vxa xa 0 0.05",
        "",
        ".control",
        "op",
        "let level = v(x)",
        "let lattice = v(xa) / (-i(vxa)) / 1000",
        'echo "x_low_v = $&level"',
        'echo "lattice_kohm = $&lattice"',
        ".endc",
        ".end",
        ""])


def bench_name(name):
    return f"{name.removeprefix('xl_')}_vol"


# derivation

def worst(resistances):
    """The (source, kohm) of the highest resistance; a missing, negative or non-finite one is an error."""
    if not resistances:
        raise VolError("no lattice resistance to pick from")
    for source, value in resistances:
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise VolError(f"{source}: {value!r} is not a resistance")
    return max(resistances, key=lambda pair: pair[1])


def division(vdd, chain_kohm, load_kohm):
    """X where the load and the chain divide the supply."""
    if chain_kohm <= 0 or load_kohm <= 0:
        raise VolError("a resistance of the division is not positive")
    return vdd * chain_kohm / (chain_kohm + load_kohm)


def within_band(predicted, measured, band=DIVISION_BAND):
    if measured <= 0:
        raise VolError(f"the bench's X of {measured} V is not a low level")
    return abs(predicted / measured - 1) <= band


def meets(level, limit):
    """X at or below the stated VOL."""
    if not math.isfinite(level) or not math.isfinite(limit):
        raise VolError(f"X of {level} V against a VOL of {limit} V")
    return level <= limit


def stated_vol(config=CONFIG):
    try:
        row = configuration.spec_rows(config).get(VOL_ROW)
    except configuration.ConfigError as error:
        raise VolError(str(error)) from None
    if not row or "max" not in row:
        raise VolError(f"{config}: no [[spec]] row {VOL_ROW} with a max")
    return float(row["max"])


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    lattices: dict      # name -> highest on resistance, kohm
    chain_kohm: float
    load_kohm: float
    x_low_v: float
    static_ua: float
    lattice_x: dict     # name -> X at the weakest vector

    def worst(self):
        return worst([*self.lattices.items(), (CHAIN, self.chain_kohm)])


def simulate(corner, extracted=EXTRACTED, benches=BENCHES, folder=ROOT / "build/vol"):
    netlists = [Path(extracted) / f"{cell}.spice" for cell in ("xl_switch4", "xl_inv_1", head.LOAD)]
    base = Path(folder) / corner.name
    load = run.run((Path(benches) / "pload.sp").read_text(), corner, netlists, base / "pload",
                   expected=("x_low_v", "chain_kohm", "load_kohm", "static_ua"))
    lattices, lattice_x = {}, {}
    for name, (deck, figure) in LATTICE_BENCHES.items():
        cells = [*netlists, Path(extracted) / f"{name}.spice"]
        lattices[name] = run.run((Path(benches) / deck).read_text(), corner, cells, base / name,
                                 expected=(figure,))[figure]
        lattice_x[name] = run.run((Path(benches) / f"{bench_name(name)}.sp").read_text(), corner, cells,
                                  base / bench_name(name), expected=("x_low_v",))["x_low_v"]
    return Corner(corner.name, corner.vdd, lattices, load["chain_kohm"], load["load_kohm"], load["x_low_v"],
                  load["static_ua"], lattice_x)


def number(value):
    return f"{value:.3g}"


def record(results, vol, commit):
    slowest = max(results, key=lambda result: result.worst()[1])
    source, resistance = slowest.worst()
    allowed = vol / resistance * 1000
    lines = [f".. written by {COMMAND} --derive --run {commit}", "",
             *paragraph(f"Figures from ngspice runs on the netlists that signoff extracts, at commit {commit}. "
                        f"Each resistance is taken with 50 mV across, the lattices' as the highest over their on "
                        f"vectors (the lattice testbench), the chain's as {CHAIN} with the contact and arm "
                        f"resistance between them (the pload testbench). The load's resistance is the supply over "
                        f"its current with X at ground. X by division is VDD times the worst resistance over the "
                        f"sum of it and the load's.")]
    header = ["Figure", "Unit", *(result.name for result in results)]
    rows = []
    for name in LATTICE_BENCHES:
        rows.append((f"{name}, highest on resistance", "kohm", *(number(result.lattices[name]) for result in results)))
    rows += [(f"{CHAIN}, resistance", "kohm", *(number(result.chain_kohm) for result in results)),
             ("worst-case lattice resistance", "kohm", *(number(result.worst()[1]) for result in results)),
             ("load resistance", "kohm", *(number(result.load_kohm) for result in results)),
             ("X by division", "V", *(number(division(result.vdd, result.worst()[1], result.load_kohm))
                                      for result in results)),
             ("X over the chain (pload testbench)", "V", *(number(result.x_low_v) for result in results)),
             ("static supply current with X low", "uA", *(number(result.static_ua) for result in results))]
    for name in LATTICE_BENCHES:
        rows.append((f"X over {name} at its weakest vector", "V", *(number(result.lattice_x[name])
                                                                   for result in results)))
    lines += table(header, rows) + [""]
    met = all(meets(result.x_low_v, vol) and all(meets(x, vol) for x in result.lattice_x.values())
              for result in results)
    lines += paragraph(f"The slowest corner is {slowest.name}, where the worst-case resistance is {number(resistance)} "
                       f"kohm ({source}). Against it a VOL of {vol:g} V allows the load at most {number(allowed)} uA "
                       f"with X low, and the load draws {number(slowest.static_ua)} uA there. Every X above is "
                       f"{'at or below' if met else 'not all at or below'} the stated VOL.")
    return "\n".join(lines).rstrip() + "\n", met


def derive(commit, config=CONFIG, out=RECORD, jobs=2):
    vol = stated_vol(config)
    chosen = corner_table.corners(config)
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(simulate, chosen))
    text, met = record(results, vol, commit)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(text)
    return met


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--out", default="build")
    parser.add_argument("--derive", action="store_true")
    parser.add_argument("--run", help="commit of the derivation's run")
    args = parser.parse_args(argv)
    if args.derive:
        if not args.run:
            parser.error("--derive needs --run COMMIT")
        try:
            met = derive(args.run)
        except (VolError, run.BenchError, corner_table.CornerError) as error:
            raise SystemExit(f"{COMMAND}: {error}") from None
        print(RECORD)
        return 0 if met else 1
    out = Path(args.out) / "benches"
    out.mkdir(parents=True, exist_ok=True)
    for name, literals in netlist.CELLS.items():
        path = out / f"{bench_name(name)}.sp"
        path.write_text(lattice_deck(name, literals))
        print(path)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
