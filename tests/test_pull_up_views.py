import dataclasses
import math
import re
import subprocess
from pathlib import Path

import pytest

from exlatt import cells, liberty
from exlatt.characterize import cell as characterised, writer
from exlatt.characterize.corners import Corner
from exlatt.views import datasheet, verilog
from exlatt.views.datasheet import DatasheetError
from exlatt.views.verilog import VerilogError
from tests.samples import HEAD_SAMPLE

ROOT = Path(__file__).resolve().parents[1]
LOAD = cells.CELLS["xl_pload_1"]
TIE = cells.CELLS["xl_tiehi"]
TT = Corner("tt_025C_1v80", "tt", 1.8, 25)
SS = Corner("ss_100C_1v60", "ss", 1.6, 100, "high", "high")
BENCH = ROOT / "tests" / "cases" / "pull_up_bench.sp"
KIT = {"tt": ROOT / "tests" / "fixtures" / "sky130_fd_sc_hd__tt_025C_1v80.inv_1.lib",
       "ss": ROOT / "tests" / "fixtures" / "sky130_fd_sc_hd__ss_100C_1v60.inv_1.lib"}
FIGURES = [name for name, _, _ in datasheet.PULL_UP_ROWS]


def leakage_result(name):
    return characterised.Result(name, TT.name, characterised.SLEWS_NS, characterised.LOADS_PF, [("", 0.0)], {}, [], 1)


def pin_block(lines, pin):
    text = "\n".join(lines)
    start = text.index(f'pin ("{pin}")')
    return text[start:text.index("\n    }", start)]


def library_with(tmp_path, groups, name="with_pull_up.lib"):
    """The head sample with more cell groups before its closing brace."""
    text = HEAD_SAMPLE.read_text().rstrip()
    assert text.endswith("}")
    path = tmp_path / name
    path.write_text(text[:-1] + "\n".join(groups) + "\n}\n")
    return path


def written_library(tmp_path):
    groups = writer.cell_group(LOAD, leakage_result("xl_pload_1"), 5.6304) + \
        writer.cell_group(TIE, leakage_result("xl_tiehi"), 5.6304)
    return library_with(tmp_path, groups)


# Liberty

def test_pull_up_pin_has_its_driver_type():
    block = pin_block(writer.cell_group(LOAD, leakage_result("xl_pload_1"), 5.6304), "X")
    assert re.search(r'function : "1";\n\s+driver_type : pull_up;\n', block)


def test_tie_pin_has_no_driver_type():
    block = pin_block(writer.cell_group(TIE, leakage_result("xl_tiehi"), 5.6304), "HI")
    assert "driver_type" not in block


@pytest.mark.parametrize("change", [
    {"pull_up": ("VPWR",)},
    {"logic": {"X": "0"}},
    {"three_state": {"X": "1"}},
], ids=["not an output", "function 0", "released"])
def test_writer_refuses_a_pull_up_that_is_not_a_held_one(change):
    spec = dataclasses.replace(LOAD, **change)
    with pytest.raises(writer.WriterError, match="given as a pull-up"):
        writer.cell_group(spec, leakage_result("xl_pload_1"), 5.6304)


def test_characteriser_runs_the_load_as_a_tie(tmp_path):
    netlist = ROOT / "cells" / "xl_pload_1.spice"
    result = characterised.characterize(LOAD, "xl_pload_1", TT, netlist, tmp_path)
    assert result.arcs == [] and result.capacitance == {}
    assert result.leakage == [("", 0.0)]


def tool(*command, cwd):
    completed = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=120)
    return completed.returncode, completed.stdout + completed.stderr


