"""xl_lattice_paper: the lattice of f = abc + a'b'c + ac'd' + a'c'd' between its two plates."""

from exlatt.lattice import library
from exlatt.pcells import lattice

NAME = "xl_lattice_paper"


def build(layout):
    cell = layout.create_cell(NAME)
    lattice.draw_lattice(cell, library.PAPER)
    return cell
