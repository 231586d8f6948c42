"""Lattice synthesis with z3: a literal per switch such that the lattice computes a given function."""

import argparse
import sys
from dataclasses import dataclass, field

import z3

from exlatt.lattice import evaluate, function as functions

RLIMIT = 20_000_000

FOUR = evaluate.FOUR
EIGHT = evaluate.EIGHT


@dataclass
class Result:
    rows: int
    cols: int
    status: str
    lattice: tuple | None = None
    reason: str = ""
    statistics: dict = field(default_factory=dict)

    @property
    def switches(self):
        return self.rows * self.cols


def _reach(context, on, starts, goal, steps, moves):
    """Constraints that a path of on positions leads from starts to goal within steps moves."""
    rows, columns = len(on), len(on[0])
    layer = [[on[row][column] if (row, column) in starts else z3.BoolVal(False, context)
              for column in range(columns)] for row in range(rows)]
    for _ in range(steps):
        following = []
        for row in range(rows):
            line = []
            for column in range(columns):
                sources = [layer[row][column]]
                for down, across in moves:
                    if 0 <= row + down < rows and 0 <= column + across < columns:
                        sources.append(layer[row + down][column + across])
                sources = [source for source in sources if not z3.is_false(source)]
                if not sources:
                    line.append(z3.BoolVal(False, context))
                    continue
                # a one-way implication is enough, because the solver only has to show that a path exists
                reached = z3.FreshBool("reach", context)
                line.append(reached)
                yield z3.Implies(reached, z3.And(on[row][column], z3.Or(sources)))
            following.append(line)
        layer = following
    yield z3.Or([layer[row][column] for row, column in goal])


def synthesise(function, rows, cols, rlimit=RLIMIT, max_path=None, seed=0, blocked=(), simple=False):
    """Search for a rows x cols lattice that computes function.

    max_path, when given, requires every address where f = 1 to conduct through at most that
    many switches in series. blocked lists rows x cols literal matrices that the solver must not
    return, so that a second call finds another lattice of the same size. simple solves with z3's
    SMT kernel alone, whose answer depends on the rlimit and the seed only.
    """
    if rows < 1 or cols < 1:
        raise ValueError(f"a lattice needs at least one row and one column, not {rows} x {cols}")
    if max_path is not None and max_path < 1:
        raise ValueError(f"max_path must be at least 1, not {max_path}")

    names = function.names
    literals = evaluate.literals(names)
    blocked = [_blocked(matrix, rows, cols, names) for matrix in blocked]

    # fresh context, so that the rlimit count and the seed start over for every size
    context = z3.Context()
    # the default solver's tactic for bounded integer problems tries its SMT runs for 5 s and 15 s each, so
    # its answer near the rlimit changes with the load of the machine
    solver = z3.SimpleSolver(ctx=context) if simple else z3.Solver(ctx=context)
    solver.set("rlimit", rlimit)
    solver.set("random_seed", seed)
    solver.set("smt.random_seed", seed)

    # literal choice per switch
    choice = [[z3.Int(f"choice_{row}_{column}", context) for column in range(cols)] for row in range(rows)]
    for row in range(rows):
        for column in range(cols):
            solver.add(choice[row][column] >= 0, choice[row][column] < len(literals))

    for matrix in blocked:
        solver.add(z3.Or([choice[row][column] != literals.index(matrix[row][column])
                          for row in range(rows) for column in range(cols)]))

    top = {(0, column) for column in range(cols)}
    bottom = [(rows - 1, column) for column in range(cols)]
    left = {(row, 0) for row in range(rows)}
    right = [(row, cols - 1) for row in range(rows)]
    # a simple path visits each switch at most once, so rows * cols - 1 moves reach every end
    longest = rows * cols - 1
    conduct_steps = longest if max_path is None else min(longest, max_path - 1)

    for address, value in enumerate(function.table):
        assignment = function.assignment(address)
        true = [index for index, literal in enumerate(literals) if evaluate.switch_on(literal, assignment)]
        on = [[z3.Or([choice[row][column] == index for index in true]) for column in range(cols)] for row in range(rows)]
        if value:
            solver.add(*_reach(context, on, top, bottom, conduct_steps, FOUR))
        else:
            off = [[z3.Not(switch) for switch in line] for line in on]
            solver.add(*_reach(context, off, left, right, longest, EIGHT))

    answer = solver.check()
    statistics = solver.statistics()
    kept = {key: statistics.get_key_value(key) for key in statistics.keys()
            if key in ("rlimit count", "conflicts", "decisions", "propagations")}
    if answer == z3.unknown:
        return Result(rows, cols, "undecided", reason=solver.reason_unknown(), statistics=kept)
    if answer == z3.unsat:
        return Result(rows, cols, "unsat", statistics=kept)

    model = solver.model()
    lattice = tuple(tuple(literals[model.eval(choice[row][column], model_completion=True).as_long()]
                          for column in range(cols)) for row in range(rows))
    evaluate.check(lattice, function)
    if lattice in blocked:
        raise evaluate.LatticeError(f"the solver returned the blocked lattice {lattice}")
    if max_path is not None and function.ones() and evaluate.weakest_path(lattice, function)[0] > max_path:
        raise evaluate.LatticeError(f"the {rows} x {cols} lattice {lattice} has a conducting path longer than {max_path}")
    return Result(rows, cols, "sat", lattice=lattice, statistics=kept)


