import ast
from pathlib import Path

CELLS = Path(__file__).resolve().parents[1] / "exlatt" / "cells"


def imported_modules(path):
    tree = ast.parse(path.read_text())
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            yield from (alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom) and node.module:
            yield node.module
            yield from (f"{node.module}.{alias.name}" for alias in node.names)


def cell_imports(path):
    own = {module.stem for module in CELLS.glob("*.py") if module.stem != "__init__"}
    return sorted({name for name in imported_modules(path)
                   if name.startswith("exlatt.cells.") and name.split(".")[2] in own})


def test_no_cell_module_imports_another():
    for path in sorted(CELLS.glob("*.py")):
        if path.stem != "__init__":
            assert cell_imports(path) == [], path.name


def test_an_import_of_another_cell_is_seen(tmp_path):
    module = tmp_path / "bad.py"
    module.write_text("from exlatt.cells.latch import poly_contact\nfrom exlatt import draw\n")
    assert cell_imports(module) == ["exlatt.cells.latch", "exlatt.cells.latch.poly_contact"]
