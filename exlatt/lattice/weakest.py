"""The weakest vector of a lattice: the address at which it conducts through its weakest path."""

import dataclasses
from collections import deque

from exlatt.lattice import evaluate
from exlatt.lattice.evaluate import LatticeError


@dataclasses.dataclass(frozen=True)
class Vector:
    names: tuple
    address: int
    assignment: dict
    length: int
    path: list
    carrying: int   # on switches that lie on some conducting path
    index: int | None = None   # position in the list given to weakest_of

    @property
    def bits(self):
        return format(self.address, f"0{len(self.names)}b") if self.names else "-"


def _augment(residual, source, sink):
    parent = {source: None}
    queue = deque([source])
    while queue and sink not in parent:
        here = queue.popleft()
        for there, capacity in residual[here].items():
            if capacity > 0 and there not in parent:
                parent[there] = here
                queue.append(there)
    if sink not in parent:
        return False
    there = sink
    while parent[there] is not None:
        here = parent[there]
        residual[here][there] -= 1
        residual[there][here] += 1
        there = here
    return True


def _on_some_path(on, switch, last_row):
    """True when a simple path of on switches from the top row to the bottom row passes through switch.

    That is the case exactly when two paths leave switch, one to each plate, and share no other
    switch, which a unit-capacity flow of two decides.
    """
    residual = {}

    def link(here, there):
        residual.setdefault(here, {})[there] = 1
        residual.setdefault(there, {}).setdefault(here, 0)

    link("top", "sink")
    link("bottom", "sink")

    # split every switch so that each one is used by at most one of the two paths
    for position in on:
        link(("in", position), ("out", position))
        row, column = position
        for down, across in evaluate.FOUR:
            neighbour = (row + down, column + across)
            if neighbour in on:
                link(("out", position), ("in", neighbour))
        if row == 0:
            link(("out", position), "top")
        if row == last_row:
            link(("out", position), "bottom")

    source = ("out", switch)
    return _augment(residual, source, "sink") and _augment(residual, source, "sink")


def carrying(lattice, assignment):
    """Count of on switches that lie on some conducting path at assignment."""
    lattice = evaluate.validate(lattice)
    on = {(row, column) for row, line in enumerate(lattice) for column, literal in enumerate(line)
          if evaluate.switch_on(literal, assignment)}
    return sum(_on_some_path(on, switch, len(lattice) - 1) for switch in on)


def _strength(vector):
    return (-vector.length, vector.carrying, vector.address)


def weakest_vector(lattice, names):
    """The conducting address whose shortest path is longest, then with the fewest carrying switches, then the lowest."""
    names = tuple(names)
    if len(set(names)) != len(names):
        raise LatticeError(f"inputs {' '.join(names)}: an input is named twice")
    lattice = evaluate.validate(lattice, names)

    weakest = None
    for address in range(1 << len(names)):
        assignment = evaluate.assignment_of(names, address)
        path = evaluate.shortest_path(lattice, assignment)
        if path is None:
            continue
        vector = Vector(names, address, assignment, len(path), path, carrying(lattice, assignment))
        if weakest is None or _strength(vector) < _strength(weakest):
            weakest = vector

    if weakest is None:
        raise LatticeError(f"the lattice {lattice} conducts at no address of {' '.join(names) or 'no inputs'}")
    return weakest


def weakest_of(lattices, names):
    """The weakest vector of any lattice in the list, with its index there."""
    lattices = list(lattices)
    if not lattices:
        raise LatticeError("no lattice to search")

    picks = []
    for index, lattice in enumerate(lattices):
        try:
            lattice = evaluate.validate(lattice, names)
            vector = weakest_vector(lattice, names)
        except LatticeError as error:
            raise LatticeError(f"lattice {index}: {error}") from None
        picks.append((lattice, dataclasses.replace(vector, index=index)))

    # the matrix itself breaks a full tie, so the pick does not depend on the order of the list
    return min(picks, key=lambda pick: (_strength(pick[1]), len(pick[0]), len(pick[0][0]), pick[0], pick[1].index))[1]
