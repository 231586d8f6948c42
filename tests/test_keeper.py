import dataclasses
import re
from pathlib import Path

import pytest

import literal_slices
from exlatt.benches import gate as gate_benches, keeper, noise, sharing
from exlatt.characterize import corners as corner_table
from exlatt.characterize.corners import Corner
from exlatt.slice import gates

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build/extracted/xl_gate_paper.spice"
KEEPER_LINE = "X39 VPWR Y x VPWR sky130_fd_pr__pfet_01v8_hvt ad=0.1197 pd=1.41 as=0.15245 ps=1.36 w=0.42 l=1"
OTHER_LINE = "X3 x CLK VPWR VPWR sky130_fd_pr__pfet_01v8 ad=0.15245 pd=1.36 as=0.285 ps=2.57 w=1 l=0.15"
ROWS = [keeper.Row("gate_paper_recovery", "gate_paper_sharing", "x_recovered_pct", low=90),
        keeper.Row("gate_paper_noise", "gate_paper_noise", "noise_fc", low=2),
        keeper.Row("gate_paper_contention", "gate_paper_contention", "margin_v", low=0.4)]
CORNERS = ["tt", "ss"]
PAPER_ROWS = ["gate_paper_recovery", "gate_paper_noise", "gate_paper_contention"]
TT = Corner("tt_025C_1v80", "tt", 1.8, 25)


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
    found = {row.name: row for row in keeper.rows(PAPER_ROWS)}
    assert found["gate_paper_recovery"].figure == "x_recovered_pct" and found["gate_paper_recovery"].low == 90
    assert found["gate_paper_noise"].bench == "gate_paper_noise" and found["gate_paper_noise"].low == 2


def test_a_configuration_without_a_row_or_a_limit_fails(tmp_path):
    text = (ROOT / "signoff/exlatt.toml").read_text()
    missing = tmp_path / "missing.toml"
    missing.write_text(text.replace('name = "gate_paper_recovery"', 'name = "gate_paper_elsewhere"'))
    with pytest.raises(keeper.KeeperError, match="no row gate_paper_recovery"):
        keeper.rows(PAPER_ROWS, missing)
    unbounded = tmp_path / "unbounded.toml"
    unbounded.write_text(re.sub(r'(figure = "gate_paper_noise.noise_fc"\n)min = 2\n', r"\1", text))
    with pytest.raises(keeper.KeeperError, match="gate_paper_noise has no bench figure or no limit"):
        keeper.rows(PAPER_ROWS, unbounded)
    garbled = tmp_path / "garbled.toml"
    garbled.write_text(text + "\n[[spec]\n")
    with pytest.raises(keeper.KeeperError):
        keeper.rows(PAPER_ROWS, garbled)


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


# each head's pick over the gates it serves

def test_a_gates_rows_leave_out_those_it_cannot_have():
    assert [row.name for row in keeper.gate_rows(gates.GATES["xl_gate_paper"])] == PAPER_ROWS
    config = ROOT / "signoff/exlatt.toml"
    # names that the configuration has no rows for, since the ROM's own slices have theirs
    with pytest.raises(keeper.KeeperError, match="no row unlisted_b6_contention"):
        keeper.gate_rows(dataclasses.replace(literal_slices.ALWAYS, name="xl_unlisted_b6"), config)
    with pytest.raises(keeper.KeeperError, match="no row unlisted_b7_noise$"):
        keeper.gate_rows(dataclasses.replace(literal_slices.NEVER, name="xl_unlisted_b7"), config)
    assert [row.name for row in keeper.gate_rows(gates.library()["xl_rom16x8_b6"], config)] == [
        "rom16x8_b6_noise", "rom16x8_b6_contention"]


@pytest.mark.parametrize("first, second", [((1.0, 0.7), (1.5, 1.0)), ((1.5, 1.0), (1.0, 0.7))])
def test_the_head_takes_the_shortest_weakest_and_the_longest_strongest_in_either_order(first, second):
    found = keeper.head_bounds({"xl_rom16x8_b0": first, "xl_rom16x8_b1": second})
    weak_gate = "xl_rom16x8_b0" if first[0] < second[0] else "xl_rom16x8_b1"
    strong_gate = "xl_rom16x8_b0" if first[1] > second[1] else "xl_rom16x8_b1"
    assert found == keeper.HeadBounds(1.0, weak_gate, 1.0, strong_gate)


def test_a_gate_just_below_the_other_sets_the_head():
    found = keeper.head_bounds({"xl_gate_paper": (1.5, 0.7), "xl_rom16x8_b3": (1.4999, 0.7001)})
    assert found == keeper.HeadBounds(1.4999, "xl_rom16x8_b3", 0.7001, "xl_rom16x8_b3")


