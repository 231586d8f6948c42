import math
import re
import subprocess

import pytest

from exlatt.slice import gates
from exlatt.benches import gate as gate_benches

GATE = gates.GATES["xl_gate_paper"]
ONES = [0, 2, 3, 4, 8, 12, 14, 15]

# Y charged from CLK through a resistance chosen by the address, into the bench's own 10 fF
STAND_IN = """
.subckt xl_gate_paper A B C D CLK Y VPWR VGND
Bpath CLK Y I = V(CLK,Y) / pwl(8*(V(A) > 0.9) + 4*(V(B) > 0.9) + 2*(V(C) > 0.9) + (V(D) > 0.9), {points})
.ends
.param vdd = 1.8
"""


def evaluate(tmp_path, resistances):
    points = ", ".join(f"{address}, {value:g}" for address, value in enumerate(resistances))
    deck = gate_benches.evaluation_deck(GATE).replace("\n.end\n", "\n" + STAND_IN.format(points=points) + ".end\n")
    path = tmp_path / "deck.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path)
    found = dict(re.findall(r"^(slowest_address|clk_to_y_ns) = (\S+)\s*$", result.stdout, re.M))
    if len(found) != 2:
        raise ValueError(f"the bench printed {found}")
    return int(found["slowest_address"]), float(found["clk_to_y_ns"])


def test_the_stand_in_addresses_follow_the_function():
    assert re.search(r"^compose ones values (.*)$", gate_benches.evaluation_deck(GATE), re.M)[1].split() == [
        str(address) for address in ONES]


@pytest.mark.parametrize("rising", [True, False])
def test_slowest_address_in_both_orders(tmp_path, rising):
    resistances = [20e3 + 2e3 * (address if rising else 15 - address) for address in range(16)]
    address, delay = evaluate(tmp_path, resistances)
    assert address == (ONES[-1] if rising else ONES[0])
    fastest = evaluate(tmp_path, [20e3] * 16)[1]
    assert delay > fastest


def test_delay_against_an_rc_by_hand(tmp_path):
    # 100 kohm into 10 fF is a 1 ns time constant, far slower than the edge, which acts as a step at its
    # middle, so Y reaches half way ln 2 time constants after CLK does
    address, delay = evaluate(tmp_path, [100e3] * 16)
    hand = 100e3 * 10e-15 * math.log(2) * 1e9
    assert 0.95 <= delay / hand <= 1.05, f"bench {delay:.3f} ns against hand {hand:.3f} ns"


def test_a_y_that_never_rises_fails_the_row(tmp_path):
    resistances = [20e3] * 16
    resistances[3] = 1e15
    address, delay = evaluate(tmp_path, resistances)
    assert address == 3 and delay > 1e6