def test_opensta_and_yosys_read_the_driver_type(tmp_path):
    lef = tmp_path / "lef"
    lef.mkdir()
    source = (ROOT / "lef" / "xl_tiehi.lef").read_text()
    (lef / "xl_tiehi.lef").write_text(source)
    (lef / "xl_pload_1.lef").write_text(re.sub(r"\bHI\b", "X", source.replace("xl_tiehi", "xl_pload_1")))
    text = writer.liberty(TT, [leakage_result("xl_pload_1"), leakage_result("xl_tiehi")], cells.CELLS, lef)
    assert text.count("driver_type : pull_up;") == 1
    (tmp_path / "pull_up.lib").write_text(text)
    (tmp_path / "read.tcl").write_text("read_liberty pull_up.lib\nputs \"liberty read\"\nexit\n")
    status, output = tool("sta", "-no_init", "-exit", "read.tcl", cwd=tmp_path)
    assert status == 0 and "liberty read" in output, output
    assert not re.search(r"warning|error", output, re.I), output
    status, output = tool("yosys", "-p", "read_liberty -lib pull_up.lib", cwd=tmp_path)
    assert status == 0 and "End of script" in output, output
    assert not re.search(r"warning|error", output, re.I), output


# Verilog

def model(path, name):
    return verilog.verilog_text(liberty.Library(path, whole=True), name, cells.CELLS[name])


def test_load_model_is_a_pullup(tmp_path):
    text = model(written_library(tmp_path), "xl_pload_1")
    assert "  pullup (X);\n" in text
    assert "assign" not in text


def test_tie_model_keeps_its_assign(tmp_path):
    text = model(written_library(tmp_path), "xl_tiehi")
    assert "  assign HI = 1'b1;\n" in text
    assert "pullup" not in text


def test_model_needs_the_driver_type(tmp_path):
    path = written_library(tmp_path)
    path.write_text(path.read_text().replace("      driver_type : pull_up;\n", ""))
    with pytest.raises(VerilogError, match="driver_type none in the Liberty and pull_up from the cell table"):
        model(path, "xl_pload_1")


def test_model_refuses_a_driver_type_the_table_does_not_give(tmp_path):
    path = written_library(tmp_path)
    text = path.read_text()
    start = text.index('pin ("HI")')
    path.write_text(text[:start] + text[start:].replace('function : "1";', 'function : "1";\n      driver_type : pull_up;', 1))
    with pytest.raises(VerilogError, match="driver_type pull_up in the Liberty and none from the cell table"):
        model(path, "xl_tiehi")


def test_model_refuses_a_pull_up_of_another_function(tmp_path):
    path = written_library(tmp_path)
    spec = dataclasses.replace(LOAD, logic={"X": "0"})
    text = path.read_text()
    path.write_text(text.replace('function : "1";\n      driver_type', 'function : "0";\n      driver_type'))
    with pytest.raises(VerilogError, match="pull-up X has the function 0"):
        verilog.verilog_text(liberty.Library(path, whole=True), "xl_pload_1", spec)


# gate-level simulation: a driven 0 wins over the pull-up, and with nothing else on the net it reads 1

SIMULATION = """module bench;
  reg enable, drive;
  wire x;
  CELL load (.PIN(x));
  assign x = enable ? drive : 1'bz;
  initial begin
    enable = 0; drive = 0;
    #1 $display("alone %b", x);
    enable = 1;
    #1 $display("driven_0 %b", x);
    drive = 1;
    #1 $display("driven_1 %b", x);
  end
endmodule
"""
STATES = ("alone", "driven_0", "driven_1")


def simulated(tmp_path, name, pin, text, *defines):
    (tmp_path / f"{name}.v").write_text(text)
    (tmp_path / "bench.v").write_text(SIMULATION.replace("CELL", name).replace("PIN", pin))
    status, output = tool("iverilog", *defines, "-o", "bench.vvp", "bench.v", f"{name}.v", cwd=tmp_path)
    assert status == 0, output
    status, output = tool("vvp", "-n", "bench.vvp", cwd=tmp_path)
    assert status == 0, output
    return levels(output)


def levels(output):
    found = dict(re.findall(r"^(\w+) ([01xz])$", output, re.M))
    missing = [state for state in STATES if state not in found]
    if missing:
        raise AssertionError(f"the simulation prints no {', '.join(missing)}")
    return found


@pytest.mark.parametrize("defines", [(), ("-DUSE_POWER_PINS",)], ids=["signals", "power pins"])
def test_a_driven_zero_overrides_the_pull_up(tmp_path, defines):
    text = model(written_library(tmp_path), "xl_pload_1")
    assert simulated(tmp_path, "xl_pload_1", "X", text, *defines) == {"alone": "1", "driven_0": "0", "driven_1": "1"}


