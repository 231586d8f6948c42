import re
from pathlib import Path

import pytest

from exlatt import liberty
from exlatt.cells import CELLS, CellSpec
from exlatt.liberty import LibertyError
from tests.samples import SAMPLE, variant
from exlatt.views import datasheet, verilog
from exlatt.views.datasheet import DatasheetError
from exlatt.views.verilog import VerilogError

ROOT = Path(__file__).parent.parent
FIXTURES = ROOT / "tests" / "fixtures"
KIT = {"tt": FIXTURES / "sky130_fd_sc_hd__tt_025C_1v80.inv_1.lib",
       "ss": FIXTURES / "sky130_fd_sc_hd__ss_100C_1v60.inv_1.lib"}
KIT_INV = "sky130_fd_sc_hd__inv_1"
XOR = CellSpec("", "", True, {"A": "INPUT", "B": "INPUT", "X": "OUTPUT"}, {"X": "A^B"}, summary="probe")


def sources(ours=None, kit=None):
    return datasheet.Sources(ours or {"tt": SAMPLE, "ss": SAMPLE}, kit or KIT, config=ROOT / verilog.CONFIG,
                             lef=ROOT / "lef")


# Verilog

def test_inverter_model():
    library = liberty.Library(SAMPLE, whole=True)
    text = verilog.verilog_text(library, "xl_inv_1", CELLS["xl_inv_1"])
    assert text.startswith("// written by python3 -m exlatt.views.verilog\n")
    assert "  input A,\n  output Y\n`ifdef USE_POWER_PINS\n  , inout VPWR\n  , inout VGND\n`endif\n);" in text
    assert "  assign Y = ~A;" in text
    # middle slew 0.15 ns, and 0.008 pF is the point nearest 4 x 0.0025 pF
    assert "(A => Y) = (0.062, 0.046);" in text
    assert "middle input transition (0.15 ns)" in text and "(0.008 pF for 0.01 pF)" in text


def test_specify_delays_lie_inside_their_tables():
    library = liberty.Library(SAMPLE, whole=True)
    text = verilog.verilog_text(library, "xl_inv_1", CELLS["xl_inv_1"])
    rise, fall = map(float, re.search(r"\(A => Y\) = \(([\d.]+), ([\d.]+)\);", text).groups())
    group = library.timing("xl_inv_1", "Y", "A")[0]
    for value, kind in ((rise, "cell_rise"), (fall, "cell_fall")):
        low, high = library.table(group, kind).value_range()
        assert low < value < high


def test_slowest_timing_group_in_both_orders():
    library = liberty.Library(SAMPLE, whole=True)
    target = verilog.fanout_load(library)
    # when !B: rise 0.080, fall 0.070; when B: rise 0.095, fall 0.060
    assert verilog.arc_delays(library, "xl_probe_xor2", "X", "A", target)[0] == ["0.095", "0.070"]
    library.pin("xl_probe_xor2", "X").groups.reverse()
    assert verilog.arc_delays(library, "xl_probe_xor2", "X", "A", target)[0] == ["0.095", "0.070"]


def test_both_arcs_of_a_two_input_cell():
    library = liberty.Library(SAMPLE, whole=True)
    text = verilog.verilog_text(library, "xl_probe_xor2", XOR)
    assert "assign X = A ^ B;" in text
    assert "(A => X) = (0.095, 0.070);" in text
    assert "(B => X) = (0.075, 0.065);" in text


def test_missing_arc_fails(tmp_path):
    path = variant(tmp_path, '        related_pin : "A";\n        timing_sense : negative_unate;',
                   '        related_pin : "Z";\n        timing_sense : negative_unate;')
    library = liberty.Library(path, whole=True)
    with pytest.raises(VerilogError, match="no timing arc from A to Y"):
        verilog.verilog_text(library, "xl_inv_1", CELLS["xl_inv_1"])


def test_missing_delay_table_fails(tmp_path):
    path = variant(tmp_path, '        cell_fall ("delay_3x3_32ff") {\n          index_1',
                   '        other_fall ("delay_3x3_32ff") {\n          index_1')
    library = liberty.Library(path, whole=True)
    with pytest.raises(LibertyError, match="has no cell_fall table"):
        verilog.verilog_text(library, "xl_inv_1", CELLS["xl_inv_1"])


def test_missing_cell_fails():
    library = liberty.Library(SAMPLE, whole=True)
    with pytest.raises(VerilogError, match="no cell xl_buf_4"):
        verilog.verilog_text(library, "xl_buf_4", CellSpec("", "", True, {"A": "INPUT", "X": "OUTPUT"}, {"X": "A"}))


