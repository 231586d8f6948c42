import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from exlatt.lattice import evaluate, function, library

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests/faults/exchange_literals.patch"
LITERAL_OF = {"VPWR": "1", "VGND": "0"}

DRAW = """
import json, sys
import exlatt
from exlatt import cells, draw
from exlatt.pcells import lattice
from tests.geometry import pad_literals
assert exlatt.__file__.startswith(sys.argv[1]), exlatt.__file__
layout = draw.new_layout()
cell = cells.CELLS["xl_lattice_paper"].generator()(layout)
frame = lattice.frame(3, 3, 0.42, 0.15, 1.38, 1.36)
print(json.dumps(pad_literals(cell, frame.column_x, frame.row_y)))
"""


def literal(port):
    if port in LITERAL_OF:
        return LITERAL_OF[port]
    return port[0].lower() + ("'" if port.endswith("_N") else "")


def drawn_matrix(root):
    result = subprocess.run([sys.executable, "-c", DRAW, str(root)], cwd=root, capture_output=True, text=True,
                            env={**os.environ, "PYTHONPATH": str(root)})
    assert result.returncode == 0, result.stderr
    return tuple(tuple(literal(port) for port in row) for row in json.loads(result.stdout))


@pytest.fixture(scope="module")
def patched_root(tmp_path_factory):
    root = tmp_path_factory.mktemp("fault")
    shutil.copytree(ROOT / "exlatt", root / "exlatt")
    shutil.copytree(ROOT / "tests", root / "tests", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "cells", root / "cells")
    subprocess.run(["patch", "-p1", "-s", "-d", str(root), "-i", str(PATCH)], check=True)
    return root


@pytest.fixture(scope="module")
def patched(patched_root):
    return drawn_matrix(patched_root)


def test_patch_says_it_is_a_test_bug():
    assert PATCH.read_text().splitlines()[0].lower().startswith("deliberate test bug")


def test_unpatched_layout_draws_the_library_matrix():
    assert drawn_matrix(ROOT) == library.PAPER


def test_two_different_literals_exchanged(patched):
    moved = [(row, column) for row in range(3) for column in range(3)
             if patched[row][column] != library.PAPER[row][column]]
    assert len(moved) == 2
    (first, second) = moved
    assert library.PAPER[first[0]][first[1]] == patched[second[0]][second[1]]
    assert library.PAPER[second[0]][second[1]] == patched[first[0]][first[1]]


def test_exchanged_lattice_computes_another_function(patched):
    paper = function.read(ROOT / "tests/cases/paper_function.txt")
    evaluate.check(library.PAPER, paper)
    with pytest.raises(evaluate.LatticeError):
        evaluate.check(patched, paper)


GATE = """
import json, sys
import exlatt
from exlatt import draw
from exlatt.slice import floorplan, gates
assert exlatt.__file__.startswith(sys.argv[1]), exlatt.__file__
layout = draw.new_layout()
floorplan.gate_paper(layout)
gate = gates.GATES["xl_gate_paper"]
print(json.dumps(floorplan.drawn_ports(layout.cell(gate.lattice_cell), floorplan.lattice_frame(gate))))
"""


def test_the_patched_gate_builds_and_wires_the_exchanged_literals(patched, patched_root):
    root = patched_root
    result = subprocess.run([sys.executable, "-c", GATE, str(root)], cwd=root, capture_output=True, text=True,
                            env={**os.environ, "PYTHONPATH": str(root)})
    assert result.returncode == 0, result.stderr
    wired = tuple(tuple(literal(port) for port in row) for row in json.loads(result.stdout))
    assert wired == patched != library.PAPER