def test_a_tie_fights_a_driven_zero(tmp_path):
    text = model(written_library(tmp_path), "xl_tiehi")
    assert simulated(tmp_path, "xl_tiehi", "HI", text)["driven_0"] == "x"


def test_simulation_with_a_missing_line_fails():
    with pytest.raises(AssertionError, match="prints no driven_1"):
        levels("alone 1\ndriven_0 0\n")
    with pytest.raises(AssertionError, match="prints no driven_0"):
        levels("alone 1\ndriven_0 O\ndriven_1 1\n")


# datasheet

def bench_of(path):
    return datasheet.PullUpBench(str(path), (), "three resistors", 10)


def deck_with(tmp_path, old, new):
    text = BENCH.read_text()
    assert text.count(old) == 1
    path = tmp_path / "pload.sp"
    path.write_text(text.replace(old, new))
    return path


def test_pull_up_figures_of_the_case_deck(tmp_path):
    columns = datasheet.pull_up_figures(bench_of(BENCH), {"tt": TT, "ss": SS}, tmp_path)
    # 160 kohm over 14 kohm, and the rise from there to 90 % with 160 kohm and 10 fF
    for column, vdd in (("tt", 1.8), ("ss", 1.6)):
        figures = columns[column]
        assert figures["x_low_v"] == pytest.approx(vdd * 14 / 174, rel=1e-3)
        assert figures["static_ua"] == pytest.approx(vdd / 174e3 * 1e6, rel=1e-3)
        assert figures["rise_ns"] == pytest.approx(1.6 * math.log(160 / 174 / 0.1), rel=0.02)
        assert (figures["chain_kohm"], figures["load_kohm"]) == (14, 160)
    assert sorted(path.name for path in tmp_path.iterdir()) == ["ss_100C_1v60", "tt_025C_1v80"]


def test_missing_bench_names_its_path(tmp_path):
    with pytest.raises(DatasheetError, match=re.escape(f"{tmp_path / 'pload.sp'}: no pull-up testbench")):
        datasheet.pull_up_figures(bench_of(tmp_path / "pload.sp"), {"tt": TT}, tmp_path)


def test_default_bench_is_the_committed_one():
    bench = datasheet.PULL_UP_BENCHES["xl_pload_1"]
    assert bench.path == "benches/pload.sp"
    assert bench.netlists == ("build/extracted/xl_pload_1.spice", "build/extracted/xl_switch4.spice",
                              "build/extracted/xl_inv_1.spice")


@pytest.mark.parametrize("name", FIGURES)
def test_missing_figure_line_fails(tmp_path, name):
    text = BENCH.read_text()
    line = next(line for line in text.splitlines() if line.startswith(f'echo "{name} = '))
    path = deck_with(tmp_path, line + "\n", "")
    with pytest.raises(DatasheetError, match=f"prints no {name}"):
        datasheet.pull_up_figures(bench_of(path), {"tt": TT}, tmp_path)


def test_garbled_figure_line_fails(tmp_path):
    path = deck_with(tmp_path, 'echo "static_ua = $&static"', 'echo "static_ua = 10,3"')
    with pytest.raises(DatasheetError, match="static_ua is printed as '10,3'"):
        datasheet.pull_up_figures(bench_of(path), {"tt": TT}, tmp_path)


@pytest.mark.parametrize("value, holds", [("0", True), ("-0.001", False), ("1.8", True), ("1.801", False)])
def test_x_low_inside_the_supply(tmp_path, value, holds):
    path = deck_with(tmp_path, 'echo "x_low_v = $&x_low"', f'echo "x_low_v = {value}"')
    if holds:
        assert datasheet.pull_up_figures(bench_of(path), {"tt": TT}, tmp_path)["tt"]["x_low_v"] == float(value)
    else:
        with pytest.raises(DatasheetError, match="lies outside the supply"):
            datasheet.pull_up_figures(bench_of(path), {"tt": TT}, tmp_path)


