"""The ROM's table of 16 words of 8 bits, the synthesis of one lattice per bit at the rating of its head, and
the lattices file that the slices are drawn from."""

import argparse
import json
import sys
import time
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

from exlatt import rst
from exlatt.lattice import bound, evaluate
from exlatt.lattice.function import Function, FunctionError, parse
from exlatt.slice import SliceError

ROOT = Path(__file__).resolve().parents[2]
COMMAND = "python3 -m exlatt.slice.rom"

INPUTS = ("a", "b", "c", "d")
WORDS = 1 << len(INPUTS)
WIDTH = 8

# most switches of the sizes searched at each rating, above parity's 15
MAX_SWITCHES = 16
RLIMIT = 20_000_000
SEED = 0

CONSTANT_LATTICES = {0: (("0",),), 1: (("1",),)}


class RomError(ValueError):
    pass


@dataclass(frozen=True)
class Table:
    path: str
    words: tuple
    lines: tuple    # line number of each word in the file

    def function(self, bit):
        if not 0 <= bit < WIDTH:
            raise RomError(f"{self.path}: no bit {bit}, the words have {WIDTH}")
        return Function(INPUTS, [(word >> bit) & 1 for word in self.words])


def read_table(path):
    """The table of a file of 16 words of 8 binary digits, msb first, each optionally after its address."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RomError(f"{path}: {error.strerror or error}") from None

    words, lines = [], []
    number = 0
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        where = f"{path}:{number}"
        if len(fields) > 2:
            raise RomError(f"{where}: garbled line '{line.strip()}', expected a word of {WIDTH} bits, "
                           "optionally after its address")
        if len(words) == WORDS:
            raise RomError(f"{where}: word {len(words) + 1}, the table holds {WORDS} words")

        if len(fields) == 2:
            address = fields[0]
            expected = format(len(words), f"0{len(INPUTS)}b")
            if address != expected:
                raise RomError(f"{where}: address '{address}', expected {expected}, the words come in address order")
        word = fields[-1]
        wrong = [digit for digit in word if digit not in "01"]
        if wrong:
            raise RomError(f"{where}: bad digit '{wrong[0]}' in the word '{word}'")
        if len(word) != WIDTH:
            raise RomError(f"{where}: the word '{word}' has {len(word)} bits, expected {WIDTH}")
        words.append(int(word, 2))
        lines.append(number)

    if len(words) != WORDS:
        raise RomError(f"{path}:{max(number, 1)}: the table ends after {len(words)} words, it needs {WORDS}")
    return Table(str(path), tuple(words), tuple(lines))


def prime_implicants(function):
    """Every prime implicant of function as (mask, value), mask holding the inputs that the product fixes."""
    full = (1 << function.width) - 1
    current = {(full, address) for address in function.ones()}
    primes = set()
    while current:
        merged = set()
        joined = set()
        for mask, value in current:
            for position in range(function.width):
                bit = 1 << position
                if mask & bit and (mask, value ^ bit) in current:
                    merged.add((mask & ~bit, value & ~bit))
                    joined.update({(mask, value), (mask, value ^ bit)})
        primes |= current - joined
        current = merged
    return primes


def _covers(cube, address):
    mask, value = cube
    return address & mask == value


def _product(cube, names):
    mask, value = cube
    width = len(names)
    literals = []
    for position, name in enumerate(names):
        bit = 1 << (width - 1 - position)
        if mask & bit:
            literals.append(name if value & bit else name + "'")
    return "".join(literals) or "1"


def _order(cube, width):
    """Fewer literals first, then by input, the true literal before the complement before an absent input."""
    mask, value = cube
    bits = [1 << (width - 1 - position) for position in range(width)]
    return (bin(mask).count("1"), [2 if not mask & bit else 0 if value & bit else 1 for bit in bits])


def sum_of_products(function):
    """A sum of prime implicants that covers function, the essential ones first and the rest chosen greedily."""
    ones = function.ones()
    if not ones:
        return "0"
    primes = sorted(prime_implicants(function), key=lambda cube: _order(cube, function.width))

    chosen = []
    for address in ones:
        covering = [cube for cube in primes if _covers(cube, address)]
        if len(covering) == 1 and covering[0] not in chosen:
            chosen.append(covering[0])
    uncovered = {address for address in ones if not any(_covers(cube, address) for cube in chosen)}
    while uncovered:
        # the prime that covers most, the earliest in the order on a tie
        best = max(primes, key=lambda cube: (sum(_covers(cube, address) for address in uncovered), -primes.index(cube)))
        chosen.append(best)
        uncovered = {address for address in uncovered if not _covers(best, address)}

    chosen.sort(key=primes.index)
    expression = " + ".join(_product(cube, function.names) for cube in chosen)
    if expression_function(expression, function.names) != function:
        raise RomError(f"the sum of products {expression} differs from the table {function}")
    return expression


def expression_function(expression, names=INPUTS):
    try:
        return parse(f"inputs {' '.join(names)}\nf = {expression}", "<sum of products>")
    except FunctionError as error:
        raise RomError(str(error)) from None


@dataclass(frozen=True)
class Attempt:
    rows: int
    cols: int
    rating: int
    status: str
    rlimit: int
    rlimit_count: int
    reason: str = ""


@dataclass(frozen=True)
class Bit:
    index: int
    function: Function
    expression: str
    bound: int
    head: str
    rating: int
    fallback: bool          # no lattice at the bound's rating up to max_switches, so the next head's rating
    matrix: tuple
    weakest: tuple | None   # (length, address) of the weakest conducting path, None for a constant 0
    tried: tuple            # Attempt of every size searched before the one found
    rlimit: int
    rlimit_count: int       # of the size found, 0 for a constant
    seed: int

    @property
    def rows(self):
        return len(self.matrix)

    @property
    def cols(self):
        return len(self.matrix[0])

    @property
    def switches(self):
        return self.rows * self.cols


def _attempt(result, rating, rlimit):
    return Attempt(result.rows, result.cols, rating, result.status, rlimit,
                   int(result.statistics.get("rlimit count", 0)), result.reason)


def synthesise_bit(index, function, max_switches=MAX_SWITCHES, rlimit=RLIMIT, seed=SEED):
    """The Bit of function: its bound and head, and the smallest lattice found at the head's rating."""
    # z3 is loaded only here, so that the readers and the slice generator run without it
    from exlatt.lattice import synth

    expression = sum_of_products(function)
    path_bound, _ = bound.path_bound(function)
    head, rating = bound.head_for(path_bound)
    common = dict(index=index, function=function, expression=expression, bound=path_bound, seed=seed, rlimit=rlimit)

    if function.table in ((0,) * WORDS, (1,) * WORDS):
        matrix = CONSTANT_LATTICES[function.table[0]]
        weakest = evaluate.weakest_path(matrix, function) if function.ones() else None
        return Bit(head=head, rating=rating, fallback=False, matrix=matrix, weakest=weakest, tried=(),
                   rlimit_count=0, **common)

    ratings = sorted(set(value for value in bound.HEAD_RATINGS.values() if value >= path_bound))
    tried = []
    for rating in ratings:
        for rows, cols in synth.shapes(max_switches):
            result = synth.synthesise(function, rows, cols, rlimit=rlimit, max_path=rating, seed=seed, simple=True)
            attempt = _attempt(result, rating, rlimit)
            if result.status != "sat":
                tried.append(attempt)
                continue
            return Bit(head=bound.head_for(rating)[0], rating=rating, fallback=rating != ratings[0],
                       matrix=result.lattice, weakest=evaluate.weakest_path(result.lattice, function),
                       tried=tuple(tried), rlimit_count=attempt.rlimit_count, **common)

    undecided = sum(attempt.status == "undecided" for attempt in tried)
    raise RomError(f"bit {index} ({expression}): no lattice of at most {max_switches} switches at rating "
                   f"{' or '.join(map(str, ratings))}, {len(tried) - undecided} sizes unsat and {undecided} "
                   f"undecided at rlimit {rlimit}")


