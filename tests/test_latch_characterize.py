import functools
from pathlib import Path

import numpy as np
import pytest

from exlatt import cells
from exlatt.characterize import cell, corners, deck, latch, measure, writer

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "cells" / "xl_latq_1.spice"
TT = corners.Corner("tt_025C_1v80", "tt", 1.8, 25)
SPEC = cells.CELLS["xl_latq_1"]
FAST = cell.SLEWS_NS[0] * 1e-9
KEYS = [(kind, rising, 0, 0, f"{kind}_{'rise' if rising else 'fall'}_0_0")
        for kind in ("setup", "hold") for rising in (True, False)]


def run_searches(folder, searches):
    ports = deck.subckt_ports(SCHEMATIC, "xl_latq_1")
    text = deck.deck_text("xl_latq_1", TT, SCHEMATIC, ports, SPEC.inputs(), SPEC.outputs(), searches,
                          cell.SPICE_OPTIONS, SPEC.storage)
    return deck.echoed(cell.run_ngspice(Path(folder), text))


def point_searches(step=None):
    return [latch.constraint_search(SPEC, TT, kind, rising, FAST, FAST, label, step=step)
            for kind, rising, _, _, label in KEYS]


@functools.cache
def first_point(folder):
    """Setup and hold of the fastest grid point at the characteriser's step and at half of it."""
    folder = Path(folder)
    full = run_searches(folder / "full", point_searches())
    half = run_searches(folder / "half", point_searches(latch.CONSTRAINT_STEP / 2))
    return full, half


@pytest.fixture(scope="module")
def point(tmp_path_factory):
    return first_point(str(tmp_path_factory.mktemp("point")))


# a second simulation

def test_half_step_agrees(point):
    full, half = point
    for *_, label in KEYS:
        first, second = latch.search_result(full, label), latch.search_result(half, label)
        assert abs(first - second) < 2e-12, f"{label}: {first * 1e12:.2f} ps against {second * 1e12:.2f} ps"


def plain_setup_run(folder, setup, rising):
    """Q just after the enable closes, from a deck written apart from the searches with its own data edge."""
    vdd = TT.vdd
    old, new = (0, vdd) if rising else (vdd, 0)
    closing = 1e-9
    middle = closing + FAST / 2
    data_start = middle - setup - FAST / 2
    lines = ["* plain setup run", *TT.model_lines(), f".include {SCHEMATIC}",
             "xdut d g q vpwr 0 xl_latq_1", f"vpwr vpwr 0 {vdd}",
             f"vg g 0 pwl(0 {vdd} {closing} {vdd} {closing + FAST} 0)",
             f"vd d 0 pwl(0 {old} {data_start} {old} {data_start + FAST} {new})",
             f"cq q 0 {latch.CONSTRAINT_LOAD}", f".option {cell.SPICE_OPTIONS}",
             ".control", "tran 0.5p 3n 0 2p", "meas tran level find v(q) at=2.9n",
             f'echo "{deck.MARK} level $&level"', "quit", ".endc", ".end"]
    log = cell.run_ngspice(Path(folder), "\n".join(lines) + "\n")
    return deck.echoed(log)["level"]


@pytest.mark.parametrize("rising", [True, False])
def test_setup_against_a_plain_run(point, tmp_path, rising):
    full, _ = point
    setup = latch.search_result(full, f"setup_{'rise' if rising else 'fall'}_0_0")
    assert 20e-12 < setup < 500e-12
    target = TT.vdd if rising else 0
    captured = plain_setup_run(tmp_path / "at", setup, rising)
    assert abs(captured - target) < 0.1 * TT.vdd
    short = plain_setup_run(tmp_path / "short", setup * 0.7, rising)
    assert abs(short - target) > 0.5 * TT.vdd


def test_hold_runs_the_other_way(point):
    full, _ = point
    for sense in ("rise", "fall"):
        setup, hold = latch.search_result(full, f"setup_{sense}_0_0"), latch.search_result(full, f"hold_{sense}_0_0")
        assert setup + hold > 0, "the window between setup and hold must be open"


# searches that go wrong