@pytest.mark.parametrize("name, value, holds", [("load_kohm", "1e-6", True), ("load_kohm", "0", False),
                                                ("chain_kohm", "-1", False)])
def test_other_figures_are_positive(tmp_path, name, value, holds):
    text = BENCH.read_text()
    line = next(line for line in text.splitlines() if line.startswith(f'echo "{name} = '))
    path = deck_with(tmp_path, line, f'echo "{name} = {value}"')
    if holds:
        assert datasheet.pull_up_figures(bench_of(path), {"tt": TT}, tmp_path)["tt"][name] == float(value)
    else:
        with pytest.raises(DatasheetError, match=f"{name} {value} is not positive"):
            datasheet.pull_up_figures(bench_of(path), {"tt": TT}, tmp_path)


def pull_up_sources(tmp_path, bench=BENCH, **options):
    path = written_library(tmp_path)
    lef = tmp_path / "lef"
    lef.mkdir(exist_ok=True)
    source = (ROOT / "lef" / "xl_tiehi.lef").read_text()
    (lef / "xl_tiehi.lef").write_text(source)
    (lef / "xl_pload_1.lef").write_text(re.sub(r"\bHI\b", "X", source.replace("xl_tiehi", "xl_pload_1")))
    options = {"pull_up": {"xl_pload_1": bench_of(bench)}, "corners": {"tt": TT, "ss": SS}, **options}
    return datasheet.Sources({"tt": path, "ss": path}, KIT, config=ROOT / "signoff" / "exlatt.toml", lef=lef,
                             runs=tmp_path / "runs", **options)


def test_load_page(tmp_path):
    text = datasheet.page("xl_pload_1", LOAD, pull_up_sources(tmp_path))
    assert "X is a weak 1, which any driven 0 overrides." in text
    section = text[text.index("Pull-up\n-------\n"):]
    words = " ".join(section.split())
    assert f"over three resistors, from the testbench ``{BENCH}``" in words
    assert "to X at 90 % of VDD, with 10 fF on X" in words
    assert "run at tt_025C_1v80 and ss_100C_1v60" in words
    row = next(line for line in section.splitlines() if line.startswith("X low, load over the chain"))
    assert row.split()[-3:] == ["V", "0.145", "0.129"]
    assert (tmp_path / "runs" / "tt_025C_1v80").is_dir() and (tmp_path / "runs" / "ss_100C_1v60").is_dir()


def test_tie_page_has_no_weak_one(tmp_path, monkeypatch):
    # the kit fixtures hold inv_1 alone
    monkeypatch.delitem(datasheet.KIT_CELLS, "xl_tiehi")
    text = datasheet.page("xl_tiehi", TIE, pull_up_sources(tmp_path))
    assert "weak 1" not in text and "Pull-up" not in text


def test_load_page_with_a_missing_bench_fails(tmp_path):
    with pytest.raises(DatasheetError, match="pload.sp: no pull-up testbench"):
        datasheet.page("xl_pload_1", LOAD, pull_up_sources(tmp_path, bench=tmp_path / "pload.sp"))


def test_pull_up_without_a_bench_fails(tmp_path):
    with pytest.raises(DatasheetError, match="xl_pload_1 has a pull-up output, but no pull-up testbench"):
        datasheet.page("xl_pload_1", LOAD, pull_up_sources(tmp_path, pull_up={}))


def test_corner_of_a_column_from_its_liberty(tmp_path):
    sources = datasheet.Sources({"tt": HEAD_SAMPLE}, KIT, config=ROOT / "signoff" / "exlatt.limits.toml")
    assert sources.corner("tt") == TT
    other = tmp_path / "other.lib"
    other.write_text(HEAD_SAMPLE.read_text().replace('default_operating_conditions : "tt_025C_1v80"',
                                                     'default_operating_conditions : "nokit_025C_1v80"'))
    sources = datasheet.Sources({"tt": other}, KIT, config=ROOT / "signoff" / "exlatt.limits.toml")
    with pytest.raises(DatasheetError, match="operating conditions nokit_025C_1v80 are no corner"):
        sources.corner("tt")
