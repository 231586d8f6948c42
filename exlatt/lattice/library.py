"""Literal matrices of the library's lattice cells, rows from the top plate down."""

# python3 -m exlatt.lattice.synth tests/cases/paper_function.txt --max-switches 9 --max-path 3, the 3 x 3 result
PAPER = (
    ("c'", "a", "b'"),
    ("1", "b", "c"),
    ("d'", "c", "a'"),
)

# f of the paper's lattice, over the inputs a b c d
PAPER_FUNCTION = "abc + a'b'c + ac'd' + a'c'd'"
