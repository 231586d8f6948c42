"""Literal matrices as text, and the cell port that carries each literal."""

import re

CONSTANTS = {"1": "VPWR", "0": "VGND"}
LITERAL = re.compile(r"^([a-z])('?)$")


class MatrixError(ValueError):
    pass


def port_name(literal):
    """a drives port A, a' drives A_N, and the constants tie to the rails."""
    if literal in CONSTANTS:
        return CONSTANTS[literal]
    match = LITERAL.match(literal)
    if not match:
        raise MatrixError(f"{literal!r} is not a literal (a variable a to z, its complement a', 1 or 0)")
    return match[1].upper() + ("_N" if match[2] else "")


def parse(text):
    """Rows separated by '/', literals by spaces: "a a' c' / b b' d' / c c 1"."""
    rows = [tuple(row.split()) for row in text.split("/")]
    if not rows or any(not row for row in rows):
        raise MatrixError(f"{text!r}: a literal matrix needs at least one literal in every row")
    if len({len(row) for row in rows}) != 1:
        raise MatrixError(f"{text!r}: rows of {', '.join(str(len(row)) for row in rows)} literals; a lattice is rectangular")
    for row in rows:
        for literal in row:
            port_name(literal)
    return tuple(rows)


def text(matrix):
    return " / ".join(" ".join(row) for row in matrix)


def ports(matrix):
    """Literal ports in a fixed order (true literals, complements, then rails), each once."""
    used = {port_name(literal) for row in matrix for literal in row}
    signals = sorted(name for name in used if name not in CONSTANTS.values())
    signals.sort(key=lambda name: name.endswith("_N"))
    return signals + [name for name in ("VPWR", "VGND") if name in used]
