import re

import pytest

from exlatt.lattice import evaluate, library, synth
from exlatt.lattice.function import FunctionError, parse, read

PAPER = "tests/cases/paper_function.txt"


# function files

def test_paper_function():
    function = read(PAPER)
    assert function.names == ("a", "b", "c", "d")
    assert function.ones() == [0b0000, 0b0010, 0b0011, 0b0100, 0b1000, 0b1100, 0b1110, 0b1111]
    assert function.support() == ("a", "b", "c", "d")
    assert function.value({"a": 1, "b": 1, "c": 1, "d": 0}) == 1


def test_support_drops_unused_inputs():
    assert parse("inputs a b c\nf = ab + ab'").support() == ("a",)


@pytest.mark.parametrize("text, message", [
    ("inputs a b\nf = ax\n", r":2: unknown variable 'x'"),
    ("inputs a b\nf = a & b\n", r":2: bad token '&'"),
    ("inputs a b\nf = ab + + b\n", r":2: empty product"),
    ("inputs a b\nf = ab +\n", r":2: empty product"),
    ("inputs a b\n# f = ab\n", r"no 'f =' line"),
    ("inputs a b\ng = ab\n", r":2: bad token 'g'"),
    ("inputs a b a\nf = ab\n", r":1: input 'a' is named twice"),
    ("inputs a bc\nf = a\n", r":1: bad input name 'bc'"),
    ("f = ab\ninputs a b\n", r":1: 'f =' comes before"),
    ("inputs a b\nf = a''b\n", r":2: bad token \"a''\""),
])
def test_garbled_function(text, message):
    with pytest.raises(FunctionError, match=message):
        parse(text, "garbled.txt")


def test_missing_function_file(tmp_path):
    with pytest.raises(FunctionError, match="missing.txt"):
        read(tmp_path / "missing.txt")


# small functions with known answers

@pytest.mark.parametrize("text, rows, cols", [
    ("inputs a b\nf = b'", 1, 1),
    ("inputs a b\nf = ab", 2, 1),
    ("inputs a b\nf = a + b", 1, 2),
    ("inputs a b\nf = ab' + a'b", 2, 2),
])
def test_smallest_lattice(text, rows, cols):
    function = parse(text)
    result = synth.synthesise(function, rows, cols)
    assert result.status == "sat"
    assert len(result.lattice) == rows and {len(row) for row in result.lattice} == {cols}
    evaluate.check(result.lattice, function)
    for shape in synth.shapes(rows * cols - 1):
        assert synth.synthesise(function, *shape).status == "unsat", shape


def test_size_too_small_is_unsat():
    result = synth.synthesise(read(PAPER), 2, 2)
    assert result.status == "unsat" and result.lattice is None


def test_small_rlimit_is_undecided_not_unsat():
    result = synth.synthesise(read(PAPER), 2, 2, rlimit=2000)
    assert result.status == "undecided" and result.lattice is None
    assert "resource" in result.reason


def test_command_fails_when_a_size_is_undecided(capsys):
    assert synth.main([PAPER, "--max-switches", "4", "--rlimit", "2000"]) == 1
    table = [line.split() for line in capsys.readouterr().out.splitlines() if re.match(r"\d+x\d+ ", line)]
    rows = {fields[0]: fields[2] for fields in table}
    assert len(rows) == len(synth.shapes(4))
    assert rows["2x2"] == "undecided"
    assert set(rows.values()) <= {"unsat", "undecided"}


# series limit

def test_max_path_refuses_a_turn():
    majority = parse("inputs a b c\nf = ab + bc + ac")
    free = synth.synthesise(majority, 3, 2)
    assert free.status == "sat"
    assert evaluate.weakest_path(free.lattice, majority)[0] == 4
    assert synth.synthesise(majority, 3, 2, max_path=3).status == "unsat"
    assert synth.synthesise(majority, 3, 2, max_path=4).status == "sat"


def test_max_path_below_the_rows():
    function = parse("inputs a b c\nf = abc")
    assert synth.synthesise(function, 3, 1, max_path=3).status == "sat"
    assert synth.synthesise(function, 3, 1, max_path=2).status == "unsat"


# the paper's function

def test_paper_lattice_fits_the_head():
    function = read(PAPER)
    evaluate.check(library.PAPER, function)
    assert evaluate.weakest_path(library.PAPER, function) == (3, 0)


def test_paper_function_at_3x3_with_max_path_3():
    function = read(PAPER)
    result = synth.synthesise(function, 3, 3, max_path=3)
    assert result.status == "sat"
    assert evaluate.weakest_path(result.lattice, function)[0] == 3