def test_bracket_without_change_names_cell_arc_corner(monkeypatch, tmp_path):
    monkeypatch.setattr(latch, "FIRST_BRACKET", (0.8e-9, 1.2e-9))
    search = latch.constraint_search(SPEC, TT, "setup", True, FAST, FAST, "setup_rise_0_0")
    echoed = run_searches(tmp_path, [search])
    assert echoed["setup_rise_0_0_lopass"] == 1
    with pytest.raises(cell.CharacterizeError, match=r"xl_latq_1 setup of D rising to G falling \(G 0.015 ns, "
                                                     r"D 0.015 ns\) at tt_025C_1v80: the bracket 0.8 to 1.2 ns "
                                                     r"holds no change"):
        latch.constraint_tables(SPEC, "xl_latq_1", TT, echoed, [KEYS[0]], cell.SLEWS_NS)


def echoes(**values):
    return {f"setup_rise_0_0_{name}": value for name, value in values.items()}


def test_search_figures_missing_or_out_of_order():
    with pytest.raises(measure.MeasureError, match="no hi figure"):
        latch.search_result(echoes(lopass=0, hipass=1, lo=1e-11), "setup_rise_0_0")
    with pytest.raises(measure.MeasureError, match="out of order"):
        latch.search_result(echoes(lopass=0, hipass=1, lo=2e-11, hi=1e-11), "setup_rise_0_0")
    assert latch.search_result(echoes(lopass=0, hipass=1, lo=1e-11, hi=2e-11), "setup_rise_0_0") == 2e-11


def test_garbled_search_figure_fails():
    with pytest.raises(deck.DeckError, match="not a number"):
        deck.echoed(f"{deck.MARK} setup_rise_0_0_hi 7.2E-11ps\n")


def test_incomplete_constraint_table_fails():
    echoed = echoes(lopass=0, hipass=1, lo=1e-11, hi=2e-11)
    with pytest.raises(cell.CharacterizeError, match="setup of D at tt_025C_1v80: rise_constraint is incomplete"):
        latch.constraint_tables(SPEC, "xl_latq_1", TT, echoed, [KEYS[0]], cell.SLEWS_NS)


def test_held_level_just_inside_and_past_the_limit():
    limit = cell.SETTLED_SHARE * TT.vdd
    latch.held(TT.vdd - 0.99 * limit, 1, TT.vdd)
    latch.held(0.99 * limit, 0, TT.vdd)
    with pytest.raises(measure.MeasureError, match="where the state is 1"):
        latch.held(TT.vdd - 1.01 * limit, 1, TT.vdd)
    with pytest.raises(measure.MeasureError, match="where the state is 0"):
        latch.held(1.01 * limit, 0, TT.vdd)
    with pytest.raises(measure.MeasureError, match="no level"):
        latch.held(None, 0, TT.vdd)


def test_snake_steps_to_a_neighbour():
    order = latch.snake(3, 3)
    assert sorted(order) == [(row, column) for row in range(3) for column in range(3)]
    for (row, column), (next_row, next_column) in zip(order, order[1:]):
        assert abs(row - next_row) + abs(column - next_column) == 1


# deck and Liberty

def test_waveform_edges_must_not_overlap():
    params = deck.waveform("D", 0, [(1e-9, 1.8), (2e-9, 0)], 0.1e-9)
    assert params["e2_d"] == 2e-9 and params["l2_d"] == 0 and params["e3_d"] > 0.5
    with pytest.raises(deck.DeckError, match="starts before the previous one ends"):
        deck.waveform("D", 0, [(1e-9, 1.8), (1.05e-9, 0)], 0.1e-9)
    with pytest.raises(deck.DeckError, match="edges"):
        deck.waveform("D", 0, [(index * 1e-9, 0) for index in range(1, deck.EDGES + 2)], 0.1e-9)


def sample_result():
    slews, loads = cell.SLEWS_NS, cell.LOADS_PF
    table = np.outer(np.arange(1, 6), np.ones(5)).tolist()
    tables = {name: table for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                       "rise_power", "fall_power")}
    arcs = [cell.Arc("Q", "D", "positive_unate", tables), cell.Arc("Q", "G", "non_unate", tables, "rising_edge")]
    points = tuple(slews[index] for index in latch.CONSTRAINT_POINTS)
    grid = [[0.1, 0.2, 0.3]] * 3
    constraints = [latch.Constraint("D", "G", f"{kind}_falling", {"rise_constraint": grid, "fall_constraint": grid},
                                    points, points) for kind in ("setup", "hold")]
    leakage = [(latch.when("G", "D", "Q", state), 0.5) for state in latch.STATES]
    return cell.Result("xl_latq_1", TT.name, slews, loads, leakage, {"D": (0.001, 0.001), "G": (0.002, 0.002)},
                       arcs, 14, constraints, {"D": ([0.001] * 5, [0.001] * 5), "G": ([0.002] * 5, [0.002] * 5)})


