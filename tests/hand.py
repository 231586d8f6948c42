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


def divider(vdd, keeper_kohm, path_kohm):
    """Level of X with the keeper to the supply and the path to ground, both as resistors."""
    values = [float(value) for value in (vdd, keeper_kohm, path_kohm)]
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise ValueError(f"divider needs positive figures, got {vdd!r}, {keeper_kohm!r}, {path_kohm!r}")
    vdd, keeper_kohm, path_kohm = values
    return vdd * path_kohm / (keeper_kohm + path_kohm)
