import itertools
import random

import pytest

from exlatt.lattice import evaluate
from exlatt.lattice.evaluate import LatticeError
from exlatt.lattice.function import Function, parse


def assignments(names):
    for bits in itertools.product((0, 1), repeat=len(names)):
        yield dict(zip(names, bits))


def random_lattices(count, names, seed=1234):
    draw = random.Random(seed)
    choices = evaluate.literals(names)
    for _ in range(count):
        rows, columns = draw.randint(1, 4), draw.randint(1, 4)
        yield tuple(tuple(draw.choice(choices) for _ in range(columns)) for _ in range(rows))


# duality

def test_conducts_exactly_when_not_blocked():
    names = ("a", "b", "c")
    constants = 0
    for lattice in random_lattices(300, names):
        constants += sum(literal in ("0", "1") for row in lattice for literal in row)
        for assignment in assignments(names):
            assert evaluate.conducts(lattice, assignment) != evaluate.blocks(lattice, assignment), (lattice, assignment)
    assert constants > 100


def test_shortest_path_is_a_path_of_on_switches():
    names = ("a", "b", "c")
    for lattice in random_lattices(100, names):
        for assignment in assignments(names):
            path = evaluate.shortest_path(lattice, assignment)
            if path is None:
                continue
            assert path[0][0] == 0 and path[-1][0] == len(lattice) - 1
            assert all(evaluate.switch_on(lattice[row][column], assignment) for row, column in path)
            assert all(abs(r0 - r1) + abs(c0 - c1) == 1 for (r0, c0), (r1, c1) in zip(path, path[1:]))
            assert len(path) >= len(lattice)


def test_constant_lattices():
    assert evaluate.conducts((("1",), ("1",)), {})
    assert evaluate.blocks((("0", "0", "0"),), {})
    assert not evaluate.blocks((("0", "1", "0"),), {})
    assert evaluate.blocks((("1", "1"), ("0", "1"), ("1", "0")), {})
    assert not evaluate.conducts((("1", "1"), ("0", "1"), ("1", "0")), {})


def test_switch_on():
    assert evaluate.switch_on("a", {"a": 1}) and not evaluate.switch_on("a'", {"a": 1})
    assert evaluate.switch_on("1", {}) and not evaluate.switch_on("0", {})


# truth tables and check

def test_column_is_and_row_is_or():
    assert evaluate.truth_table((("a",), ("b",)), ("a", "b")) == (0, 0, 0, 1)
    assert evaluate.truth_table((("a", "b"),), ("a", "b")) == (0, 1, 1, 1)


def test_check_accepts_the_function_it_computes():
    evaluate.check((("a", "a'"), ("b'", "b")), parse("inputs a b\nf = ab' + a'b"))


def test_check_fails_on_another_function():
    with pytest.raises(LatticeError, match=r"address 01 \(a b\) the lattice gives 1, f is 0"):
        evaluate.check((("a", "b"),), parse("inputs a b\nf = ab"))


@pytest.mark.parametrize("lattice, message", [
    ((("a", "b"), ("a",)), "rectangular"),
    ((), "at least one row"),
    (((),), "row 0"),
    (("ab",), "row 0"),
    ((("a", "x"),), "names no input"),
    ((("a''",),), "bad literal"),
    ((("2",),), "bad literal"),
    (((None,),), "bad literal"),
])
def test_bad_lattice(lattice, message):
    with pytest.raises(LatticeError, match=message):
        evaluate.truth_table(lattice, ("a", "b"))


# weakest path

# a = 1 conducts straight down either column; a = 0 must turn through the middle row
TURN = (("a", "1"),
        ("1", "1"),
        ("1", "a"))


def test_weakest_path_found_first():
    function = Function(("a",), (1, 1))
    assert evaluate.weakest_path(TURN, function) == (4, 0)


def test_weakest_path_found_last():
    flipped = tuple(tuple("a'" if literal == "a" else literal for literal in row) for row in TURN)
    assert evaluate.weakest_path(flipped, Function(("a",), (1, 1))) == (4, 1)


def test_weakest_path_tie_takes_lowest_address():
    function = Function(("a", "b"), (1, 1, 1, 1))
    assert evaluate.weakest_path(TURN, function) == (4, 0)
    flipped = tuple(tuple("a'" if literal == "a" else literal for literal in row) for row in TURN)
    assert evaluate.weakest_path(flipped, function) == (4, 2)


def test_weakest_path_checks_the_lattice_first():
    with pytest.raises(LatticeError, match="address 0"):
        evaluate.weakest_path(TURN, Function(("a",), (0, 1)))
