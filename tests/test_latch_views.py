import dataclasses
import os
from pathlib import Path

import pytest

from exlatt import liberty
from exlatt.cells import CELLS
from exlatt.views import datasheet, verilog
from exlatt.views.datasheet import DatasheetError
from exlatt.views.verilog import VerilogError
from tests import kit_fixtures
from tests.samples import LATCH_SAMPLE as LATCH, edited

ROOT = Path(__file__).parent.parent
FIXTURES = ROOT / "tests" / "fixtures"
KIT = {"tt": FIXTURES / "sky130_fd_sc_hd__tt_025C_1v80.dlxtp_1.lib",
       "ss": FIXTURES / "sky130_fd_sc_hd__ss_100C_1v60.dlxtp_1.lib"}
KIT_LATCH = "sky130_fd_sc_hd__dlxtp_1"
SPEC = CELLS["xl_latq_1"]
ARCS = [("D", "Q"), ("G", "Q")]
CONSTRAINTS = [("D", "G", "setup_falling"), ("D", "G", "hold_falling")]
SETUP_RISE = '"0.060, 0.085, 0.250", \\\n            "0.050, 0.075, 0.240", \\\n            "0.020, 0.045, 0.210"'
SETUP_FALL = '"0.080, 0.105, 0.300", \\\n            "0.070, 0.095, 0.290", \\\n            "0.040, 0.065, 0.260"'


def variant(tmp_path, *pairs):
    return edited(LATCH, tmp_path, *pairs)


def model(path=LATCH, spec=SPEC):
    return verilog.verilog_text(liberty.Library(path, whole=True), "xl_latq_1", spec)


def lef(tmp_path):
    pins = (("D", "li1"), ("G", "li1"), ("Q", "li1"), ("VPWR", "met1"), ("VGND", "met1"))
    text = "MACRO xl_latq_1\n  SIZE 4.14 BY 4.08 ;\n"
    text += "".join(f"  PIN {pin}\n    PORT\n      LAYER {layer} ;\n    END\n  END {pin}\n" for pin, layer in pins)
    (tmp_path / "xl_latq_1.lef").write_text(text + "END xl_latq_1\n")
    return tmp_path


# Verilog

def test_latch_model():
    text = model()
    assert "  input D,\n  input G,\n  output Q\n`ifdef USE_POWER_PINS\n  , inout VPWR\n  , inout VGND\n`endif\n);" \
        in text
    assert "  reg IQ;\n\n  always @(G or D)\n    if (G) IQ = D;\n\n  assign Q = IQ;\n" in text
    # middle slew 0.15 ns, load 0.008 pF
    assert "    (D => Q) = (0.182, 0.158);\n" in text
    assert "    (posedge G => (Q +: D)) = (0.206, 0.190);\n" in text
    # middle of both axes: setup rise 0.075, fall 0.095; hold rise -0.045, fall -0.060
    assert "    $setuphold(negedge G, D, 0.095, -0.045);\n" in text
    assert "middle transitions of G (0.15 ns) and D (0.15 ns)" in text


@pytest.mark.parametrize("swap", [False, True])
def test_worst_setup_in_both_orders(tmp_path, swap):
    path = variant(tmp_path, (SETUP_RISE, "<rise>"), (SETUP_FALL, "<fall>"))
    rise, fall = (SETUP_FALL, SETUP_RISE) if swap else (SETUP_RISE, SETUP_FALL)
    path.write_text(path.read_text().replace("<rise>", rise).replace("<fall>", fall))
    library = liberty.Library(path, whole=True)
    for reverse in (False, True):
        if reverse:
            library.constraints("xl_latq_1", "D", "G", "setup_falling")[0].groups.reverse()
        assert verilog.setup_hold(library, "xl_latq_1", "D", "G")[0] == ["0.095", "-0.045"]


# rise is the larger at the middle point, fall at the corner point
CROSSED_RISE = '"0.010, 0.085, 0.250", \\\n            "0.050, 0.120, 0.240", \\\n            "0.020, 0.045, 0.210"'
CROSSED_FALL = '"0.300, 0.105, 0.300", \\\n            "0.070, 0.095, 0.290", \\\n            "0.040, 0.065, 0.260"'


@pytest.mark.parametrize("swap", [False, True])
def test_worst_setup_when_the_larger_table_changes_between_points(tmp_path, swap):
    rise, fall = (CROSSED_FALL, CROSSED_RISE) if swap else (CROSSED_RISE, CROSSED_FALL)
    path = variant(tmp_path, (SETUP_RISE, rise), (SETUP_FALL, fall))
    library = liberty.Library(path, whole=True)
    assert verilog.setup_hold(library, "xl_latq_1", "D", "G")[0] == ["0.120", "-0.045"]


