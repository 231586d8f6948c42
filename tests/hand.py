import csv
import math
import os
import re
from pathlib import Path

import pytest

from exlatt.benches import run as bench_run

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


def contact_sheet(path, device):
    """The subcircuit's source and drain sheet resistance swx_nrds = per_width * nf / w + fixed, as (per_width, fixed) in ohm."""
    text = path.read_text()
    start = text.find(f".subckt  {device} ")
    if start < 0:
        raise LookupError(f"{path} has no subckt {device}")
    body = text[start:text.find(".ends", start)]
    match = re.search(r"swx_nrds\s*=\s*\{\s*([0-9.eE+-]+)\s*\*\s*nf\s*/\s*w\s*\+\s*([0-9.eE+-]+)\s*\}", body)
    if not match:
        raise LookupError(f"{device} has no swx_nrds of the form a*nf/w+b")
    return float(match[1]), float(match[2])


def corner_shifts(process, device, folder=COMBINED / "continuous"):
    """The poly and active CD shifts (m) and the device's vth0 shift (V) of a process corner at corner_factor = 1."""
    text = (Path(folder) / f"parameters_fet_{process}.spice").read_text()
    shifts = {}
    for key, name in (("polycd", "sw_polycd"), ("activecd", "sw_activecd"), ("vth0", f"sw_vth0_{device}")):
        match = re.search(rf"^\.param\s+{name}\s*=\s*\{{\s*([-+0-9.eE]+)\s*\+\s*corner_factor\s*\*\s*([-+0-9.eE]+)\s*\}}",
                          text, re.M)
        if not match:
            raise LookupError(f"parameters_fet_{process}.spice has no {name} of the form {{a+corner_factor*b}}")
        shifts[key] = float(match[1]) + float(match[2])
    return shifts


def shifted(value, name, amount):
    """A bin's lint or wint, written as {number - sw_polycd} or {number + sw_activecd}, at a given shift."""
    match = re.fullmatch(rf"\{{\s*([-+0-9.eE]+)\s*([-+])\s*{name}\s*\}}", value.strip())
    if not match:
        raise ValueError(f"{value!r} is not of the form {{number +- {name}}}")
    return float(match[1]) + (amount if match[2] == "+" else -amount)


def fet_resistance(bin_values, sheet, width_um, length_um, vgs, temp, shifts):
    """Linear-region resistance of one nfet or pfet, as device_resistance, with magnitudes of vth0 and vgs, the
    bin's own temperature terms (tempmod 0), the corner's CD and vth0 shifts and the subcircuit's own contact sheet.
    The subcircuit scales the vth0 shift with L and W, and the pfet's adds a term in 1/L; both are left out."""
    excess = (temp + 273.15) / (float(bin_values["tnom"]) + 273.15) - 1
    toxe = float(bin_values["toxe"])
    oxide = EPSILON_OX / toxe
    vth0 = float(bin_values["vth0"])
    length = length_um * 1e-6 - 2 * shifted(bin_values["lint"], "sw_polycd", shifts["polycd"])
    width = width_um * 1e-6 - 2 * shifted(bin_values["wint"], "sw_activecd", shifts["activecd"])
    vth = abs(vth0 + shifts["vth0"]) + (float(bin_values["kt1"]) + float(bin_values["kt1l"]) / length) * excess
    vgs = abs(vgs)
    field = (vgs + vth) / toxe
    ua = float(bin_values["ua"]) + float(bin_values["ua1"]) * excess
    ub = float(bin_values["ub"]) + float(bin_values["ub1"]) * excess
    mobility = float(bin_values["u0"]) * (1 + excess) ** float(bin_values["ute"]) / (1 + ua * field + ub * field ** 2)
    channel = length / (width * mobility * oxide * (vgs - vth))
    internal = (float(bin_values["rdsw"]) + float(bin_values["prt"]) * excess) / (width * 1e6)
    per_width, fixed = sheet
    contacts = 2 * (0.14 / width_um) * (per_width / width_um + fixed)
    return channel + internal + contacts


SUPPLY_CURRENT = """.control
option gmin=1e-15
op
let current = i(vpwr)
echo "current_a = $&current"
.endc
.end
"""


def supply_current(title, lines, corner, netlists, folder):
    """Current in the supply source Vpwr at the operating point of the given instance and source lines, A."""
    deck = "\n".join([f"* {title}", *lines, "Vpwr vpwr 0 {vdd}", "", SUPPLY_CURRENT])
    return bench_run.run(deck, corner, netlists, folder, expected=("current_a",))["current_a"]