def test_equal_gates_give_the_first_by_name():
    found = keeper.head_bounds({"xl_rom16x8_b2": (1.0, 0.7), "xl_rom16x8_b1": (1.0, 0.7)})
    assert (found.weakest_gate, found.strongest_gate) == ("xl_rom16x8_b1", "xl_rom16x8_b1")


def test_a_gate_that_no_length_satisfies_leaves_the_head_without_that_bound():
    found = keeper.head_bounds({"xl_rom16x8_b0": (1.0, None), "xl_rom16x8_b1": (None, 0.7)})
    assert found == keeper.HeadBounds(None, "xl_rom16x8_b1", None, "xl_rom16x8_b0")
    with pytest.raises(keeper.KeeperError, match="no gate"):
        keeper.head_bounds({})


@pytest.mark.parametrize("drawn, verdict", [
    (1.0, "lies within both bounds"), (1.5, "lies within both bounds"), (1.5001, "is weaker than"),
    (0.7, "lies within both bounds"), (0.6999, "is stronger than")])
def test_the_drawn_keeper_against_the_heads_bounds(drawn, verdict):
    assert verdict in keeper.drawn_verdict("xl_head_x1", drawn, keeper.HeadBounds(1.5, "a", 0.7, "b"))


def scratch_project(tmp_path, table):
    """Netlists, testbenches and spec rows of the paper's gate and two literal-pin slices of its lattice."""
    extracted, benches = tmp_path / "extracted", tmp_path / "benches"
    extracted.mkdir()
    benches.mkdir()
    (extracted / "xl_gate_paper.spice").write_text(NETLIST.read_text())
    rows = []
    for gate in (literal_slices.X1, literal_slices.X2):
        netlist = extracted / f"{gate.name}.spice"
        netlist.write_text(literal_slices.extracted(gate))
        stem = gate.name.removeprefix("xl_")
        (benches / f"{stem}_contention.sp").write_text(gate_benches.contention_deck(gate))
        (benches / f"{stem}_sharing.sp").write_text(sharing.deck(gate, [sharing.event_of(gate, netlist)], 0.2))
        (benches / f"{stem}_noise.sp").write_text(noise.noise_deck(gate, noise.read_load(gate, netlist)))
        for kind, bench, limit in (("recovery", "sharing", "min = 90"), ("noise", "noise", "min = 2"),
                                   ("contention", "contention", "min = 0.4")):
            figure = gate_benches.FIGURES[kind]
            rows.append(f'[[spec]]\nname = "{stem}_{kind}"\ncell = "{gate.name}"\n'
                        f'figure = "{stem}_{bench}.{figure}"\n{limit}\n')
    for name in ("gate_paper_sharing", "gate_paper_noise", "gate_paper_contention"):
        (benches / f"{name}.sp").write_text((ROOT / "benches" / f"{name}.sp").read_text())
    config = tmp_path / "exlatt.toml"
    config.write_text((ROOT / "signoff/exlatt.toml").read_text() + "\n" + "\n".join(rows))
    return keeper.plans(None, table, config, extracted, benches), extracted, benches, config


def test_the_plans_group_the_swept_gates_by_head(tmp_path):
    table = {**gates.GATES, "xl_rom16x8_b0": literal_slices.X1, "xl_rom16x8_b1": literal_slices.X2}
    found, _, _, _ = scratch_project(tmp_path, table)
    assert [plan.head for plan in found] == ["xl_head_x1", "xl_head_x2"]
    assert [name for name, _, _ in found[0].gates] == ["xl_gate_paper", "xl_rom16x8_b0"]
    assert [name for name, _, _ in found[1].gates] == ["xl_rom16x8_b1"]
    assert [row.name for row in found[1].gates[0][1]] == ["rom16x8_b1_recovery", "rom16x8_b1_noise",
                                                          "rom16x8_b1_contention"]
    assert found[0].lengths == keeper.SWEEP_LENGTHS
    assert found[1].lengths == (0.7, 0.85, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0)


def test_a_missing_netlist_testbench_or_gate_fails_before_any_run(tmp_path):
    table = {**gates.GATES, "xl_rom16x8_b0": literal_slices.X1, "xl_rom16x8_b1": literal_slices.X2}
    _, extracted, benches, config = scratch_project(tmp_path, table)
    (benches / "rom16x8_b1_noise.sp").unlink()
    with pytest.raises(keeper.KeeperError, match="no testbench .*rom16x8_b1_noise.sp for the row rom16x8_b1_noise"):
        keeper.plans(None, table, config, extracted, benches)
    (extracted / "xl_rom16x8_b0.spice").unlink()
    with pytest.raises(keeper.KeeperError, match="no netlist .*xl_rom16x8_b0.spice"):
        keeper.plans(["xl_head_x1"], table, config, extracted, benches)
    with pytest.raises(keeper.KeeperError, match="xl_head_x2 serves none of the swept gates"):
        keeper.plans(["xl_head_x2"], literal_slices.table(), config, extracted, benches)
    with pytest.raises(keeper.KeeperError, match="no head called xl_head_x9"):
        keeper.plans(["xl_head_x9"], table, config, extracted, benches)


