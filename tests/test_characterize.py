import functools
import shutil
from pathlib import Path

import numpy as np
import pytest

from exlatt import cells
from exlatt.characterize import cell, corners, deck, logic, measure, writer

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "cells" / "xl_inv_1.spice"
TT = corners.Corner("tt_025C_1v80", "tt", 1.8, 25)


@functools.cache
def reference_run(folder):
    """One real run of the inverter's schematic at tt, kept for the tests that damage its output."""
    folder = Path(folder)
    result = cell.characterize(cells.CELLS["xl_inv_1"], "xl_inv_1", TT, SCHEMATIC, folder)
    return result, folder


@pytest.fixture(scope="module")
def reference(tmp_path_factory):
    return reference_run(str(tmp_path_factory.mktemp("reference")))


def replay(monkeypatch, reference, damage):
    """Makes characterize read the reference run's files after damage() has changed a copy of them."""
    _, source = reference

    def fake(folder, text):
        folder.mkdir(parents=True, exist_ok=True)
        for item in source.iterdir():
            if item.is_file():
                shutil.copy(item, folder / item.name)
        damage(folder)
        return (folder / "run.log").read_text()

    monkeypatch.setattr(cell, "run_ngspice", fake)


def run_copy(tmp_path):
    return cell.characterize(cells.CELLS["xl_inv_1"], "xl_inv_1", TT, SCHEMATIC, tmp_path / "copy")


# reference run

def test_inverter_tables(reference):
    result, _ = reference
    (arc,) = result.arcs
    assert (arc.output, arc.related, arc.sense) == ("Y", "A", "negative_unate")
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        table = np.array(arc.tables[name])
        assert table.shape == (5, 5)
        assert np.all(np.diff(table, axis=1) > 0), f"{name} must grow with the load"
        # the switching point sits below VDD/2, so a rising input of 1.5 ns into the least load makes Y
        # cross before A does
        assert np.all(table[:-1] > 0) if name == "cell_fall" else np.all(table > 0)
    assert len(result.leakage) == 2
    rise, fall = result.capacitance["A"]
    assert 1e-3 < rise < 5e-3 and 1e-3 < fall < 5e-3


# damaged output

def test_garbled_waveform_names_cell_arc_corner(monkeypatch, reference, tmp_path):
    def damage(folder):
        path = folder / f"{deck.MARK}_y_a_0_2_3.txt"
        lines = path.read_text().splitlines()
        lines[40] = "  1.0e-10  garbage  0.1  0.2  0.3"
        path.write_text("\n".join(lines) + "\n")
    replay(monkeypatch, reference, damage)
    with pytest.raises(cell.CharacterizeError, match=r"xl_inv_1 arc A to Y .*slew 0.15 ns, load 0.032 pF.* at tt_025C_1v80.*unparsed"):
        run_copy(tmp_path)


def test_truncated_waveform_fails(monkeypatch, reference, tmp_path):
    def damage(folder):
        path = folder / f"{deck.MARK}_y_a_0_4_4.txt"
        lines = path.read_text().splitlines()
        path.write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    replay(monkeypatch, reference, damage)
    with pytest.raises(cell.CharacterizeError, match=r"xl_inv_1 arc A to Y .*slew 1.5 ns, load 0.128 pF.* at tt_025C_1v80"):
        run_copy(tmp_path)


def test_missing_waveform_fails(monkeypatch, reference, tmp_path):
    replay(monkeypatch, reference, lambda folder: (folder / f"{deck.MARK}_y_a_0_0_0.txt").unlink())
    with pytest.raises(cell.CharacterizeError, match=r"xl_inv_1 arc A to Y .*no waveform file"):
        run_copy(tmp_path)


def test_missing_leakage_figure_fails(monkeypatch, reference, tmp_path):
    def damage(folder):
        log = folder / "run.log"
        log.write_text("\n".join(line for line in log.read_text().splitlines() if not line.startswith(f"{deck.MARK} leak1")))
    replay(monkeypatch, reference, damage)
    with pytest.raises(cell.CharacterizeError, match=r"xl_inv_1 leakage A at tt_025C_1v80: no figure"):
        run_copy(tmp_path)


def test_garbled_leakage_figure_fails(monkeypatch, reference, tmp_path):
    def damage(folder):
        log = folder / "run.log"
        log.write_text(log.read_text().replace(f"{deck.MARK} leak0 ", f"{deck.MARK} leak0 x"))
    replay(monkeypatch, reference, damage)
    with pytest.raises(deck.DeckError, match="not a number"):
        run_copy(tmp_path)


