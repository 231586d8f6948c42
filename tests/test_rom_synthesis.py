import re
import subprocess
import sys
import tomllib

import pytest

from exlatt.lattice import bound, evaluate
from exlatt.lattice.function import read
from exlatt.slice import rom
from exlatt.slice.gates import HEAD_RATINGS

TABLE = "tests/cases/rom16x8.txt"
CONSTANT = "tests/cases/rom16x8_constant.txt"
PAPER = "tests/cases/paper_function.txt"
LATTICES = "exlatt/slice/rom16x8.toml"

# three-input parity needs 3 x 4 at rating 3 and 3 x 3 at rating 4, so a count of 9 makes it fall back
PARITY3 = "b'c'd + b'cd' + bc'd' + bcd"
FALLBACK_COUNT = 9


def function(expression):
    return rom.expression_function(expression)


def shapes(max_switches):
    return [(rows, switches // rows) for switches in range(1, max_switches + 1)
            for rows in range(1, switches + 1) if switches % rows == 0]


# path bound and head

def test_bound_above_the_shortest_prime():
    # ab has degree 2, but 0000 lies only in a'b'c'd'
    assert bound.path_bound(function("ab + a'b'c'd'")) == (4, 0b0000)
    assert bound.head_for(4) == ("xl_head_x2", HEAD_RATINGS["xl_head_x2"])


def test_bound_of_the_paper_function():
    assert bound.path_bound(read(PAPER)) == (3, 0b0010)
    assert bound.head_for(3) == ("xl_head_x1", HEAD_RATINGS["xl_head_x1"])


@pytest.mark.parametrize("expression, expected", [
    ("ab + a'b'c'd'", (4, 0b0000)),     # largest at the first address where f = 1
    ("a'b' + abcd", (4, 0b1111)),       # largest at the last
    ("a'b'c'd' + b", (3, 0b0000)),      # a'c'd' holds 0000 and 0100
    ("a + b'c'd", (3, 0b0001)),
    ("a'bcd + a", (3, 0b0111)),         # bcd holds 0111 and 1111
])
def test_bound_takes_the_largest(expression, expected):
    assert bound.path_bound(function(expression)) == expected


def test_bound_of_constants():
    assert bound.path_bound(function("0")) == (0, None)
    assert bound.path_bound(function("1")) == (0, 0)
    assert bound.head_for(0) == ("xl_head_x1", HEAD_RATINGS["xl_head_x1"])


def test_degree_of_an_address_where_f_is_0():
    with pytest.raises(bound.BoundError, match="f is 0 at address 0001"):
        bound.degree(function("ab + a'b'c'd'"), 0b0001)


def test_no_head_past_the_highest_rating():
    highest = max(HEAD_RATINGS.values())
    assert bound.head_for(highest)[1] == highest
    with pytest.raises(bound.BoundError, match=f"bound of {highest + 1}"):
        bound.head_for(highest + 1)


def test_bound_against_the_prime_implicants():
    table = rom.read_table(TABLE)
    for bit in range(rom.WIDTH):
        bit_function = table.function(bit)
        primes = rom.prime_implicants(bit_function)
        degrees = [min(bin(mask).count("1") for mask, value in primes if address & mask == value)
                   for address in bit_function.ones()]
        assert bound.path_bound(bit_function)[0] == max(degrees), bit


# sums of products

def test_sum_of_products_of_each_bit():
    table = rom.read_table(TABLE)
    for bit in range(rom.WIDTH):
        assert function(rom.sum_of_products(table.function(bit))) == table.function(bit), bit
    assert rom.sum_of_products(read(PAPER)) == "c'd' + abc + a'b'c"


def test_sum_of_products_of_constants():
    assert rom.sum_of_products(function("0")) == "0"
    assert rom.sum_of_products(function("1")) == "1"


# the committed lattices file, without z3

def test_lattices_compute_the_table():
    lattices = rom.read_lattices(LATTICES)
    table = rom.read_table(TABLE)
    assert lattices.table == TABLE
    assert lattices.inputs == rom.INPUTS
    for bit in lattices.bits:
        assert evaluate.truth_table(bit.matrix, rom.INPUTS) == table.function(bit.index).table, bit.index
        assert function(bit.expression) == table.function(bit.index), bit.index


def test_lattices_fit_their_heads():
    for bit in rom.read_lattices(LATTICES).bits:
        rating = HEAD_RATINGS[bit.head]
        assert bit.rating == rating
        assert bit.rows <= rating, bit.index
        assert bit.weakest[0] <= rating, bit.index
        assert evaluate.weakest_path(bit.matrix, bit.function) == bit.weakest, bit.index


def test_lattices_record_every_smaller_size():
    lattices = rom.read_lattices(LATTICES)
    for bit in lattices.bits:
        searched = [(attempt.rows, attempt.cols, attempt.rating) for attempt in bit.tried]
        ratings = sorted(rating for rating in HEAD_RATINGS.values() if rating >= bit.bound)
        expected = []
        for rating in ratings[:ratings.index(bit.rating)]:
            expected += [(rows, cols, rating) for rows, cols in shapes(lattices.max_switches)]
        found = shapes(lattices.max_switches).index((bit.rows, bit.cols))
        expected += [(rows, cols, bit.rating) for rows, cols in shapes(lattices.max_switches)[:found]]
        assert searched == expected, bit.index
        for attempt in bit.tried:
            assert attempt.status in ("unsat", "undecided") and attempt.rlimit == lattices.rlimit
            assert attempt.rlimit_count > 0


def test_readers_leave_z3_out():
    code = ("import sys; from exlatt.slice import rom; rom.read_table('%s'); rom.read_lattices('%s'); "
            "sys.exit('z3' in sys.modules)" % (TABLE, LATTICES))
    assert subprocess.run([sys.executable, "-c", code]).returncode == 0


# reader of the lattices file

def test_missing_lattices(tmp_path):
    with pytest.raises(rom.RomError, match="missing.toml"):
        rom.read_lattices(tmp_path / "missing.toml")


def _garble(text, pattern, replacement):
    garbled = re.sub(pattern, replacement, text, count=1)
    assert garbled != text
    return garbled


@pytest.mark.parametrize("pattern, replacement, message", [
    (r"orders_tried = ", "orders_tried = = ", r"rom16x8.toml: "),
    (r"matrix = .*\n", 'matrix = [["0"]]\n', r"bit 0 .*matrix: at address"),
    (r"cols = 3\n", "cols = 4\n", r"cols is 4, the matrix gives 3"),
    (r'head = "xl_head_x1"', 'head = "xl_head_x2"', r"xl_head_x2 is not rated 3"),
    (r"bound = 3\n", "bound = 2\n", r"bound 2, the function gives 3"),
    (r'weakest_address = "\d+"', 'weakest_address = "1111"', r"weakest path 3 at 1111"),
    (r"orders_tried = \d+", "orders_tried = -1", r"orders_tried is -1"),
    (r'status = "unsat"', 'status = "sat"', r"status 'sat'"),
    (r"rlimit_count = (\d+)}", r'rlimit_count = "\1"}', r"no int rlimit_count"),
    (r"\ninputs = .*\n", "\n", r"no list inputs"),
])
def test_garbled_lattices(tmp_path, pattern, replacement, message):
    path = tmp_path / "rom16x8.toml"
    path.write_text(_garble(open(LATTICES).read(), pattern, replacement))
    with pytest.raises(rom.RomError, match=message):
        rom.read_lattices(path)


def test_lattices_without_a_bit(tmp_path):
    text = open(LATTICES).read()
    path = tmp_path / "rom16x8.toml"
    path.write_text(text[:text.rindex("[[bit]]")])
    with pytest.raises(rom.RomError, match=r"bits \[0, 1, 2, 3, 4, 5, 6\]"):
        rom.read_lattices(path)


# synthesis with z3

def test_constant_bits(tmp_path):
    table = rom.read_table(CONSTANT)
    bits = rom.synthesise_table(table)
    assert bits[7].matrix == (("0",),) and bits[7].weakest is None and bits[7].tried == ()
    assert bits[6].matrix == (("1",),) and bits[6].weakest == (1, 0) and bits[6].tried == ()
    assert (bits[7].expression, bits[6].expression) == ("0", "1")
    for bit in bits:
        assert evaluate.truth_table(bit.matrix, rom.INPUTS) == table.function(bit.index).table
    assert rom.resynthesise(bits[7], []) is None
    assert rom.resynthesise(bits[6], []) is None

    path = tmp_path / "constant.toml"
    rom.write_lattices(path, CONSTANT, bits, order=("A", "VGND", "A_N"), orders_tried=3)
    lattices = rom.read_lattices(path)
    assert lattices.bits == tuple(bits)
    assert (lattices.order, lattices.orders_tried) == (("A", "VGND", "A_N"), 3)
    assert open(path).readline().startswith("# written by python3 -m exlatt.slice.rom")
    assert tomllib.loads(path.read_text())["table"] == CONSTANT


def test_resynthesis_blocks_the_lattices_tried():
    bit = rom.synthesise_bit(0, function("a + b"))
    assert (bit.rows, bit.cols) == (1, 2)
    other = rom.resynthesise(bit, [])
    assert other != bit.matrix and (len(other), len(other[0])) == (1, 2)
    assert evaluate.truth_table(other, rom.INPUTS) == bit.function.table
    assert rom.resynthesise(bit, [other]) is None


def test_resynthesis_of_the_paper_lattice():
    bit = rom.read_lattices(LATTICES).bits[0]
    other = rom.resynthesise(bit, [])
    assert other != bit.matrix and (len(other), len(other[0])) == (3, 3)
    evaluate.check(other, bit.function)
    assert evaluate.weakest_path(other, bit.function)[0] <= bit.rating


def test_blocked_lattice_of_another_size():
    from exlatt.lattice import synth

    with pytest.raises(ValueError, match="is 1 x 1, the search is 1 x 2"):
        synth.synthesise(function("a + b"), 1, 2, blocked=[(("a",),)])


def test_fallback_to_rating_4():
    bit = rom.synthesise_bit(3, function(PARITY3), max_switches=FALLBACK_COUNT)
    assert bit.fallback and bit.bound == 3
    assert (bit.head, bit.rating) == ("xl_head_x2", HEAD_RATINGS["xl_head_x2"])
    assert (bit.rows, bit.cols) == (3, 3) and bit.weakest[0] == 4
    at_three = [attempt for attempt in bit.tried if attempt.rating == 3]
    assert [(attempt.rows, attempt.cols) for attempt in at_three] == shapes(FALLBACK_COUNT)
    assert all(attempt.status == "unsat" for attempt in at_three)


def test_nothing_found_names_the_bit():
    with pytest.raises(rom.RomError, match=r"bit 3 \(.*\): no lattice of at most 6 switches at rating 3 or 4, "
                                           r"28 sizes unsat and 0 undecided"):
        rom.synthesise_bit(3, function(PARITY3), max_switches=6)


def test_undecided_sizes_are_not_claimed():
    with pytest.raises(rom.RomError, match=r"at rating 3 or 4, \d+ sizes unsat and \d+ undecided at rlimit 2000"):
        rom.synthesise_bit(0, read(PAPER), max_switches=4, rlimit=2000)


def test_undecided_size_is_listed(monkeypatch):
    from exlatt.lattice import synth

    solve = synth.synthesise

    # a stand-in solver answers 2 x 2 undecided, because none of the rlimits tried left a smaller size open with a
    # larger one sat
    def synthesise(function, rows, cols, **options):
        if (rows, cols) == (2, 2):
            return synth.Result(rows, cols, "undecided", reason="canceled", statistics={"rlimit count": 1234})
        return solve(function, rows, cols, **options)

    monkeypatch.setattr(synth, "synthesise", synthesise)
    bit = rom.synthesise_bit(4, function("bc + bd + cd"))
    assert (bit.rows, bit.cols) == (2, 3)
    undecided = [attempt for attempt in bit.tried if attempt.status == "undecided"]
    assert undecided == [rom.Attempt(2, 2, 3, "undecided", rom.RLIMIT, 1234, "canceled")]

    page = rom.synthesis_page("python3 -m exlatt.slice.rom --table x.txt", "x.txt", [bit])
    assert page.startswith(".. written by python3 -m exlatt.slice.rom --table x.txt\n")
    assert "11 smaller sizes, of which 10 are unsat and 1 undecided at rlimit 20000000" in " ".join(page.split())
    assert any(line.split()[:5] == ["2", "x", "2", "4", "3"] and "undecided" in line for line in page.splitlines())


# the command

def test_command_writes_both_files(tmp_path):
    lattices, page = tmp_path / "constant.toml", tmp_path / "constant.rst"
    assert rom.main(["--table", CONSTANT, "--lattices", str(lattices), "--doc", str(page),
                     "--order", "A,A_N,VGND"]) == 0
    read = rom.read_lattices(lattices)
    assert read.order == ("A", "A_N", "VGND") and read.orders_tried == 0
    assert page.read_text().startswith(f".. written by python3 -m exlatt.slice.rom --table {CONSTANT} ")


def test_command_refuses_a_bad_table(tmp_path, capsys):
    path = tmp_path / "short.txt"
    path.write_text("\n".join(open(TABLE).read().splitlines()[:-1]) + "\n")
    with pytest.raises(SystemExit) as stop:
        rom.main(["--table", str(path), "--lattices", str(tmp_path / "x.toml"), "--doc", str(tmp_path / "x.rst")])
    assert stop.value.code == 1
    assert f"{path}:" in capsys.readouterr().err
    assert not (tmp_path / "x.toml").exists()
