import math
import re

import pytest

from tests.hand import MODELS, TYPICAL_RC, corner_value, device_resistance, model_bin


def test_hand_calculation_against_bench():
    # the hand figure uses the bin's vth0, below the effective threshold of a 0.42 x 0.15 device, so it reads low
    bin_values = model_bin(MODELS, "sky130_fd_pr__nfet_01v8", 0.42e-6, 0.15e-6)
    hand = 2 * device_resistance(bin_values, 0.42, 0.15, 1.8) / 1000
    measured = corner_value("switch4_r_ns", "tt")
    assert 1.0 <= measured / hand <= 1.8, f"bench {measured:.2f} kohm against hand {hand:.2f} kohm"


def test_hand_calculation_alone():
    bin_values = model_bin(MODELS, "sky130_fd_pr__nfet_01v8", 0.42e-6, 0.15e-6)
    single = device_resistance(bin_values, 0.42, 0.15, 1.8)
    assert 1000 < single < 3000
    assert math.isclose(device_resistance(bin_values, 0.84, 0.15, 1.8) / single, 0.5, rel_tol=0.15)


def test_missing_bin_fails():
    with pytest.raises(LookupError):
        model_bin(MODELS, "sky130_fd_pr__nfet_01v8", 0.42e-6, 1.0)


def sheet_values(path):
    return {key: float(value) for key, value in re.findall(r"^\+\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", path.read_text(), re.M)}


def test_tile_extra_against_hand_sum():
    values = sheet_values(TYPICAL_RC)
    arm_squares = 0.14 / 0.42
    hand = 2 * (values["rcn"] + values["rcl1"] + arm_squares * values["rdn"]) / 1000
    assert math.isclose(corner_value("switch4_tile_extra", "tt"), hand, rel_tol=0.01)


def test_sheet_values_need_their_keys(tmp_path):
    garbled = tmp_path / "rescap.spice"
    garbled.write_text(".param\n+ rcn=182 extra words\n")
    with pytest.raises(KeyError):
        sheet_values(garbled)["rcn"]