def test_function_unlike_the_liberty_fails():
    library = liberty.Library(SAMPLE, whole=True)
    spec = CellSpec("", "", True, {"A": "INPUT", "Y": "OUTPUT"}, {"Y": "A"})
    with pytest.raises(VerilogError, match="is !A in the Liberty and A in the cell table"):
        verilog.verilog_text(library, "xl_inv_1", spec)


def test_pins_unlike_the_liberty_fail():
    library = liberty.Library(SAMPLE, whole=True)
    spec = CellSpec("", "", True, {"A": "INPUT", "Z": "OUTPUT"}, {"Z": "!A"})
    with pytest.raises(VerilogError, match="the pins of xl_inv_1"):
        verilog.verilog_text(library, "xl_inv_1", spec)


def test_supply_only_module():
    library = liberty.Library(SAMPLE, whole=True)
    text = verilog.verilog_text(library, "xl_tap", CELLS["xl_tap"])
    assert "module xl_tap (\n`ifdef USE_POWER_PINS\n  inout VPWR,\n  inout VGND\n`endif\n);\nendmodule\n" in text
    assert "specify" not in text


def test_cells_without_verilog_are_left_out(tmp_path):
    table = {"xl_switch4": CELLS["xl_switch4"], "xl_inv_1": CELLS["xl_inv_1"]}
    written = verilog.write_all(SAMPLE, tmp_path, ROOT / verilog.CONFIG, table)
    assert [path.name for path in written] == ["xl_inv_1.v"]


def test_verilog_of_a_missing_liberty_fails(tmp_path):
    with pytest.raises(LibertyError, match="no such Liberty file"):
        verilog.write_all(tmp_path / "none.lib", tmp_path, ROOT / verilog.CONFIG)


# datasheet

def test_figures_by_hand():
    # a 60 ps edge is 0.1 ns of full swing, halfway between 0.05 and 0.15, and 5 fF is halfway between 2 and 8 fF
    rows = datasheet.figures(liberty.Library(SAMPLE), "xl_inv_1", [("A", "Y")], ["A"], edge=0.06, load=0.005)
    # (0.030 + 0.050 + 0.040 + 0.062) / 4 ns
    assert rows[("A to Y, rise delay", "ps")] == pytest.approx(45.5, abs=1e-6)
    # (0.040 + 0.090 + 0.060 + 0.105) / 4 ns of full swing, times 0.6
    assert rows[("A to Y, rise transition", "ps")] == pytest.approx(44.25, abs=1e-6)
    # (0.0070 + 0.0072 + 0.0068 + 0.0070) / 4 + (-0.0010 - 0.0008 - 0.0014 - 0.0011) / 4 pJ
    assert rows[("A to Y, internal energy, rise plus fall", "fJ")] == pytest.approx(5.925, abs=1e-6)
    assert rows[("A capacitance", "fF")] == pytest.approx(2.5, abs=1e-9)
    # (0.004 + 0.5) / 2 nW
    assert rows[("Leakage, mean over input states", "pW")] == pytest.approx(252, abs=1e-6)


def test_kit_figures_at_the_same_edge_by_hand():
    kit = liberty.Library(KIT["tt"])
    rows = datasheet.figures(kit, KIT_INV, [("A", "Y")], ["A"], edge=0.06, load=0.00952062)
    # the kit's index is the 20 % to 80 % time itself, 0.06 ns:
    # 0.0903158 + (0.06 - 0.0531329) / (0.122474 - 0.0531329) * (0.1211221 - 0.0903158) = 0.0933667 ns
    assert rows[("A to Y, rise delay", "ps")] == pytest.approx(93.3667, abs=1e-3)


def test_slowest_group_in_both_orders():
    library = liberty.Library(SAMPLE)
    arcs = [("A", "X")]
    # 90 ps is index 0.15 ns; when !B: rise 80 ps, fall 70 ps, energy 12 fJ; when B: 95 ps, 60 ps, 13 fJ
    first = datasheet.figures(library, "xl_probe_xor2", arcs, ["A"], edge=0.09, load=0.008)
    library.pin("xl_probe_xor2", "X").groups.reverse()
    second = datasheet.figures(library, "xl_probe_xor2", arcs, ["A"], edge=0.09, load=0.008)
    for rows in (first, second):
        assert rows[("A to X, rise delay", "ps")] == pytest.approx(95)
        assert rows[("A to X, fall delay", "ps")] == pytest.approx(70)
        assert rows[("A to X, internal energy, rise plus fall", "fJ")] == pytest.approx(13)
        # (0.1 + 0.3 + 0.2 + 0.6) / 4 nW
        assert rows[("Leakage, mean over input states", "pW")] == pytest.approx(300)