def test_a_sweep_of_a_literal_pin_slice_moves_its_contention_margin(tmp_path):
    table = {**gates.GATES, "xl_rom16x8_b1": literal_slices.X2}
    found, _, benches, _ = scratch_project(tmp_path, table)
    plan = found[-1]
    assert plan.head == "xl_head_x2"
    short = dataclasses.replace(plan, lengths=(0.85, 3.0))
    figures = keeper.sweep([short], [TT], tmp_path / "runs", workers=1, benches=benches, kinds=("contention",))
    assert set(figures) == {("rom16x8_b1_contention", "tt_025C_1v80", length) for length in (0.85, 3.0)}
    # a weaker keeper lets the same path pull X lower
    assert figures[("rom16x8_b1_contention", "tt_025C_1v80", 3.0)] > \
        figures[("rom16x8_b1_contention", "tt_025C_1v80", 0.85)] + 0.01


def test_the_record_states_each_heads_pick_and_the_drawn_keeper(tmp_path):
    table = {**gates.GATES, "xl_rom16x8_b0": literal_slices.X1, "xl_rom16x8_b1": literal_slices.X2}
    found, _, _, _ = scratch_project(tmp_path, table)
    figures = {}
    lower = {"gate_paper": 1.5, "rom16x8_b0": 1.0, "rom16x8_b1": 2.0}
    upper = {"gate_paper": 0.7, "rom16x8_b0": 1.0, "rom16x8_b1": 1.0}
    for plan in found:
        for name, row_list, _ in plan.gates:
            stem = name.removeprefix("xl_")
            for row in row_list:
                for length in plan.lengths:
                    if row.kind == "recovery":
                        value = 95 if length <= lower[stem] else 85
                    elif row.kind == "noise":
                        value = 10
                    else:
                        value = 0.5 if length >= upper[stem] else 0.3
                    for corner in CORNERS:
                        figures[(row.name, corner, length)] = value
    text = keeper.record(found, figures, CORNERS, "abc1234")
    assert text.startswith(f".. written by {keeper.COMMAND} from the extracted netlists of commit abc1234\n")
    assert ("Weakest keeper of xl_head_x1 that meets the recovery and noise rows of every gate that it serves: "
            "L = 1 um, set by xl_rom16x8_b0.") in text
    assert ("Strongest keeper of xl_head_x1 that meets the contention rows of every gate that it serves: "
            "L = 1 um, set by xl_rom16x8_b0.") in text
    assert "The drawn keeper of xl_head_x1 lies within both bounds." in text
    assert "L = 2 um, set by xl_rom16x8_b1." in text
    assert "The drawn keeper of xl_head_x2 is stronger than the strongest that meets the contention rows." in text
    assert "xl_head_x2 serves xl_rom16x8_b1. Its keeper is drawn at L = 0.85 um and W = 0.42 um." in text


# the committed record

RECORD_LINE = re.compile(r"^Weakest keeper of (\S+) that meets .*: L = (\S+) um, set by (\S+)\.$", re.M)


def stated_weakest():
    text = keeper.RECORD.read_text()
    found = {head: (float(length), gate) for head, length, gate in RECORD_LINE.findall(text)}
    if not found:
        pytest.fail(f"{keeper.RECORD} states no weakest keeper")
    return found, text


def test_the_record_covers_every_head_that_serves_a_gate():
    found, text = stated_weakest()
    served = {gate.head for gate in gate_benches.judged().values()}
    assert set(found) == served, f"{keeper.RECORD} is older than the gates: run make keeper"
    for head in found:
        assert f"The drawn keeper of {head} lies within both bounds." in text


def test_the_stated_keeper_minimum_is_recomputed_on_the_extracted_gates(tmp_path):
    found, _ = stated_weakest()
    corners = corner_table.corners(keeper.LIMITS)
    names = [corner.name for corner in corners]
    for plan in keeper.plans(list(found)):
        weakest, gate = found[plan.head]
        assert weakest >= keeper.DRAWN[plan.head], f"the drawn keeper of {plan.head} is weaker than its minimum"
        weaker = min(length for length in plan.lengths if length > weakest)
        ((_, row_list, netlist),) = [entry for entry in plan.gates if entry[0] == gate]
        short = dataclasses.replace(plan, gates=((gate, row_list, netlist),), lengths=(weakest, weaker))
        table = keeper.sweep([short], corners, tmp_path / plan.head, kinds=keeper.LOWER_KINDS)
        lower = [row for row in row_list if row.kind in keeper.LOWER_KINDS]
        assert keeper.bounds(table, lower, names, (weakest, weaker))[0] == weakest
