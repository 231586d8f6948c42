"""Lattice evaluation by plain graph search, kept apart from the solver so that it can check it."""

from collections import deque

CONSTANTS = ("0", "1")

FOUR = ((-1, 0), (1, 0), (0, -1), (0, 1))
EIGHT = FOUR + ((-1, -1), (-1, 1), (1, -1), (1, 1))


class LatticeError(Exception):
    pass


def literals(names):
    """Every literal over names, variables first, then the constants."""
    return tuple(text for name in names for text in (name, name + "'")) + ("1", "0")


def validate(lattice, names=None):
    """The lattice as a tuple of row tuples; names, when given, are the inputs that its literals may use."""
    if isinstance(lattice, str) or not lattice:
        raise LatticeError("a lattice needs at least one row")
    rows = []
    for index, row in enumerate(lattice):
        if isinstance(row, str) or not row:
            raise LatticeError(f"row {index} is not a non-empty sequence of literals")
        rows.append(tuple(row))
    width = len(rows[0])
    for index, row in enumerate(rows):
        if len(row) != width:
            raise LatticeError(f"row {index} has {len(row)} switches, row 0 has {width}, a lattice must be rectangular")
    allowed = None if names is None else set(literals(names))
    for index, row in enumerate(rows):
        for column, literal in enumerate(row):
            if not isinstance(literal, str) or not _well_formed(literal):
                raise LatticeError(f"switch ({index}, {column}) has the bad literal {literal!r}")
            if allowed is not None and literal not in allowed:
                raise LatticeError(f"switch ({index}, {column}) has the literal {literal!r}, which names no input of {' '.join(names)}")
    return tuple(rows)


def _well_formed(literal):
    if literal in CONSTANTS:
        return True
    return len(literal) in (1, 2) and literal[0].isalpha() and literal[1:] in ("", "'")


def assignment_of(names, address):
    """The value of each name in an address, the first name most significant."""
    width = len(names)
    return {name: (address >> (width - 1 - position)) & 1 for position, name in enumerate(names)}


def switch_on(literal, assignment):
    if literal == "1":
        return True
    if literal == "0":
        return False
    name = literal.rstrip("'")
    if name not in assignment:
        raise LatticeError(f"the literal {literal!r} names no input of the assignment")
    return bool(assignment[name]) != literal.endswith("'")


def _states(lattice, assignment):
    return [[switch_on(literal, assignment) for literal in row] for row in lattice]


def _search(state, starts, goal, steps):
    """Breadth-first search over the positions whose state is true; the path to a goal, or None."""
    rows, columns = len(state), len(state[0])
    parent = {}
    queue = deque()
    for start in starts:
        if state[start[0]][start[1]]:
            parent[start] = None
            queue.append(start)
    while queue:
        here = queue.popleft()
        if goal(here):
            path = []
            while here is not None:
                path.append(here)
                here = parent[here]
            return path[::-1]
        for down, across in steps:
            there = (here[0] + down, here[1] + across)
            if 0 <= there[0] < rows and 0 <= there[1] < columns and there not in parent and state[there[0]][there[1]]:
                parent[there] = here
                queue.append(there)
    return None


def shortest_path(lattice, assignment):
    """The switches, top to bottom, of a shortest four-connected path of on switches, or None."""
    lattice = validate(lattice)
    bottom = len(lattice) - 1
    starts = [(0, column) for column in range(len(lattice[0]))]
    return _search(_states(lattice, assignment), starts, lambda here: here[0] == bottom, FOUR)


def conducts(lattice, assignment):
    return shortest_path(lattice, assignment) is not None


def blocks(lattice, assignment):
    """True when an eight-connected path of off switches joins the left column to the right column."""
    lattice = validate(lattice)
    off = [[not on for on in row] for row in _states(lattice, assignment)]
    right = len(lattice[0]) - 1
    starts = [(row, 0) for row in range(len(lattice))]
    return _search(off, starts, lambda here: here[1] == right, EIGHT) is not None


def truth_table(lattice, names):
    lattice = validate(lattice, names)
    width = len(names)
    table = []
    for address in range(1 << width):
        assignment = {name: (address >> (width - 1 - index)) & 1 for index, name in enumerate(names)}
        table.append(int(conducts(lattice, assignment)))
    return tuple(table)


def _bits(address, width):
    return format(address, f"0{width}b") if width else "-"


def check(lattice, function):
    """Raise LatticeError at the first address where the lattice and the function differ."""
    table = truth_table(lattice, function.names)
    for address, (got, wanted) in enumerate(zip(table, function.table)):
        if got != wanted:
            inputs = " ".join(function.names)
            raise LatticeError(f"at address {_bits(address, function.width)} ({inputs}) the lattice gives {got}, f is {wanted}")


def weakest_path(lattice, function):
    """(length, address) of the longest shortest conducting path over the addresses where f = 1."""
    check(lattice, function)
    ones = function.ones()
    if not ones:
        raise LatticeError("f is never 1, so the lattice has no conducting path")
    weakest = None
    for address in ones:
        length = len(shortest_path(lattice, function.assignment(address)))
        if weakest is None or length > weakest[0]:
            weakest = (length, address)
    return weakest