def test_inverter_page():
    text = datasheet.page("xl_inv_1", CELLS["xl_inv_1"], sources())
    assert text.startswith(".. written by python3 -m exlatt.views.datasheet\n\nxl_inv_1\n========\n")
    assert "slew_derate_from_library 0.6" in text and "slew_derate_from_library 1" in text
    assert "sky130_fd_sc_hd__inv_1" in text
    assert "The cell is 1.38 x 4.08 um" in text
    row = next(line for line in text.splitlines() if line.startswith("A to Y, rise delay"))
    assert len(row.split()) == 10


def test_page_of_a_cell_without_liberty_and_bench_fails():
    spec = CellSpec("", "", True, {"A": "INPUT", "Y": "OUTPUT"}, {"Y": "!A"})
    ours = {"tt": KIT["tt"], "ss": KIT["ss"]}
    with pytest.raises(DatasheetError, match="neither a Liberty cell, nor bench rows, nor vectors"):
        datasheet.page("xl_inv_1", spec, sources(ours=ours))


def test_page_of_a_gate_judged_by_its_vectors():
    from exlatt.cells import CELLS
    text = datasheet.page("xl_gate_paper", CELLS["xl_gate_paper"], sources())
    assert "own 48 vectors" in text
    assert "gate_paper_contention" in text and "gate_paper_evaluation" in text


def test_missing_arc_in_the_datasheet_fails(tmp_path):
    path = variant(tmp_path, '        related_pin : "A";\n        timing_sense : negative_unate;',
                   '        related_pin : "Z";\n        timing_sense : negative_unate;')
    with pytest.raises(DatasheetError, match="no timing arc from A to Y"):
        datasheet.page("xl_inv_1", CELLS["xl_inv_1"], sources(ours={"tt": path, "ss": path}))


def test_missing_point_of_the_grid_fails(tmp_path):
    with pytest.raises(LibertyError, match="lies outside the range"):
        datasheet.figures(liberty.Library(SAMPLE), "xl_inv_1", [("A", "Y")], ["A"], edge=0.01, load=0.005)


def test_datasheet_of_a_missing_liberty_fails(tmp_path):
    with pytest.raises(LibertyError, match="none.lib: no such Liberty file"):
        sources(ours={"tt": SAMPLE, "ss": tmp_path / "none.lib"})


def test_datasheet_of_a_missing_kit_liberty_fails(tmp_path):
    with pytest.raises(DatasheetError, match="none.lib: no such Liberty file"):
        sources(kit={"tt": KIT["tt"], "ss": tmp_path / "none.lib"})


def test_datasheet_of_a_missing_lef_fails(tmp_path):
    source = sources()
    source.lef = tmp_path
    with pytest.raises(DatasheetError, match="xl_inv_1.lef: no LEF"):
        datasheet.page("xl_inv_1", CELLS["xl_inv_1"], source)


def test_picture_of_a_missing_layout_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no layout to draw"):
        datasheet.draw(tmp_path / "none.gds", "xl_inv_1", tmp_path / "none.png")


def test_index_page():
    text = datasheet.index_page(["xl_inv_1", "xl_tap"])
    assert text.startswith(".. written by python3 -m exlatt.views.datasheet\n")
    assert "   xl_inv_1\n   xl_tap\n" in text


def test_timing_type_the_writer_does_not_model_fails(tmp_path):
    path = variant(tmp_path, "timing_type : combinational;", "timing_type : rising_edge;")
    library = liberty.Library(path, whole=True)
    with pytest.raises(VerilogError, match="arc A to Y is rising_edge, which the writer does not model"):
        verilog.verilog_text(library, "xl_inv_1", CELLS["xl_inv_1"])


def test_timing_group_of_an_input_fails(tmp_path):
    path = variant(tmp_path, "      fall_capacitance : 0.0024;\n",
                   '      fall_capacitance : 0.0024;\n      timing () {\n        related_pin : "A";\n'
                   "        timing_type : min_pulse_width;\n      }\n")
    library = liberty.Library(path, whole=True)
    with pytest.raises(VerilogError, match="min_pulse_width timing group of A related to A"):
        verilog.verilog_text(library, "xl_inv_1", CELLS["xl_inv_1"])