def synthesise_table(table, max_switches=MAX_SWITCHES, rlimit=RLIMIT, seed=SEED, progress=None):
    bits = []
    for index in range(WIDTH):
        start = time.perf_counter()
        try:
            bits.append(synthesise_bit(index, table.function(index), max_switches, rlimit, seed))
        except RomError as error:
            raise RomError(f"{table.path}: {error}") from None
        if progress:
            progress(bits[-1], time.perf_counter() - start)
    return bits


def resynthesise(bit, blocked):
    """A lattice of the bit's size and rating other than its own and those in blocked, or None when the
    solver proves that none exists.

    An undecided search raises RomError, because it shows neither.
    """
    from exlatt.lattice import synth

    if bit.function.table in ((0,) * WORDS, (1,) * WORDS):
        return None
    blocked = [evaluate.validate(matrix) for matrix in blocked]
    if bit.matrix not in blocked:
        blocked.append(bit.matrix)
    result = synth.synthesise(bit.function, bit.rows, bit.cols, rlimit=bit.rlimit, max_path=bit.rating,
                              seed=bit.seed, blocked=blocked, simple=True)
    if result.status == "undecided":
        raise RomError(f"bit {bit.index}: the search for another {bit.rows} x {bit.cols} lattice with "
                       f"{len(blocked)} blocked is undecided at rlimit {bit.rlimit} ({result.reason})")
    return result.lattice


