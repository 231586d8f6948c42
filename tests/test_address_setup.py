import math
import re
import subprocess
from pathlib import Path

import pytest

from exlatt.slice import SliceError, gates
from exlatt.benches import address_setup
from exlatt.lattice import evaluate

ROOT = Path(__file__).resolve().parents[1]
GATE = gates.GATES["xl_slice_paper"]
TABLE = evaluate.truth_table(GATE.matrix, GATE.names)
FIGURES = ("setup_address_ns", "least_clk_low_ns", "pairs_clk_low_ns", "setup_check_errors")
MISSED = address_setup.MISSED_NS

# f = 0 at the end; f = 1 at the start but for 0101 and 0111, where both literals of c make a path
PAIRS = [(0, 1), (2, 10), (2, 6), (3, 11), (3, 7), (3, 1), (4, 6), (4, 5), (5, 7), (7, 5), (8, 10), (8, 9),
         (12, 13), (14, 6), (14, 10), (15, 7), (15, 11), (15, 13)]

# The lattice sees the address late after the pins. While CLK is high, X discharges through f of that address
# and crosses half hold after the discharge starts; while CLK is low, it charges to half in precharge. So an
# address that moves less than late - hold before CLK rises, or a CLK low time under that, reads wrong.
STAND_IN = """
.subckt xl_slice_paper A B C D CLK G Q VPWR VGND
{delays}
.func on(v) {{min(max((v / {vdd} - 0.45) * 10, 0), 1)}}
Bx 0 x i = -on(V(CLK)) * pwl({index}, {points}) * V(x) * {discharge:g}
+ + (1 - on(V(CLK))) * (V(VPWR) - V(x)) * {charge:g} + (V(VPWR) * (V(x) > {half}) - V(x)) * 1e-9
Cx x 0 10f
By y 0 v = V(VPWR) * (V(x) < {half})
Xlatch y G Q VPWR VGND stand_in_latch
.ends

.subckt stand_in_latch D G Q VPWR VGND
Bm 0 m i = {open} * (V(VPWR) - V(D) - V(m)) * 1e-3 + (1 - {open}) * (V(VPWR) * (V(m) > {half}) - V(m)) * 1e-4
Cm m 0 10f
Bq Q 0 v = V(VPWR) - V(m)
.ends

.param vdd = {vdd}
"""


def stand_in(late, hold, precharge, table=TABLE, latch_opens=True, vdd=1.8):
    delays = "\n".join(f"T{pin} {pin.upper()} 0 {pin}_late 0 z0=1k td={late}n\nR{pin} {pin}_late 0 1k"
                       for pin in "abcd")
    index = " + ".join(f"{8 >> place} * on(V({pin}_late))" for place, pin in enumerate("abcd"))
    points = ", ".join(f"{address}, {value}" for address, value in enumerate(table))
    rate = lambda ns: math.log(2) / (ns * 1e-9)
    return STAND_IN.format(delays=delays, index=index, points=points, vdd=vdd, half=vdd / 2,
                           discharge=rate(hold) * 10e-15, charge=rate(precharge) * 10e-15,
                           open=f"(V(G) > {vdd / 2})" if latch_opens else "0")


