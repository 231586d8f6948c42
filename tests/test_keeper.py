import re
from pathlib import Path

import pytest

from exlatt.benches import keeper
from exlatt.characterize import corners as corner_table

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build/extracted/xl_gate_paper.spice"
KEEPER_LINE = "X39 VPWR Y x VPWR sky130_fd_pr__pfet_01v8_hvt ad=0.1197 pd=1.41 as=0.15245 ps=1.36 w=0.42 l=1"
OTHER_LINE = "X3 x CLK VPWR VPWR sky130_fd_pr__pfet_01v8 ad=0.15245 pd=1.36 as=0.285 ps=2.57 w=1 l=0.15"
ROWS = [keeper.Row("gate_paper_recovery", "gate_paper_sharing", "x_recovered_pct", low=90),
        keeper.Row("gate_paper_noise", "gate_paper_noise", "noise_fc", low=2),
        keeper.Row("gate_paper_contention", "gate_paper_contention", "margin_v", low=0.4)]
CORNERS = ["tt", "ss"]


def figures(recovery, noise=(10, 10, 10), contention=(0.7, 0.7, 0.7), lengths=(1.0, 1.5, 2.0)):
    table = {}
    for name, values in (("gate_paper_recovery", recovery), ("gate_paper_noise", noise),
                         ("gate_paper_contention", contention)):
        for length, value in zip(lengths, values):
            for corner in CORNERS:
                table[(name, corner, length)] = value
    return table


def test_only_the_keeper_length_changes():
    text = f"{OTHER_LINE}\n{KEEPER_LINE}\n"
    changed = keeper.with_keeper_length(text, 1.5).splitlines()
    assert changed[0] == OTHER_LINE
    assert changed[1] == KEEPER_LINE.replace("l=1", "l=1.5")


@pytest.mark.parametrize("text", [OTHER_LINE, f"{KEEPER_LINE}\n{KEEPER_LINE}", KEEPER_LINE.replace(" l=1", ""),
                                  KEEPER_LINE.replace("VPWR Y x", "VPWR A x")])
def test_a_netlist_without_one_readable_keeper_fails(text):
    with pytest.raises(keeper.KeeperError):
        keeper.with_keeper_length(text + "\n", 1.5)


def test_rows_come_from_the_configuration():
    found = {row.name: row for row in keeper.rows()}
    assert found["gate_paper_recovery"].figure == "x_recovered_pct" and found["gate_paper_recovery"].low == 90
    assert found["gate_paper_noise"].bench == "gate_paper_noise" and found["gate_paper_noise"].low == 2


def test_a_configuration_without_a_row_or_a_limit_fails(tmp_path):
    text = (ROOT / "signoff/exlatt.toml").read_text()
    missing = tmp_path / "missing.toml"
    missing.write_text(text.replace('name = "gate_paper_recovery"', 'name = "gate_paper_elsewhere"'))
    with pytest.raises(keeper.KeeperError, match="no row gate_paper_recovery"):
        keeper.rows(missing)
    unbounded = tmp_path / "unbounded.toml"
    unbounded.write_text(re.sub(r'(figure = "gate_paper_noise.noise_fc"\n)min = 2\n', r"\1", text))
    with pytest.raises(keeper.KeeperError, match="gate_paper_noise has no bench figure or no limit"):
        keeper.rows(unbounded)
    garbled = tmp_path / "garbled.toml"
    garbled.write_text(text + "\n[[spec]\n")
    with pytest.raises(keeper.KeeperError):
        keeper.rows(garbled)


def test_bounds_just_past_each_limit():
    weakest, strongest = keeper.bounds(figures((90.0, 89.99, 80)), ROWS, CORNERS, (1.0, 1.5, 2.0))
    assert weakest == 1.0 and strongest == 1.0
    weakest, strongest = keeper.bounds(figures((95, 90.0, 89.99), contention=(0.3999, 0.4, 0.5)), ROWS, CORNERS,
                                       (1.0, 1.5, 2.0))
    assert weakest == 1.5 and strongest == 1.5


def test_bounds_pick_the_longest_and_shortest_in_either_order():
    table = figures((95, 92, 80), contention=(0.3, 0.5, 0.6))
    assert keeper.bounds(table, ROWS, CORNERS, (1.0, 1.5, 2.0)) == (1.5, 1.5)
    assert keeper.bounds(table, ROWS, list(reversed(CORNERS)), (2.0, 1.5, 1.0)) == (1.5, 1.5)


def test_a_failing_corner_alone_fails_the_length():
    table = figures((95, 95, 95))
    table[("gate_paper_recovery", "ss", 2.0)] = 85
    assert keeper.bounds(table, ROWS, CORNERS, (1.0, 1.5, 2.0))[0] == 1.5


def test_no_passing_length_is_none_not_a_number():
    assert keeper.bounds(figures((80, 80, 80), contention=(0.1, 0.1, 0.1)), ROWS, CORNERS, (1.0, 1.5, 2.0)) == (None, None)


def test_a_broken_run_of_lengths_is_refused():
    with pytest.raises(keeper.KeeperError, match="lower rows"):
        keeper.bounds(figures((95, 80, 95)), ROWS, CORNERS, (1.0, 1.5, 2.0))
    with pytest.raises(keeper.KeeperError, match="upper rows"):
        keeper.bounds(figures((95, 95, 80), contention=(0.5, 0.3, 0.5)), ROWS, CORNERS, (1.0, 1.5, 2.0))


def test_a_missing_figure_fails():
    table = figures((95, 95, 80))
    del table[("gate_paper_noise", "tt", 1.5)]
    with pytest.raises(keeper.KeeperError, match="no figure of gate_paper_noise at tt"):
        keeper.bounds(table, ROWS, CORNERS, (1.0, 1.5, 2.0))


def stated_weakest():
    text = keeper.RECORD.read_text()
    found = re.findall(r"^Weakest keeper that meets .*: L = (\S+) um\.$", text, re.M)
    if len(found) != 1:
        pytest.fail(f"{keeper.RECORD} states no weakest keeper")
    return float(found[0])


def test_the_stated_keeper_minimum_is_recomputed_on_the_extracted_gate(tmp_path):
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing: run make extract before pytest")
    weakest = stated_weakest()
    assert weakest >= 1.0, "the drawn keeper of xl_head_x1 (L = 1.0 um) is weaker than the stated minimum"
    weaker = min(length for length in keeper.SWEEP_LENGTHS if length > weakest)
    lower = [row for row in keeper.rows() if row.name in keeper.LOWER_ROWS]
    corners = corner_table.corners(keeper.LIMITS)
    table = keeper.sweep((weakest, weaker), corners, lower, tmp_path)
    names = [corner.name for corner in corners]
    assert keeper.bounds(table, lower, names, (weakest, weaker))[0] == weakest
