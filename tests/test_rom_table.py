import re

import pytest

from exlatt.lattice.function import read
from exlatt.slice import rom

TABLE = "tests/cases/rom16x8.txt"
CONSTANT = "tests/cases/rom16x8_constant.txt"
PAPER = "tests/cases/paper_function.txt"

WORDS = ["10000101", "11001010", "00101011", "01110001", "11001011", "11010000", "01110000", "01111010",
         "10100011", "11101000", "00001000", "01010010", "11101101", "11110110", "01010111", "01011101"]

# bit 0 is the paper's function, the others as doc/rom.rst gives them
FUNCTIONS = {
    1: "a'b'c'd + a'b'cd' + a'bc'd' + a'bcd + ab'c'd' + ab'cd + abc'd + abcd'",
    2: "ab + a'b'c'd'",
    3: "b'c'd + b'cd' + bc'd' + bcd",
    4: "bc + bd + cd",
    5: "ac' + a'c",
    6: "b + d",
    7: "c'",
}


def test_table_reads_back():
    table = rom.read_table(TABLE)
    assert [format(word, "08b") for word in table.words] == WORDS
    assert table.function(0) == read(PAPER)
    for bit, expression in FUNCTIONS.items():
        assert table.function(bit) == rom.expression_function(expression), bit


def test_no_constant_bit():
    table = rom.read_table(TABLE)
    for bit in range(rom.WIDTH):
        assert 0 < len(table.function(bit).ones()) < rom.WORDS, bit


def test_words_without_addresses():
    table = rom.read_table(CONSTANT)
    assert table.lines == tuple(range(3, 19))
    assert table.function(7).table == (0,) * 16
    assert table.function(6).table == (1,) * 16


def test_no_bit_8():
    with pytest.raises(rom.RomError, match="no bit 8"):
        rom.read_table(TABLE).function(8)


def _lines():
    return open(TABLE).read().splitlines()


def _first_word():
    return next(number for number, line in enumerate(_lines(), start=1) if line and not line.startswith("#"))


def _write(tmp_path, lines):
    path = tmp_path / "table.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("offset, line, message", [
    (2, "0010 00101011 00000000", r"garbled line"),
    (2, "0011 00101011", r"address '0011', expected 0010"),
    (2, "001x 00101011", r"address '001x', expected 0010"),
    (3, "0011 01120001", r"bad digit '2' in the word '01120001'"),
    (3, "0011 0111000", r"the word '0111000' has 7 bits, expected 8"),
    (3, "0011 011100010", r"the word '011100010' has 9 bits, expected 8"),
])
def test_bad_word(tmp_path, offset, line, message):
    lines = _lines()
    number = _first_word() + offset
    lines[number - 1] = line
    path = _write(tmp_path, lines)
    with pytest.raises(rom.RomError, match=re.escape(f"{path}:{number}: ") + message):
        rom.read_table(path)


def test_short_table(tmp_path):
    lines = _lines()[:-1]
    path = _write(tmp_path, lines)
    with pytest.raises(rom.RomError, match=re.escape(f"{path}:{len(lines)}: ") + "the table ends after 15 words"):
        rom.read_table(path)


def test_long_table(tmp_path):
    lines = _lines() + ["", "00000000"]
    path = _write(tmp_path, lines)
    with pytest.raises(rom.RomError, match=re.escape(f"{path}:{len(lines)}: ") + "word 17, the table holds 16"):
        rom.read_table(path)


def test_empty_table(tmp_path):
    path = _write(tmp_path, ["# no words"])
    with pytest.raises(rom.RomError, match=re.escape(f"{path}:1: ") + "the table ends after 0 words"):
        rom.read_table(path)


def test_missing_table(tmp_path):
    with pytest.raises(rom.RomError, match="missing.txt"):
        rom.read_table(tmp_path / "missing.txt")