def _blocked(matrix, rows, cols, names):
    try:
        matrix = evaluate.validate(matrix, names)
    except evaluate.LatticeError as error:
        raise ValueError(f"blocked lattice {matrix}: {error}") from None
    if len(matrix) != rows or len(matrix[0]) != cols:
        raise ValueError(f"blocked lattice {matrix} is {len(matrix)} x {len(matrix[0])}, the search is {rows} x {cols}")
    return matrix


def shapes(max_switches):
    """Every rows x cols with at most max_switches switches, smallest first."""
    return [(rows, cols) for switches in range(1, max_switches + 1)
            for rows in range(1, switches + 1) for cols in [switches // rows] if rows * cols == switches]


def sizes(function, max_switches, **options):
    for rows, cols in shapes(max_switches):
        yield synthesise(function, rows, cols, **options)


def format_lattice(lattice):
    width = max(len(literal) for row in lattice for literal in row)
    return "\n".join("  " + "  ".join(literal.ljust(width) for literal in row).rstrip() for row in lattice)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m exlatt.lattice.synth", description=__doc__)
    parser.add_argument("function", help="function file (inputs and f = lines)")
    parser.add_argument("--max-switches", type=int, default=9)
    parser.add_argument("--max-path", type=int, default=None, help="most switches in series on any conducting path")
    parser.add_argument("--rlimit", type=int, default=RLIMIT, help="z3 resource limit per size")
    parser.add_argument("--seed", type=int, default=0)
    parser.add_argument("--simple", action="store_true", help="z3's SMT kernel alone, repeatable under any load")
    arguments = parser.parse_args(argv)

    try:
        function = functions.read(arguments.function)
    except functions.FunctionError as error:
        parser.exit(2, f"error: {error}\n")

    inputs = " ".join(function.names)
    limit = "none" if arguments.max_path is None else str(arguments.max_path)
    print(f"function {arguments.function}: inputs {inputs}, {len(function.ones())} of {len(function.table)} addresses 1")
    solver = ", SMT kernel alone" if arguments.simple else ""
    print(f"max_path {limit}, rlimit {arguments.rlimit}, seed {arguments.seed}{solver}")
    print(f"{'size':<6} {'switches':>8}  {'result':<10} {'rlimit count':>12} {'conflicts':>10}  reason")

    results = []
    for result in sizes(function, arguments.max_switches, rlimit=arguments.rlimit,
                        max_path=arguments.max_path, seed=arguments.seed, simple=arguments.simple):
        results.append(result)
        size = f"{result.rows}x{result.cols}"
        count = result.statistics.get("rlimit count", 0)
        conflicts = result.statistics.get("conflicts", 0)
        print(f"{size:<6} {result.switches:>8}  {result.status:<10} {count:>12} {conflicts:>10}  {result.reason}".rstrip(),
              flush=True)

    found = [result for result in results if result.status == "sat"]
    if found:
        smallest = min(result.switches for result in found)
        for result in found:
            if result.switches == smallest:
                print(f"\n{result.rows}x{result.cols} lattice", end="")
                if function.ones():
                    length, address = evaluate.weakest_path(result.lattice, function)
                    print(f", weakest conducting path {length} switches at address {address:0{function.width}b}", end="")
                print()
                print(format_lattice(result.lattice))
    else:
        print("\nno lattice found")

    undecided = [result for result in results if result.status == "undecided"]
    if undecided:
        print(f"\n{len(undecided)} sizes undecided, raise --rlimit to decide them")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
