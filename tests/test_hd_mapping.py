import json
from pathlib import Path

import pytest

from exlatt import liberty
from exlatt.lattice.function import Function, read
from exlatt.study import hd_mapping
from exlatt.study.hd_mapping import MappingError, parse_statistics

EXCERPT = Path("tests/cases/yosys_stat_two_kinds.txt").read_text()
PAPER = "tests/cases/paper_function.txt"


# stat log

def test_two_cell_kinds():
    statistics = parse_statistics(EXCERPT)
    assert statistics.module == "kinds"
    assert statistics.cells == {"sky130_fd_sc_hd__clkinv_1": (1, 3.754), "sky130_fd_sc_hd__nand2_1": (2, 7.507)}
    assert statistics.area == pytest.approx(11.2608)


@pytest.mark.parametrize("old, new, message", [
    ("   Chip area for module '\\kinds': 11.260800\n", "", "no chip area"),
    ("11.260800", "11.26O800", "not a number"),
    ("11.260800", "0.000000", "not a positive area"),
    ("2    7.507", "2    9.507", "add up to 13.2610"),
    ("2    7.507", "3    7.507", "add up to 4 cells"),
    ("1    3.754", "1    -    ", "no area in the Liberty"),
    ("5. Printing statistics.", "5. Statistics.", "no statistics"),
])
def test_bad_log(old, new, message):
    assert old in EXCERPT
    with pytest.raises(MappingError, match=message):
        parse_statistics(EXCERPT.replace(old, new))


# runs

def test_paper_function(tmp_path):
    doc = tmp_path / "gate_paper_hd.rst"
    assert hd_mapping.main([PAPER, "--out", str(tmp_path), "--doc", str(doc)]) == 0
    report = json.loads((tmp_path / "report.json").read_text())
    assert report["area"] > 0 and report["check"] == {
        "method": "mapped netlist evaluated with the Liberty cell functions", "addresses": 16, "result": "match"}
    assert sum(cell["area"] for cell in report["cells"]) == pytest.approx(report["area"], abs=1e-4)
    assert doc.read_text().startswith(f".. written by python3 -m exlatt.study.hd_mapping {PAPER} --out ")

    # one address of f flipped must fail the check
    function = read(PAPER)
    wrong = Function(function.names, (1 - function.table[0],) + function.table[1:])
    netlist = json.loads((tmp_path / "mapped.json").read_text())
    with pytest.raises(MappingError, match="at address 0000"):
        hd_mapping.simulate(netlist, "paper_function", liberty.Library(report["liberty"]), wrong)


def test_missing_liberty(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert hd_mapping.main([PAPER, "--out", str(tmp_path / "out"), "--doc", str(tmp_path / "doc.rst")]) == 1
    assert "no Liberty" in capsys.readouterr().err
    assert not (tmp_path / "doc.rst").exists()


def test_yosys_failure(tmp_path):
    (tmp_path / "map.ys").write_text("read_verilog missing.v\n")
    with pytest.raises(MappingError, match="yosys exited 1"):
        hd_mapping.run_yosys(tmp_path)