def run(tmp_path, late=0.3, hold=0.05, precharge=0.02, edit=None, table=TABLE, latch_opens=True, **sweeps):
    deck = address_setup.deck(GATE, **sweeps)
    if edit:
        deck = edit(deck)
    deck = deck.replace("\n.end\n", "\n" + stand_in(late, hold, precharge, table, latch_opens) + ".end\n")
    path = tmp_path / "deck.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path)
    found = dict(re.findall(rf"^({'|'.join(FIGURES)}) = (\S+)\s*$", result.stdout, re.M))
    if len(found) != len(FIGURES):
        raise ValueError(f"the bench printed {found}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return {name: float(value) for name, value in found.items()}


# access pairs

def test_the_pairs_of_the_paper_lattice():
    pairs = address_setup.hazards(GATE)
    assert pairs == PAIRS
    assert all(bin(start ^ end).count("1") == 1 and not TABLE[end] for start, end in pairs)
    into_zero = [(start, end) for start, end, _ in address_setup.changes(4) if TABLE[start] and not TABLE[end]]
    assert set(into_zero) <= set(pairs) and len(into_zero) == 16


def test_a_falling_bit_counts_as_well_as_a_rising_one():
    # c moves between 0101 and 0111 with f = 0 at both ends, and c' above b and c makes a path
    lattice = address_setup.both_on(GATE.matrix, "c")
    assert lattice == (("1", "a", "b'"), ("1", "b", "1"), ("d'", "1", "a'"))
    assert (5, 7) in address_setup.hazards(GATE) and (7, 5) in address_setup.hazards(GATE)


# walk

@pytest.mark.parametrize("width", [1, 2, 3, 4])
@pytest.mark.parametrize("rising", [True, False])
def test_the_walk_makes_every_change_once_in_either_bit_order(width, rising):
    order = list(range(width)) if rising else list(reversed(range(width)))
    addresses = address_setup.walk(width, order=order)
    steps = list(zip(addresses, addresses[1:]))
    assert addresses[0] == addresses[-1] == 0
    assert len(steps) == width << width
    assert sorted(steps) == sorted((start, end) for start, end, _ in address_setup.changes(width))


def test_the_two_orders_give_two_walks():
    assert address_setup.walk(4, order=[0, 1, 2, 3]) != address_setup.walk(4, order=[3, 2, 1, 0])
    with pytest.raises(ValueError, match="not a permutation"):
        address_setup.walk(4, order=[0, 1, 1, 3])


# testbench

def test_the_committed_deck_is_the_built_one():
    assert (ROOT / "benches" / "slice_paper_setup.sp").read_text() == address_setup.deck(GATE)


def test_sweeps_that_leave_no_room_are_refused():
    with pytest.raises(ValueError, match="no room"):
        address_setup.deck(GATE, clk_low=(0.3, 0.05, 5))
    with pytest.raises(ValueError, match="not at CLK's rising edge"):
        address_setup.deck(GATE, setup=(0.3, 0.05, 8))
    for raises in (-1, 1.5):
        with pytest.raises(ValueError, match="not a count"):
            address_setup.deck(GATE, raises=raises)
    with pytest.raises(SliceError, match="no latch"):
        address_setup.deck(gates.GATES["xl_gate_paper"])


def test_the_sweeps_find_the_stand_in_within_one_step(tmp_path):
    found = run(tmp_path, setup=(0.4, 0.04, 11), clk_low=(0.4, 0.04, 6))
    assert 0.25 <= found["setup_address_ns"] < 0.25 + 0.04
    assert 0.25 <= found["least_clk_low_ns"] < 0.25 + 0.04
    assert found["setup_check_errors"] == 0


@pytest.mark.parametrize("threshold, least", [(0.24, 0.25), (0.26, 0.3)])
def test_a_threshold_just_past_a_point(tmp_path, threshold, least):
    found = run(tmp_path, late=threshold + 0.05, setup=(0.4, 0.05, 9), clk_low=(0.4, 0.05, 6))
    assert found["setup_address_ns"] == pytest.approx(least)
    assert found["least_clk_low_ns"] == pytest.approx(least)


@pytest.mark.parametrize("sweep, settings", [("setup", (0.22, 0.11, 3)), ("clk_low", (0.22, 0.04, 3)),
                                             ("clk_low", (0.5, 0.04, 3))],
                         ids=["setup first point fails", "clk low first point fails", "clk low never fails"])
def test_a_sweep_without_an_edge_fails(tmp_path, sweep, settings):
    sweeps = {"setup": (0.4, 0.04, 11), "clk_low": (0.4, 0.04, 6), sweep: settings}
    found = run(tmp_path, **sweeps)
    name = "setup_address_ns" if sweep == "setup" else "least_clk_low_ns"
    assert found[name] == MISSED
    assert found["pairs_clk_low_ns"] == found["least_clk_low_ns"]
    assert found["setup_check_errors"] == len(address_setup.walk(4))


def test_a_setup_sweep_that_passes_at_the_clock_edge_gives_0(tmp_path):
    found = run(tmp_path, late=0.03, precharge=0.25, setup=(0.2, 0.05, 5), clk_low=(0.4, 0.04, 6))
    assert found["setup_address_ns"] == pytest.approx(0)
    assert found["least_clk_low_ns"] < MISSED
    assert found["setup_check_errors"] < len(address_setup.walk(4))


def test_a_read_past_the_end_of_the_run_fails(tmp_path):
    shorter = lambda deck: re.sub(r"(?m)^(    tran \S+ )\S+$", r"\g<1>2n", deck)
    found = run(tmp_path, edit=shorter, setup=(0.4, 0.04, 11), clk_low=(0.4, 0.04, 6))
    assert found == {"setup_address_ns": MISSED, "least_clk_low_ns": MISSED, "pairs_clk_low_ns": MISSED,
                     "setup_check_errors": len(address_setup.walk(4))}


def test_walk_reads_past_the_end_count_as_errors(tmp_path):
    half = lambda deck: deck.replace("+ 64 * period", "+ 32 * period")
    found = run(tmp_path, edit=half, setup=(0.4, 0.04, 11), clk_low=(0.4, 0.04, 6))
    assert found["setup_check_errors"] == 32


def test_a_latch_that_never_opens_fails(tmp_path):
    found = run(tmp_path, latch_opens=False, setup=(0.4, 0.04, 11), clk_low=(0.4, 0.04, 6))
    assert found["setup_address_ns"] == MISSED and found["least_clk_low_ns"] == MISSED


def test_the_walk_counts_every_wrong_read(tmp_path):
    wrong = list(TABLE)
    wrong[15] = 0
    found = run(tmp_path, table=wrong, setup=(0.4, 0.04, 11), clk_low=(0.4, 0.04, 6))
    assert found["setup_check_errors"] == address_setup.walk(4).count(15)


@pytest.mark.parametrize("late, raised", [(0.05, 0.3), (0.125, 0.35)])
def test_the_walk_raises_clk_low_until_the_figures_hold_together(tmp_path, late, raised):
    # X needs most of the CLK low time to recharge, and an address that moves after CLK rises then finds it
    # short of full, so each figure holds alone and the pair does not
    found = run(tmp_path, late=late, hold=0.38, precharge=0.23)
    assert found["setup_address_ns"] == pytest.approx(0)
    assert found["pairs_clk_low_ns"] == pytest.approx(0.25)
    assert found["least_clk_low_ns"] == pytest.approx(raised)
    assert found["setup_check_errors"] == 0


@pytest.mark.parametrize("raises, least, passes", [(1, 0.3, False), (2, 0.35, True)])
def test_a_walk_that_passes_one_step_past_the_last_raise_fails(tmp_path, raises, least, passes):
    found = run(tmp_path, late=0.125, hold=0.38, precharge=0.23, raises=raises)
    assert found["pairs_clk_low_ns"] == pytest.approx(0.25)
    assert found["least_clk_low_ns"] == pytest.approx(least)
    assert (found["setup_check_errors"] == 0) == passes


def test_a_walk_that_no_raise_mends_gives_its_errors_at_the_last_clk_low(tmp_path):
    # 0011 reads 0 on the stand-in, which no pair ends at, so the sweeps pass and every walk misreads it
    wrong = list(TABLE)
    wrong[3] = 0
    found = run(tmp_path, table=wrong, setup=(0.4, 0.04, 11), clk_low=(0.4, 0.04, 6))
    assert found["setup_check_errors"] == address_setup.walk(4).count(3) > 0
    assert found["least_clk_low_ns"] == pytest.approx(
        found["pairs_clk_low_ns"] + address_setup.CLK_LOW_RAISES * 0.04)