def test_latch_liberty_groups(tmp_path):
    (tmp_path / "xl_latq_1.lef").write_text("MACRO xl_latq_1\n  SIZE 4.14 BY 4.08 ;\nEND xl_latq_1\n")
    text = writer.liberty(TT, [sample_result()], cells.CELLS, tmp_path)
    assert text.count("{") == text.count("}")
    assert 'latch ("IQ", "IQN") {\n      enable : "G";\n      data_in : "D";' in text
    assert "timing_type : setup_falling;" in text and "timing_type : hold_falling;" in text
    assert "timing_type : rising_edge;" in text and "clock : true;" in text
    assert 'lu_table_template ("constraint_3x3")' in text and "variable_1 : related_pin_transition;" in text
    assert 'when : "!D&G&!Q";' in text and 'function : "IQ";' in text


# energy of G alone against a run of its own

SS = corners.Corner("ss_100C_1v60", "ss", 1.6, 100, "high", "high")

# the tail that the enable run's windows must hold shows on the extracted netlist (1.4 times the separate run
# with the delay windows) and hardly on the schematic, so this test reads the netlist of make extract
EXTRACTED = ROOT / "build" / "extracted" / "xl_latq_1.spice"


def separate_enable_fall(folder, corner, netlist):
    """Supply energy of one G fall with D and Q low, in a deck of its own with a 3 ns window (J)."""
    vdd = corner.vdd
    lines = ["* G alone", *corner.model_lines(), f".include {netlist}", "xdut d g q vpwr 0 xl_latq_1",
             f"vpwr vpwr 0 {vdd}", "vd d 0 0", f"vg g 0 pwl(0 {vdd} 1n {vdd} {1e-9 + FAST} 0)",
             f"cq q 0 {cell.LOADS_PF[0]}p", f".option {cell.SPICE_OPTIONS}", ".control", "tran 0.5p 4n 0 2p",
             "meas tran charge integ i(vpwr) from=1n to=4n", "meas tran current find i(vpwr) at=3.99n",
             f'echo "{deck.MARK} charge $&charge"', f'echo "{deck.MARK} current $&current"', "quit", ".endc", ".end"]
    figures = deck.echoed(cell.run_ngspice(Path(folder), "\n".join(lines) + "\n"))
    return -vdd * (figures["charge"] - figures["current"] * 3e-9)


def test_enable_alone_against_a_separate_run(tmp_path):
    assert EXTRACTED.is_file(), f"no {EXTRACTED.relative_to(ROOT)}: run make extract first"
    runs, arcs, _ = latch.plan(SPEC, "xl_latq_1", SS, cell.SLEWS_NS, cell.LOADS_PF)
    label, (times, stop, _, load) = next((item[3], item[4]) for item in arcs if item[0] == "enable" and item[1:3] == (0, 0))
    chosen = [run for run in runs if isinstance(run, deck.OperatingPoint) or run.label == label]
    ports = deck.subckt_ports(EXTRACTED, "xl_latq_1")
    text = deck.deck_text("xl_latq_1", SS, EXTRACTED, ports, SPEC.inputs(), SPEC.outputs(), chosen,
                          cell.SPICE_OPTIONS, SPEC.storage)
    echoed = deck.echoed(cell.run_ngspice(tmp_path / "enable", text))
    leak = {state: -echoed[f"leak{index}"] * SS.vdd for index, state in enumerate(latch.STATES)}
    data = measure.read_wrdata(tmp_path / "enable" / f"{deck.MARK}_{label}.txt")
    figures = latch.enable_figures(data, SPEC, SS.vdd, times, stop, load, leak)
    separate = separate_enable_fall(tmp_path / "separate", SS, EXTRACTED)
    assert figures["hidden_enable_fall"] == pytest.approx(separate * 1e12, rel=0.1)