def test_missing_hold_fails(tmp_path):
    path = variant(tmp_path, ("timing_type : hold_falling;", "timing_type : hold_rising;"))
    with pytest.raises(VerilogError, match="cell xl_latq_1 has no hold_falling of D to G"):
        model(path)


def test_unknown_timing_type_fails(tmp_path):
    path = variant(tmp_path, ("timing_type : rising_edge;", "timing_type : falling_edge;"))
    with pytest.raises(VerilogError, match="xl_latq_1 arc G to Q is falling_edge, which the writer does not model"):
        model(path)


def test_extra_timing_group_fails(tmp_path):
    path = variant(tmp_path, ('    }\n    pin ("Q")',
                              '      timing () {\n        related_pin : "G";\n        timing_type : min_pulse_width;\n'
                              '      }\n    }\n    pin ("Q")'))
    with pytest.raises(VerilogError, match="min_pulse_width timing group of G related to G"):
        model(path)


def test_latch_unlike_the_cell_table_fails(tmp_path):
    path = variant(tmp_path, ('      enable : "G";', '      enable : "!G";'))
    with pytest.raises(VerilogError, match="IQ enabled by !G with data D in the Liberty"):
        model(path)


def test_latch_without_latch_group_fails(tmp_path):
    path = variant(tmp_path, ('    latch ("IQ", "IQN") {\n      enable : "G";\n      data_in : "D";\n    }\n', ""))
    with pytest.raises(VerilogError, match="xl_latq_1 has no latch group"):
        model(path)


def test_state_without_a_latch_in_the_cell_table_fails():
    with pytest.raises(VerilogError, match="the cell table gives no latch"):
        model(spec=dataclasses.replace(SPEC, latch=()))


# datasheet

def test_latch_figures_at_the_middle_point():
    # a 90 ps edge is 0.15 ns of full swing, a point of every index
    library = liberty.Library(LATCH)
    rows = datasheet.figures(library, "xl_latq_1", ARCS, ["D", "G"], edge=0.09, load=0.008, constraints=CONSTRAINTS,
                             hidden=["D", "G"])
    expected = {
        "D to Q, rise delay": 182, "D to Q, fall delay": 158,
        "D to Q, rise transition": 60, "D to Q, fall transition": 42,
        "D to Q, internal energy, rise plus fall": 21.2,
        "G to Q, rise delay": 206, "G to Q, fall delay": 190,
        "G to Q, rise transition": 61.2, "G to Q, fall transition": 43.2,
        "G to Q, internal energy, rise plus fall": 26.2,
        "D alone, internal energy, rise plus fall": 4.7, "G alone, internal energy, rise plus fall": 13.2,
        "D setup to G falling, D rising": 75, "D setup to G falling, D falling": 95,
        "D hold to G falling, D rising": -45, "D hold to G falling, D falling": -60,
        "D capacitance": 1.8, "G capacitance": 2.1,
        # (0.80 + 0.70 + 0.90 + 0.65 + 0.85 + 0.75) / 6 nW
        "Leakage, mean over input states": 775,
    }
    assert [label for label, _ in rows] == list(expected)
    for (label, unit), value in rows.items():
        assert value == pytest.approx(expected[label], abs=1e-9), label


def test_latch_constraints_at_the_page_edge():
    # 60 ps is index 0.1 ns, t = (0.1 - 0.015) / (0.15 - 0.015) = 17/27 on both axes; the corner cells of
    # the sample are planes: setup fall 0.080 - 0.010 t + 0.025 u, hold fall -0.040 + 0.010 t - 0.030 u
    rows = datasheet.figures(liberty.Library(LATCH), "xl_latq_1", ARCS, ["D", "G"], constraints=CONSTRAINTS)
    assert rows[("D setup to G falling, D falling", "ps")] == pytest.approx(80 + 15 * 17 / 27, abs=1e-9)
    assert rows[("D hold to G falling, D falling", "ps")] == pytest.approx(-40 - 20 * 17 / 27, abs=1e-9)


def test_latch_page(tmp_path):
    sources = datasheet.Sources({"tt": LATCH, "ss": LATCH}, KIT, config=ROOT / verilog.CONFIG, lef=lef(tmp_path))
    text = datasheet.page("xl_latq_1", SPEC, sources)
    assert "IQ     while G = 1  D" in text
    assert "sky130_fd_sc_hd__dlxtp_1" in text and "Our G is its GATE." in text
    header = next(line for line in text.splitlines() if line.startswith("Figure "))
    assert header.split() == ["Figure", "Unit", "tt", "ss", "dlxtp_1", "tt", "dlxtp_1", "ss"]
    for label in ("D to Q, rise delay", "G to Q, fall delay", "G alone, internal energy, rise plus fall",
                  "D setup to G falling, D rising",
                  "D hold to G falling, D falling", "G capacitance", "Leakage, mean over input states"):
        row = next(line for line in text.splitlines() if line.startswith(label))
        assert len(row.split()) == len(label.split()) + 5, row


