import csv
import math
import os
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
VALUES = ROOT / "build/signoff/exlatt/spec/values.csv"
COMBINED = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
MODELS = COMBINED / "continuous/models_fet.spice"
TYPICAL_RC = COMBINED / "rescap/res_typical__cap_typical.spice"

EPSILON_OX = 3.9 * 8.854e-12


def model_bin(path, device, width, length):
    """The parameters of the device's bin that holds W and L (in m)."""
    text = path.read_text()
    start = text.index(f".subckt  {device} ")
    body = text[start:text.index(".ends", start)]
    for chunk in re.split(r"\n\.model\s+", body)[1:]:
        found = {key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", chunk.replace("\n+", " "))}
        if float(found["lmin"]) <= length < float(found["lmax"]) and float(found["wmin"]) <= width < float(found["wmax"]):
            return found
    raise LookupError(f"{device} has no bin for W = {width}, L = {length}")


def leading_number(value):
    return float(re.match(r"\{?\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)", value)[1])


def device_resistance(bin_values, width_um, length_um, vgs):
    """Linear-region resistance of one nfet: channel, model series resistance, and the subcircuit's nrs and nrd."""
    toxe = float(bin_values["toxe"])
    oxide = EPSILON_OX / toxe
    vth = float(bin_values["vth0"])
    field = (vgs + vth) / toxe
    mobility = float(bin_values["u0"]) / (1 + float(bin_values["ua"]) * field + float(bin_values["ub"]) * field ** 2)
    length = length_um * 1e-6 - 2 * leading_number(bin_values["lint"])
    width = width_um * 1e-6 - 2 * leading_number(bin_values["wint"])
    channel = length / (width * mobility * oxide * (vgs - vth))
    internal = float(bin_values["rdsw"]) / (width * 1e6)
    contacts = 2 * (0.14 / width_um) * (89.1 / width_um + 443.5)
    return channel + internal + contacts


def corner_value(row, corner_prefix):
    if not VALUES.is_file():
        pytest.fail(f"{VALUES} is missing: run make before pytest")
    with VALUES.open() as handle:
        for fields in csv.reader(handle):
            if fields and fields[0] == row and fields[1].startswith(corner_prefix):
                return float(fields[2])
    pytest.fail(f"{VALUES} has no {row} value at {corner_prefix}")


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