@dataclass(frozen=True)
class Lattices:
    table: str
    inputs: tuple
    max_switches: int
    rlimit: int
    seed: int
    z3: str
    order: tuple
    orders_tried: int
    bits: tuple


def _toml(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {_toml(item)}" for key, item in value.items()) + "}"
    return "[" + ", ".join(_toml(item) for item in value) + "]"


def _address(address):
    return format(address, f"0{len(INPUTS)}b")


def _relative(path):
    path = Path(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def lattices_text(command, table_path, bits, order=(), orders_tried=0, max_switches=MAX_SWITCHES,
                  rlimit=RLIMIT, seed=SEED, z3_version=""):
    lines = [f"# written by {command}",
             f"table = {_toml(_relative(table_path))}",
             f"inputs = {_toml(list(INPUTS))}",
             f"max_switches = {max_switches}",
             f"rlimit = {rlimit}",
             f"seed = {seed}",
             f"z3 = {_toml(z3_version)}",
             f"order = {_toml(list(order))}",
             f"orders_tried = {orders_tried}"]
    for bit in bits:
        lines += ["", "[[bit]]",
                  f"index = {bit.index}",
                  f"function = {_toml(bit.expression)}",
                  f"bound = {bit.bound}",
                  f"head = {_toml(bit.head)}",
                  f"rating = {bit.rating}",
                  f"fallback = {_toml(bit.fallback)}",
                  f"matrix = {_toml([list(row) for row in bit.matrix])}",
                  f"rows = {bit.rows}",
                  f"cols = {bit.cols}",
                  f"switches = {bit.switches}"]
        if bit.weakest is not None:
            lines += [f"weakest_path = {bit.weakest[0]}", f"weakest_address = {_toml(_address(bit.weakest[1]))}"]
        lines += [f"rlimit_count = {bit.rlimit_count}"]
        if bit.tried:
            lines.append("smaller = [")
            for attempt in bit.tried:
                entry = dict(rows=attempt.rows, cols=attempt.cols, rating=attempt.rating, status=attempt.status,
                             rlimit=attempt.rlimit, rlimit_count=attempt.rlimit_count)
                if attempt.reason:
                    entry["reason"] = attempt.reason
                lines.append(f"  {_toml(entry)},")
            lines.append("]")
        else:
            lines.append("smaller = []")
    return "\n".join(lines) + "\n"


def write_lattices(path, table_path, bits, order=(), orders_tried=0, max_switches=MAX_SWITCHES, rlimit=RLIMIT,
                   seed=SEED, command=None):
    """Write the lattices file. order is one period of the strap nets and orders_tried the count of orders that
    the search took to find it, 0 when no search was made."""
    import z3

    command = command or f"{COMMAND} --table {_relative(table_path)}"
    Path(path).write_text(lattices_text(command, table_path, bits, order, orders_tried, max_switches, rlimit, seed,
                                        z3.get_version_string()))


def _field(data, key, kind, where):
    value = data.get(key)
    if kind is int and isinstance(value, bool) or not isinstance(value, kind):
        raise RomError(f"{where}: no {kind.__name__} {key}")
    return value


def _read_bit(entry, inputs, where, rlimit, seed):
    if not isinstance(entry, dict):
        raise RomError(f"{where}: not a table")
    index = _field(entry, "index", int, where)
    where = f"{where} (index {index})"
    expression = _field(entry, "function", str, where)
    function = expression_function(expression, inputs)

    rows = _field(entry, "matrix", list, where)
    try:
        matrix = evaluate.validate(rows, inputs)
        evaluate.check(matrix, function)
    except evaluate.LatticeError as error:
        raise RomError(f"{where}: matrix: {error}") from None
    for key, value in (("rows", len(matrix)), ("cols", len(matrix[0])), ("switches", len(matrix) * len(matrix[0]))):
        if _field(entry, key, int, where) != value:
            raise RomError(f"{where}: {key} is {entry[key]}, the matrix gives {value}")

    weakest = None
    if function.ones():
        weakest = (_field(entry, "weakest_path", int, where),
                   int(_field(entry, "weakest_address", str, where), 2))
        found = evaluate.weakest_path(matrix, function)
        if weakest != found:
            raise RomError(f"{where}: weakest path {weakest[0]} at {_address(weakest[1])}, the matrix gives "
                           f"{found[0]} at {_address(found[1])}")

    tried = []
    for number, attempt in enumerate(_field(entry, "smaller", list, where)):
        place = f"{where}: smaller[{number}]"
        if not isinstance(attempt, dict):
            raise RomError(f"{place}: not a table")
        status = _field(attempt, "status", str, place)
        if status not in ("unsat", "undecided"):
            raise RomError(f"{place}: status '{status}', a smaller size is unsat or undecided")
        tried.append(Attempt(*(_field(attempt, key, int, place) for key in ("rows", "cols", "rating")), status,
                             _field(attempt, "rlimit", int, place), _field(attempt, "rlimit_count", int, place),
                             attempt.get("reason", "")))

    path_bound = _field(entry, "bound", int, where)
    if path_bound != bound.path_bound(function)[0]:
        raise RomError(f"{where}: bound {path_bound}, the function gives {bound.path_bound(function)[0]}")
    head = _field(entry, "head", str, where)
    rating = _field(entry, "rating", int, where)
    fallback = _field(entry, "fallback", bool, where)
    if bound.HEAD_RATINGS.get(head) != rating:
        raise RomError(f"{where}: the head {head} is not rated {rating}")
    if fallback != (rating != bound.head_for(path_bound)[1]) or rating < path_bound:
        raise RomError(f"{where}: rating {rating} with fallback {str(fallback).lower()} does not follow from "
                       f"the bound {path_bound}")
    if weakest is not None and weakest[0] > rating:
        raise RomError(f"{where}: the weakest path of {weakest[0]} switches exceeds the rating {rating}")
    return Bit(index, function, expression, path_bound, head, rating, fallback, matrix, weakest, tuple(tried),
               rlimit, _field(entry, "rlimit_count", int, where), seed)


def read_lattices(path):
    """The whole lattices file, each matrix checked against its function."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise RomError(f"{path}: {error.strerror or error}") from None
    except tomllib.TOMLDecodeError as error:
        raise RomError(f"{path}: {error}") from None

    where = str(path)
    inputs = tuple(_field(data, "inputs", list, where))
    if inputs != INPUTS:
        raise RomError(f"{where}: inputs {' '.join(map(str, inputs))}, expected {' '.join(INPUTS)}")
    order = _field(data, "order", list, where)
    if not all(isinstance(net, str) and net for net in order):
        raise RomError(f"{where}: order holds an entry that is not a net name")
    orders_tried = _field(data, "orders_tried", int, where)
    if orders_tried < 0:
        raise RomError(f"{where}: orders_tried is {orders_tried}")
    rlimit = _field(data, "rlimit", int, where)
    seed = _field(data, "seed", int, where)

    entries = _field(data, "bit", list, where)
    bits = tuple(_read_bit(entry, inputs, f"{where}: bit {number}", rlimit, seed) for number, entry in enumerate(entries))
    if [bit.index for bit in bits] != list(range(WIDTH)):
        raise RomError(f"{where}: bits {[bit.index for bit in bits]}, expected 0 to {WIDTH - 1} in order")
    return Lattices(_field(data, "table", str, where), inputs, _field(data, "max_switches", int, where), rlimit, seed,
                    _field(data, "z3", str, where), tuple(order), orders_tried, bits)


ROM = "xl_rom16x8"
LATTICES = ROOT / "exlatt" / "slice" / "rom16x8.toml"


def slices(path=LATTICES, prefix=ROM):
    """The ROM's bit slices as gates, from its lattices file, each with the array's strap order."""
    from exlatt.slice import gates

    lattices = read_lattices(path)
    if not lattices.order:
        raise RomError(f"{path}: no strap order; run {COMMAND} --table {lattices.table}")
    made = [gates.rom_gate(prefix, bit.index, bit.matrix, lattices.inputs, bit.expression, bit.head, lattices.order)
            for bit in lattices.bits]
    return {gate.name: gate for gate in made}


def _size(rows, cols):
    return f"{rows} x {cols}"


def synthesis_page(command, table_path, bits, max_switches=MAX_SWITCHES, rlimit=RLIMIT, seed=SEED, z3_version=""):
    lines = [f".. written by {command}", ""]
    lines += rst.paragraph(
        f"Each bit of ``{_relative(table_path)}`` was synthesised with the SMT kernel of z3 {z3_version} at the "
        f"rating of its head, over every size of at most {max_switches} switches, smallest first, with the "
        f"resource limit rlimit {rlimit} for each size and the random seed {seed}. The resource count is z3's "
        "``rlimit count`` of the run. A constant bit is not synthesised.")

    summary = []
    for bit in bits:
        weakest = "none" if bit.weakest is None else str(bit.weakest[0])
        address = "" if bit.weakest is None else _address(bit.weakest[1])
        summary.append([bit.index, f"``{bit.expression}``", bit.bound, bit.head, bit.rating,
                        "yes" if bit.fallback else "no", _size(bit.rows, bit.cols), bit.switches, weakest, address,
                        bit.rlimit_count])
    lines += rst.table(["Bit", "Function", "Bound", "Head", "Rating", "Fallback", "Size", "Switches",
                        "Weakest path", "At", "rlimit count"], summary)
    lines.append("")

    for bit in bits:
        title = f"Bit {bit.index}"
        lines += [title, "~" * len(title), ""]
        constant = bit.function.table in ((0,) * WORDS, (1,) * WORDS)
        if constant:
            value = bit.function.table[0]
            lines += rst.paragraph(f"The bit is the constant {value}, so its lattice is one switch tied to "
                                   f"{'VPWR' if value else 'VGND'}.")
        elif not bit.tried:
            lines += rst.paragraph(f"The {_size(bit.rows, bit.cols)} lattice is the first size searched.")
        else:
            undecided = [attempt for attempt in bit.tried if attempt.status == "undecided"]
            sizes = "1 smaller size" if len(bit.tried) == 1 else f"{len(bit.tried)} smaller sizes"
            text = (f"The {_size(bit.rows, bit.cols)} lattice was found after {sizes}, of which "
                    f"{len(bit.tried) - len(undecided)} are unsat and {len(undecided)} undecided at rlimit {rlimit}.")
            if bit.fallback:
                text += (f" No size of at most {max_switches} switches was found at the rating {bit.tried[0].rating} "
                         f"of the bound, so the bit fell back to rating {bit.rating} and {bit.head}.")
            lines += rst.paragraph(text)
            rows = [[_size(attempt.rows, attempt.cols), attempt.rows * attempt.cols, attempt.rating, attempt.status,
                     attempt.rlimit_count] for attempt in bit.tried]
            rows.append([_size(bit.rows, bit.cols), bit.switches, bit.rating, "sat", bit.rlimit_count])
            lines += rst.table(["Size", "Switches", "Rating", "Result", "rlimit count"], rows)
            lines.append("")
        if not constant:
            lines += rst.paragraph("The lattice is below, with row 0 at the top plate.")
        lines += rst.table([f"Column {column}" for column in range(bit.cols)],
                           [[f"``{literal}``" for literal in row] for row in bit.matrix])
        lines.append("")
    return "\n".join(lines).rstrip() + "\n"


def strap_search(bits, orders=None, limit=None):
    """The strap order of the whole array from the fixed list, every lattice routed as its slice draws it."""
    from exlatt.slice import floorplan, order

    pitch, field = floorplan.rom_outline([bit.matrix for bit in bits])
    by_index = {bit.index: bit for bit in bits}

    def routes(index, matrix, straps):
        floorplan.lattice_routes(matrix, straps, field, pitch)

    def again(index, tried):
        return resynthesise(by_index[index], tried)

    return order.search({bit.index: bit.matrix for bit in bits}, routes, again,
                        order.candidate_orders(INPUTS) if orders is None else orders,
                        order.RESYNTHESIS_LIMIT if limit is None else limit)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__)
    parser.add_argument("--table", required=True, help="16 words of 8 bits")
    parser.add_argument("--lattices", help="lattices file (default exlatt/slice/TABLE.toml)")
    parser.add_argument("--doc", help="synthesis page (default doc/generated/TABLE_synthesis.rst)")
    parser.add_argument("--max-switches", type=int, default=MAX_SWITCHES)
    parser.add_argument("--rlimit", type=int, default=RLIMIT)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--order", help="strap nets of one period, comma-separated, written to the lattices file")
    arguments = parser.parse_args(argv)

    import z3

    stem = Path(arguments.table).stem
    lattices = Path(arguments.lattices or ROOT / "exlatt" / "slice" / f"{stem}.toml")
    page = Path(arguments.doc or ROOT / "doc" / "generated" / f"{stem}_synthesis.rst")
    command = " ".join([COMMAND, *(sys.argv[1:] if argv is None else argv)])
    options = dict(max_switches=arguments.max_switches, rlimit=arguments.rlimit, seed=arguments.seed)
    order = tuple(net.strip() for net in arguments.order.split(",")) if arguments.order else ()
    if any(not net for net in order):
        parser.exit(2, f"{COMMAND}: error: --order names an empty net\n")

    def progress(bit, seconds):
        weakest = "none" if bit.weakest is None else bit.weakest[0]
        print(f"bit {bit.index}  {bit.expression:<40} bound {bit.bound}  {bit.head} rating {bit.rating}"
              f"{' (fallback)' if bit.fallback else ''}  {bit.rows}x{bit.cols}  weakest {weakest}  "
              f"{len(bit.tried)} smaller  {seconds:.1f} s", flush=True)

    try:
        table = read_table(arguments.table)
        bits = synthesise_table(table, progress=progress, **options)
    except RomError as error:
        parser.exit(1, f"{COMMAND}: error: {error}\n")

    orders_tried = 0
    if not order:
        try:
            found = strap_search(bits)
        except SliceError as error:
            parser.exit(1, f"{COMMAND}: error: {error}\n")
        bits = [replace(bit, matrix=found.lattices[bit.index],
                                    weakest=evaluate.weakest_path(found.lattices[bit.index], bit.function)
                                    if bit.function.ones() else None) for bit in bits]
        order, orders_tried = found.order, found.tried
        print(f"strap order {' '.join(order)}, order {orders_tried} of the list, "
              f"{len(found.resynthesised)} lattices synthesised again")

    write_lattices(lattices, arguments.table, bits, order, orders_tried, command=command, **options)
    page.write_text(synthesis_page(command, arguments.table, bits, z3_version=z3.get_version_string(), **options))
    print(lattices)
    print(page)
    return 0


if __name__ == "__main__":
    sys.exit(main())