def test_latch_page_without_hold_fails(tmp_path):
    path = variant(tmp_path, ("timing_type : hold_falling;", "timing_type : hold_rising;"))
    sources = datasheet.Sources({"tt": path, "ss": path}, KIT, config=ROOT / verilog.CONFIG, lef=lef(tmp_path))
    with pytest.raises(DatasheetError, match="xl_latq_1 has no hold_falling of D to G"):
        datasheet.page("xl_latq_1", SPEC, sources)


def test_unknown_timing_type_on_the_page_fails(tmp_path):
    path = variant(tmp_path, ("timing_type : hold_falling;", "timing_type : removal_falling;"))
    with pytest.raises(DatasheetError, match="removal_falling timing group, which the page does not show"):
        library = liberty.Library(path)
        datasheet.timing_arcs(library, library.cell("xl_latq_1"))


# the kit's latch

@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_kit_latch_figures_are_the_interpolation(corner):
    kit = liberty.Library(KIT[corner])
    assert kit.latch(KIT_LATCH) == ("IQ", "IQ_N", "GATE", "D")
    rows = datasheet.figures(kit, KIT_LATCH, ARCS, ["D", "G"], {"G": "GATE"}, constraints=CONSTRAINTS,
                             hidden=["D", "G"])

    # the kit's index is the 20 % to 80 % time itself
    at = {"slew": datasheet.EDGE, "load": datasheet.LOAD}
    for related, theirs in (("D", "D"), ("G", "GATE")):
        group, = kit.timing(KIT_LATCH, "Q", theirs)
        for kind, label in (("cell_rise", "rise delay"), ("cell_fall", "fall delay"),
                            ("rise_transition", "rise transition"), ("fall_transition", "fall transition")):
            assert rows[(f"{related} to Q, {label}", "ps")] == pytest.approx(kit.table(group, kind).at(**at) * 1000)
    for timing_type in ("setup_falling", "hold_falling"):
        group, = kit.constraints(KIT_LATCH, "D", "GATE", timing_type)
        for kind, edge in (("rise_constraint", "rising"), ("fall_constraint", "falling")):
            value = kit.table(group, kind).at(related=datasheet.EDGE, constrained=datasheet.EDGE)
            label = f"D {timing_type.split('_')[0]} to G falling, D {edge}"
            assert rows[(label, "ps")] == pytest.approx(value * 1000)
    for pin, theirs in (("D", "D"), ("G", "GATE")):
        group, = kit.pin(KIT_LATCH, theirs).subgroups("internal_power")
        energy = kit.table(group, "rise_power").at(datasheet.EDGE) + kit.table(group, "fall_power").at(datasheet.EDGE)
        assert rows[(f"{pin} alone, internal energy, rise plus fall", "fJ")] == pytest.approx(energy * 1000)
    assert rows[("G capacitance", "fF")] == pytest.approx(kit.pin(KIT_LATCH, "GATE").number("capacitance") * 1000)


def test_kit_setup_by_hand():
    rows = datasheet.figures(liberty.Library(KIT["tt"]), KIT_LATCH, ARCS, ["D", "G"], {"G": "GATE"},
                             constraints=CONSTRAINTS)
    # t = u = (0.06 - 0.01) / (0.5 - 0.01) on both axes of the setup rise_constraint:
    # (1 - t)^2 0.1948711 + t (1 - t) (0.2797018 + 0.1063783) + t^2 0.1899883 = 0.1944847 ns
    assert rows[("D setup to G falling, D rising", "ps")] == pytest.approx(194.4847, abs=1e-4)


def test_fixtures_are_the_kit_excerpts(tmp_path):
    written = kit_fixtures.write(os.environ["PDK_ROOT"], tmp_path)
    assert sorted(path.name for path in written) == sorted(path.name for path in FIXTURES.glob("*.lib"))
    for path in written:
        assert path.read_bytes() == (FIXTURES / path.name).read_bytes(), path.name


def test_fixture_of_a_missing_kit_fails(tmp_path):
    with pytest.raises(kit_fixtures.FixtureError, match="nokit.*no such Liberty file"):
        kit_fixtures.write(tmp_path / "nokit", tmp_path)


def test_fixture_of_a_missing_cell_fails(tmp_path):
    with pytest.raises(kit_fixtures.FixtureError, match="xl12_latch_sample.lib: no cell xl_nocell_1"):
        kit_fixtures.excerpt(LATCH.read_text(), LATCH, "xl_nocell_1")
