import math
import re

import pytest

from tests.hand import MODELS, ROOT, corner_value, device_resistance, divider, model_bin

RUNS = ROOT / "build/signoff/exlatt/spec"
RUN_LOG = RUNS / "contention/tt_025C_1v80/run.log"
GATE_LOG = RUNS / "gate_paper_contention/tt_025C_1v80/run.log"


def logged(name, log=RUN_LOG):
    if not log.is_file():
        pytest.fail(f"{log} is missing: run signoff on signoff/exlatt.toml before pytest")
    found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", log.read_text(), re.M)
    if not found:
        pytest.fail(f"{log} prints no {name}")
    return float(found[-1])


def test_divider_in_both_orders():
    assert math.isclose(divider(1.8, 30, 10), 0.45)
    assert math.isclose(divider(1.8, 10, 30), 1.35)


@pytest.mark.parametrize("figures", [
    (1.8, 0, 10), (1.8, 30, 0), (1.8, -30, 10), (1.8, 30, -10), (0, 30, 10),
    (1.8, None, 10), (1.8, 30, "ten"), (1.8, math.nan, 10),
])
def test_divider_refuses_bad_figures(figures):
    with pytest.raises((TypeError, ValueError)):
        divider(*figures)


def test_contention_against_hand_divider():
    # the hand level reads low: the keeper is in saturation, so (VDD - X) / I is below VDD / I at X = 0,
    # and the upper switches lose gate drive and gain threshold from their raised sources
    foot = model_bin(MODELS, "sky130_fd_pr__nfet_01v8", 1.0e-6, 0.15e-6)
    tile = corner_value("switch4_r_ns", "tt") + corner_value("switch4_tile_extra", "tt")
    path = 3 * tile + device_resistance(foot, 1.0, 0.15, 1.8) / 1000
    hand = divider(1.8, logged("keeper_kohm"), path)
    measured = logged("x_v")
    assert 0.8 <= measured / hand <= 1.5, f"bench X {measured:.3f} V against hand {hand:.3f} V"


def test_gate_contention_against_hand_divider():
    # the weakest vector conducts through three lattice switches, which have no test-tile contacts, and the foot
    path = 3 * corner_value("switch4_r_ns", "tt") + corner_value("foot_r_on", "tt")
    hand = divider(1.8, logged("keeper_kohm"), path)
    measured = logged("x_v", GATE_LOG)
    assert 0.8 <= measured / hand <= 1.5, f"gate X {measured:.3f} V against hand {hand:.3f} V"
