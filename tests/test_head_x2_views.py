import re
from pathlib import Path

import pytest

from exlatt import cells, liberty
from exlatt.characterize import writer
from exlatt.views import datasheet, verilog
from exlatt.views.datasheet import DatasheetError
from tests.samples import HEAD_SAMPLE
from tests.test_head import head_result

ROOT = Path(__file__).resolve().parents[1]
SPEC = cells.CELLS["xl_head_x2"]
KIT = {"tt": ROOT / "tests" / "fixtures" / "sky130_fd_sc_hd__tt_025C_1v80.inv_1.lib",
       "ss": ROOT / "tests" / "fixtures" / "sky130_fd_sc_hd__ss_100C_1v60.inv_1.lib"}
# the CLK rise delay table of the sample's head
CLK_RISE = '''values ("0.020, 0.050, 0.180", \\
            "0.030, 0.060, 0.190", \\
            "0.060, 0.090, 0.220");'''


def flat(delay):
    row = f'"{delay}, {delay}, {delay}"'
    return f"values ({row}, \\\n            {row}, \\\n            {row});"


def library(tmp_path, name, x1_delay, x2_delay):
    """The head sample with its head's CLK rise delay flat at x1_delay ns, and a copy of that head as
    xl_head_x2 whose delay is x2_delay."""
    text = HEAD_SAMPLE.read_text()
    start = text.index('  cell ("xl_head_x1")')
    end = text.rindex("}")
    head = text[start:end]
    assert head.count(CLK_RISE) == 1
    x1 = head.replace(CLK_RISE, flat(x1_delay))
    x2 = head.replace(CLK_RISE, flat(x2_delay)).replace('cell ("xl_head_x1")', 'cell ("xl_head_x2")')
    path = tmp_path / name
    path.write_text(text[:start] + x1 + x2 + "}\n")
    return path


def sources(tmp_path, tt, ss):
    lef = tmp_path / "lef"
    lef.mkdir(exist_ok=True)
    (lef / "xl_head_x2.lef").write_text((ROOT / "lef" / "xl_head_x1.lef").read_text().replace("xl_head_x1", "xl_head_x2"))
    return datasheet.Sources({"tt": tt, "ss": ss}, KIT, config=ROOT / "signoff" / "exlatt.toml", lef=lef)


def row(text, label):
    line = next(line for line in text.splitlines() if line.startswith(label))
    return line[len(label):].split()


# the x1 columns beside the x2 columns

@pytest.mark.parametrize("x1, x2", [((0.050, 0.070), (0.030, 0.040)), ((0.030, 0.040), (0.050, 0.070))],
                         ids=["x1 slower", "x2 slower"])
def test_x1_columns_are_x1_figures(tmp_path, x1, x2):
    tt = library(tmp_path, "tt.lib", x1[0], x2[0])
    ss = library(tmp_path, "ss.lib", x1[1], x2[1])
    text = datasheet.page("xl_head_x2", SPEC, sources(tmp_path, tt, ss))
    header = next(line for line in text.splitlines() if line.split()[:2] == ["Figure", "Unit"])
    assert header.split()[2:] == ["tt", "ss", "xl_head_x1", "tt", "xl_head_x1", "ss"]
    expected = [datasheet.number(value * 1000) for value in (*x2, *x1)]
    assert row(text, "CLK to X, rise delay") == ["ps", *expected]
    assert "The xl_head_x1 columns are that cell's figures from the same libraries at the same point." \
        in " ".join(text.split())


def test_x1_columns_match_the_figures_of_x1(tmp_path):
    tt = library(tmp_path, "tt.lib", 0.050, 0.030)
    ss = library(tmp_path, "ss.lib", 0.070, 0.040)
    text = datasheet.page("xl_head_x2", SPEC, sources(tmp_path, tt, ss))
    arcs = [("CLK", "X"), ("KB", "X")]
    x1 = [datasheet.figures(liberty.Library(path, whole=True), "xl_head_x1", arcs, ["CLK", "KB"],
                            hidden=["CLK", "KB"]) for path in (tt, ss)]
    x2 = [datasheet.figures(liberty.Library(path, whole=True), "xl_head_x2", arcs, ["CLK", "KB"],
                            hidden=["CLK", "KB"]) for path in (tt, ss)]
    for label, unit in x1[0]:
        values = [datasheet.number(column[(label, unit)]) for column in (*x2, *x1)]
        assert row(text, label) == [unit, *values], label


def test_other_pages_have_no_x1_columns(tmp_path, monkeypatch):
    monkeypatch.delitem(datasheet.BESIDE, "xl_head_x2")
    tt = library(tmp_path, "tt.lib", 0.050, 0.030)
    text = datasheet.page("xl_head_x2", SPEC, sources(tmp_path, tt, tt))
    assert "xl_head_x1" not in text.split("Figures\n")[1].split("Specification\n")[0]


def test_x1_missing_from_the_liberty_fails(tmp_path):
    tt = library(tmp_path, "tt.lib", 0.050, 0.030)
    text = tt.read_text()
    tt.write_text(text.replace('cell ("xl_head_x1")', 'cell ("xl_head_nokit")'))
    with pytest.raises(liberty.LibertyError, match="no cell xl_head_x1"):
        datasheet.page("xl_head_x2", SPEC, sources(tmp_path, tt, tt))


def test_beside_cell_of_other_pins_fails(tmp_path, monkeypatch):
    monkeypatch.setitem(datasheet.BESIDE, "xl_head_x2", "xl_inv_1")
    tt = library(tmp_path, "tt.lib", 0.050, 0.030)
    with pytest.raises(DatasheetError, match="xl_inv_1 has the pins"):
        datasheet.page("xl_head_x2", SPEC, sources(tmp_path, tt, tt))


# Liberty and Verilog of the x2 as of the x1

def test_x2_model_is_the_three_state_head(tmp_path):
    tt = library(tmp_path, "tt.lib", 0.050, 0.030)
    text = verilog.verilog_text(liberty.Library(tt, whole=True), "xl_head_x2", SPEC)
    assert "module xl_head_x2 (" in text
    assert "  assign X = (CLK & KB) ? 1'bz : ~(CLK & KB);\n" in text
    assert "pullup" not in text
    assert re.search(r"\(CLK => X\) = 0\.030;", text)


def test_x2_pin_has_no_driver_type():
    lines = writer.cell_group(SPEC, head_result(), 11.26)
    assert not any("driver_type" in line for line in lines)