def test_ngspice_error_fails(tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text(".subckt xl_inv_1 A Y VPWR VGND\nX0 Y A VGND VGND no_such_model w=0.65 l=0.15\n.ends\n")
    with pytest.raises(cell.CharacterizeError, match="ngspice failed"):
        cell.characterize(cells.CELLS["xl_inv_1"], "xl_inv_1", TT, broken, tmp_path / "run")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(deck.DeckError, match="no extracted netlist"):
        cell.characterize(cells.CELLS["xl_inv_1"], "xl_inv_1", TT, tmp_path / "none.spice", tmp_path / "run")


# measurements

def ramp(rising=True, stop=1e-9, points=1001):
    time = np.linspace(0, stop, points)
    value = np.clip((time - 0.2e-9) / 0.5e-9, 0, 1) * 1.8
    return time, value if rising else 1.8 - value


def test_crossing_and_transition():
    time, value = ramp()
    assert measure.crossing(time, value, 0.9, True, 0) == pytest.approx(0.45e-9, rel=1e-9)
    assert measure.transition(time, value, 1.8, True, 0) == pytest.approx(0.3e-9, rel=1e-6)
    time, value = ramp(rising=False)
    assert measure.transition(time, value, 1.8, False, 0) == pytest.approx(0.3e-9, rel=1e-6)
    with pytest.raises(measure.MeasureError, match="no rising crossing"):
        measure.crossing(time, value, 0.9, True, 0)


def test_settled_just_inside_and_past_the_limit():
    time = np.array([0.0, 1e-9])
    tolerance = cell.SETTLED_SHARE * 1.8
    level = 1.8 - tolerance * 0.99
    measure.settled(time, np.array([level, level]), 0.5e-9, 1.8, tolerance)
    level = 1.8 - tolerance * 1.01
    with pytest.raises(measure.MeasureError, match="not settled"):
        measure.settled(time, np.array([level, level]), 0.5e-9, 1.8, tolerance)


def test_integral_of_a_constant_and_outside_window():
    time = np.linspace(0, 1e-9, 11)
    assert measure.integral(time, np.full(11, 2.0), 0.15e-9, 0.85e-9) == pytest.approx(1.4e-9)
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.integral(time, np.full(11, 2.0), 0.5e-9, 1.5e-9)


def test_wrdata_errors(tmp_path):
    with pytest.raises(measure.MeasureError, match="no waveform file"):
        measure.read_wrdata(tmp_path / "none.txt")
    path = tmp_path / "short.txt"
    path.write_text(" time v(a)\n 0 1\n 1e-9 1 2\n")
    with pytest.raises(measure.MeasureError, match=":3: 3 columns"):
        measure.read_wrdata(path)
    path.write_text(" time v(a)\n 0 1\n 0 1\n 0 2\n")
    with pytest.raises(measure.MeasureError, match="time does not increase"):
        measure.read_wrdata(path)


def test_worst_in_both_orders():
    low, high = [[1.0, 5.0]], [[2.0, 4.0]]
    assert cell.worst([low, high]) == [[2.0, 5.0]]
    assert cell.worst([high, low]) == [[2.0, 5.0]]
    with pytest.raises(cell.CharacterizeError):
        cell.worst([])
    with pytest.raises(cell.CharacterizeError, match="different shapes"):
        cell.worst([[[1.0]], [[1.0, 2.0]]])


# functions

@pytest.mark.parametrize("text, values, expected", [
    ("!A", {"A": 0}, True),
    ("A'", {"A": 1}, False),
    ("A&B | C", {"A": 1, "B": 0, "C": 1}, True),
    ("A B + C", {"A": 1, "B": 1, "C": 0}, True),
    ("!(A*B)", {"A": 1, "B": 1}, False),
    ("A^B", {"A": 1, "B": 1}, False),
    ("A&B^C", {"A": 0, "B": 1, "C": 1}, False),
    ("A^B&C", {"A": 1, "B": 0, "C": 0}, False),
    ("(A|B)&C", {"A": 0, "B": 1, "C": 0}, False),
])
def test_function_evaluation(text, values, expected):
    assert logic.evaluate(logic.parse(text), values) is expected


@pytest.mark.parametrize("text", ["", "A &", "(A|B", "A $ B", "A B)"])
def test_garbled_function_fails(text):
    with pytest.raises(logic.FunctionError):
        logic.parse(text)


def test_sensitization_and_sense():
    items = logic.sensitizations("A&B", ["A", "B"], "A")
    assert items == [logic.Sensitization((("B", 1),), True)]
    assert logic.timing_sense(logic.sensitizations("!(A|B)", ["A", "B"], "B")) == "negative_unate"
    assert logic.timing_sense(logic.sensitizations("A^B", ["A", "B"], "A")) == "non_unate"
    with pytest.raises(logic.FunctionError, match="not inputs"):
        logic.sensitizations("A&C", ["A", "B"], "A")
    with pytest.raises(logic.FunctionError):
        logic.timing_sense(logic.sensitizations("B", ["A", "B"], "A"))


# corners and the writer

def test_corners_of_the_configuration():
    found = {corner.name: corner for corner in corners.corners(ROOT / "signoff" / "exlatt.toml")}
    assert found["ss_100C_1v60"] == corners.Corner("ss_100C_1v60", "ss", 1.6, 100, "high", "high")
    assert found["tt_025C_1v80"].res == "typical"


def test_wrong_kit_root_fails(tmp_path):
    with pytest.raises(corners.CornerError, match="no model file"):
        TT.model_lines(tmp_path / "nokit")


def test_corner_without_vdd_fails(tmp_path):
    config = tmp_path / "bad.toml"
    config.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 25\n')
    with pytest.raises(corners.CornerError, match="has no vdd"):
        corners.corners(config)
    config.write_text("[[corner]\n")
    with pytest.raises(corners.CornerError):
        corners.corners(config)


def test_indices_must_increase():
    writer.check_indices("slew", (0.1, 0.2, 0.3))
    for index in ((0.1, 0.1, 0.3), (0.3, 0.2, 0.1), (0.1,)):
        with pytest.raises(writer.WriterError, match="not strictly increasing"):
            writer.check_indices("slew", index)


def test_liberty_text(reference, tmp_path):
    result, _ = reference
    lef = tmp_path / "xl_inv_1.lef"
    lef.write_text("MACRO xl_inv_1\n  SIZE 1.38 BY 4.08 ;\nEND xl_inv_1\n")
    text = writer.liberty(TT, [result], cells.CELLS, tmp_path)
    assert text.startswith("/* written by python3 -m exlatt.characterize */\n")
    assert text.count("{") == text.count("}")
    assert "area : 5.6304;" in text and 'function : "!A";' in text
    assert "slew_derate_from_library : 0.6;" in text
    with pytest.raises(writer.WriterError, match="no LEF"):
        writer.liberty(TT, [result], cells.CELLS, tmp_path / "none")


def test_corner_entries_of_one_name_merge(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 25\n')
    config = tmp_path / "library.toml"
    config.write_text(f'include = "{limits}"\n[[corner]]\nname = "tt"\nlib = ["a.lib"]\n')
    (corner,) = corners.corners(config)
    assert corner == corners.Corner("tt", "tt", 1.8, 25)
    config.write_text(f'include = "{limits}"\n[[corner]]\nname = "tt"\nvdd = 1.6\n')
    with pytest.raises(corners.CornerError, match="gives vdd twice"):
        corners.corners(config)


def test_missing_configuration_fails(tmp_path):
    from exlatt import config
    with pytest.raises(config.ConfigError, match="no such configuration"):
        config.read(tmp_path / "none.toml")
    with pytest.raises(corners.CornerError, match="no such configuration"):
        corners.corners(tmp_path / "none.toml")


def test_netlist_without_devices_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt xl_inv_1 A Y VPWR VGND\n.ends\n")
    with pytest.raises(cell.CharacterizeError, match="holds no device"):
        cell.characterize(cells.CELLS["xl_inv_1"], "xl_inv_1", TT, empty, tmp_path / "run")


# leakage floor

@pytest.mark.parametrize("current, power", [(-0.999e-15, 0.0), (0.999e-15, 0.0), (-1.001e-15, 1.001e-15 * 1.8)])
def test_a_supply_current_under_the_floor_is_no_leakage(current, power):
    assert cell.supply_leakage(current, 1.8) == pytest.approx(power)


def test_a_reverse_current_past_the_floor_fails():
    with pytest.raises(measure.MeasureError, match="does not flow into the cell"):
        cell.supply_leakage(1.001e-15, 1.8)
