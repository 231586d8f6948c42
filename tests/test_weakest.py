import pytest

from exlatt.lattice import evaluate, library
from exlatt.lattice.evaluate import LatticeError
from exlatt.lattice.function import read
from exlatt.lattice.weakest import carrying, weakest_of, weakest_vector

NAMES = ("a", "b", "c", "d")
SINGLE = (("a",),)
COLUMN = (("a",), ("b",), ("c",))


def test_paper_lattice():
    vector = weakest_vector(library.PAPER, NAMES)
    assert vector.length == 3
    assert read("tests/cases/paper_function.txt").table[vector.address] == 1
    assert vector.assignment == read("tests/cases/paper_function.txt").assignment(vector.address)
    assert vector.path == evaluate.shortest_path(library.PAPER, vector.assignment)
    assert (vector.bits, vector.carrying) == ("0000", 3)


def test_longer_path_wins_in_either_order():
    for lattices, index in (([SINGLE, COLUMN], 1), ([COLUMN, SINGLE], 0)):
        vector = weakest_of(lattices, NAMES)
        assert (vector.index, vector.length, vector.bits) == (index, 3, "1110")


# both columns conduct through two switches, the wider one through twice as many
WIDE = (("a", "a"), ("a", "a"))
NARROW = (("a",), ("a",))


def test_fewer_carrying_switches_win_a_tie_in_either_order():
    for lattices, index in (([WIDE, NARROW], 1), ([NARROW, WIDE], 0)):
        vector = weakest_of(lattices, ("a",))
        assert (vector.index, vector.length, vector.carrying) == (index, 2, 2)


def test_fewer_carrying_switches_beat_a_lower_address():
    for lattice in ((("b", "b", "a"), ("b", "b", "a")), (("a", "b", "b"), ("a", "b", "b"))):
        vector = weakest_vector(lattice, ("a", "b"))
        assert (vector.bits, vector.length, vector.carrying) == ("10", 2, 2)


def test_equal_vectors_take_the_lowest_address():
    assert weakest_vector((("a", "b"), ("a", "b")), ("a", "b")).bits == "01"


def test_dead_end_carries_nothing():
    assert carrying((("1", "0"), ("1", "1"), ("1", "0")), {}) == 3
    assert carrying((("1", "0"), ("1", "1"), ("1", "1")), {}) == 5


def test_identical_lattices_give_the_same_pick():
    assert weakest_of([COLUMN, COLUMN], NAMES).index == 0


@pytest.mark.parametrize("lattice, message", [
    ((("0",),), "conducts at no address"),
    ((("a", "b"), ("a",)), "rectangular"),
    ((("a", "x"),), "names no input"),
])
def test_refused(lattice, message):
    with pytest.raises(LatticeError, match=message):
        weakest_vector(lattice, NAMES)
    with pytest.raises(LatticeError, match=f"lattice 1: .*{message}"):
        weakest_of([SINGLE, lattice], NAMES)
