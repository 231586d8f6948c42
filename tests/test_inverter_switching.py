"""Switching point and device strengths of xl_inv_1, the inverter the contention rows judge X against."""

import math
import re
from pathlib import Path

import pytest

from exlatt.benches import run as bench
from exlatt.benches.head import SWITCHING_POINT
from exlatt.characterize.corners import corners
from tests.hand import (MODELS, ROOT, contact_sheet, corner_shifts, corner_value, device_resistance,
                        fet_resistance, model_bin, shifted)
from tests.test_contention import RUNS, logged

SCHEMATIC = ROOT / "cells" / "xl_inv_1.spice"
CORNERS = {corner.name: corner for corner in corners(ROOT / "signoff" / "exlatt.limits.toml")}
CHECKED = ("tt_025C_1v80", "ss_100C_1v60")

# the inverter and the two devices alone solve the same equations, so they agree to well under a millivolt
SWITCHING_TOLERANCE = 0.005

# the hand figure reads 10 % low at tt and 21 to 25 % low at ss: it takes the bin's vth0, below the effective
# threshold of a 0.15 um device, and leaves out the subcircuit's scaling of the corner's vth0 shift; halving or
# doubling W puts it at 1.64 or more, or 0.44 or less, times the simulated figure, outside either edge
BAND = 0.3

# drain to source for the on-resistance, small against every |Vgs| - |Vth| here
DRAIN_STEP = 0.01

TERMINALS = {"n": ("Y", "A", "VGND", "VGND"), "p": ("Y", "A", "VPWR", "VPWR")}
DEVICE = re.compile(r"^sky130_fd_pr__([np])fet_01v8\w*$")
SIZE = re.compile(r"^([wl])=([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)$", re.IGNORECASE)


class InverterError(Exception):
    pass


def inverter_devices(path=SCHEMATIC):
    """(device, W um, L um) of the nfet and the pfet of the inverter's schematic, by kind n or p."""
    path = Path(path)
    if not path.is_file():
        raise InverterError(f"no schematic {path}")
    devices = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("*") or fields[0].lower() in (".subckt", ".ends"):
            continue
        where = f"{path}:{number}"
        kind = DEVICE.match(fields[5]) if len(fields) == 8 and fields[0][:1].upper() == "X" else None
        sizes = [SIZE.match(field) for field in fields[6:]]
        if not kind or not all(sizes) or {size[1].lower() for size in sizes} != {"w", "l"}:
            raise InverterError(f"{where}: unparsed device line {line.strip()!r}")
        kind = kind[1]
        if tuple(fields[1:5]) != TERMINALS[kind]:
            raise InverterError(f"{where}: {kind}fet on {' '.join(fields[1:5])}, not {' '.join(TERMINALS[kind])}")
        if kind in devices:
            raise InverterError(f"{where}: a second {kind}fet")
        size = {match[1].lower(): float(match[2]) for match in sizes}
        if not all(math.isfinite(value) and value > 0 for value in size.values()):
            raise InverterError(f"{where}: W and L must be positive")
        devices[kind] = (fields[5], size["w"], size["l"])
    missing = [kind for kind in TERMINALS if kind not in devices]
    if missing:
        raise InverterError(f"{path}: no {missing[0]}fet")
    return devices


def switching_deck(corner, devices):
    (nfet, n_width, n_length), (pfet, p_width, p_length) = devices["n"], devices["p"]
    return "\n".join([
        f"* xl_inv_1 switching point and device strengths at {corner.name}",
        "Vpwr vpwr 0 {vdd}",
        "Vgate gate 0 {vdd}",
        "",
        *SWITCHING_POINT,
        "",
        "* each device alone, gate and drain at the input",
        f"Xn_alone n_drain n_drain 0 0 {nfet} w={n_width:g} l={n_length:g}",
        "Vn_alone in n_drain 0",
        f"Xp_alone p_drain p_drain vpwr vpwr {pfet} w={p_width:g} l={p_length:g}",
        "Vp_alone p_drain in 0",
        "",
        "* each device on, a small drain step across it",
        f"Xn_on n_on gate 0 0 {nfet} w={n_width:g} l={n_length:g}",
        f"Vn_on n_on 0 {DRAIN_STEP:g}",
        f"Xp_on p_on 0 vpwr vpwr {pfet} w={p_width:g} l={p_length:g}",
        f"Vp_on vpwr p_on {DRAIN_STEP:g}",
        "",
        ".control",
        "op",
        "let supply = v(vpwr)",
        f"let n_ohm = {DRAIN_STEP:g} / -i(vn_on)",
        f"let p_ohm = {DRAIN_STEP:g} / -i(vp_on)",
        'echo "n_ohm = $&n_ohm"',
        'echo "p_ohm = $&p_ohm"',
        "",
        "dc vin 0 $&supply 0.001",
        "meas dc trip_v find v(in) when v(out)=v(in)",
        "let difference = i(vn_alone) - i(vp_alone)",
        "meas dc cross_v find v(in) when difference=0",
        ".endc",
        ".end",
        ""])


def within_band(hand, simulated):
    return (1 - BAND) * simulated <= hand <= (1 + BAND) * simulated


def hand_resistance(corner, device, width, length, factor=1.0):
    """The hand figure at factor times W, in the bin of W itself."""
    # holding the bin moves only the width; W/2 of the nfet lies below the narrowest nfet bin of the kit
    bin_values = model_bin(MODELS, device, width * 1e-6, length * 1e-6)
    return fet_resistance(bin_values, contact_sheet(MODELS, device), width * factor, length, corner.vdd, corner.temp,
                          corner_shifts(corner.process, device))


@pytest.fixture(scope="module", params=CHECKED)
def simulated(request, tmp_path_factory):
    corner = CORNERS[request.param]
    devices = inverter_devices()
    folder = tmp_path_factory.mktemp(corner.name)
    figures = bench.run(switching_deck(corner, devices), corner, [SCHEMATIC], folder,
                        expected=("trip_v", "cross_v", "n_ohm", "p_ohm"))
    return corner, devices, figures


# devices of the schematic

def test_schematic_has_one_nfet_and_one_pfet():
    devices = inverter_devices()
    assert set(devices) == {"n", "p"}
    for kind, (device, width, length) in devices.items():
        assert device.startswith(f"sky130_fd_pr__{kind}fet_01v8")
        assert model_bin(MODELS, device, width * 1e-6, length * 1e-6)


def test_reads_a_written_schematic(tmp_path):
    path = tmp_path / "inverter.spice"
    path.write_text(".subckt xl_inv_1 A Y VPWR VGND\n"
                    "XM1 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
                    "* a comment\n"
                    "XM2 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt l=0.18 w=2\n"
                    ".ends xl_inv_1\n")
    assert inverter_devices(path) == {"n": ("sky130_fd_pr__nfet_01v8", 0.42, 0.15),
                                      "p": ("sky130_fd_pr__pfet_01v8_hvt", 2.0, 0.18)}


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(InverterError, match="no schematic"):
        inverter_devices(tmp_path / "absent.spice")


@pytest.mark.parametrize("kind", ["n", "p"])
def test_missing_device_fails(tmp_path, kind):
    lines = [line for line in SCHEMATIC.read_text().splitlines() if f"__{kind}fet_" not in line]
    path = tmp_path / "inverter.spice"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(InverterError, match=f"no {kind}fet"):
        inverter_devices(path)


@pytest.mark.parametrize("line", [
    "XM2 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.0",
    "XM2 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.0 l=",
    "XM2 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=one l=0.15",
    "XM2 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.0 w=0.15",
    "XM2 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 m=2",
    "XM2 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.0\n+ l=0.15",
    "XM2 Y A VPWR VPWR sky130_fd_pr__res_generic_po w=1.0 l=0.15",
    "R1 Y VPWR 1k",
])
def test_unparsed_device_line_fails(tmp_path, line):
    path = tmp_path / "inverter.spice"
    path.write_text(SCHEMATIC.read_text().replace(
        "XM2 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15", line, 1))
    assert path.read_text() != SCHEMATIC.read_text()
    with pytest.raises(InverterError, match="unparsed"):
        inverter_devices(path)


@pytest.mark.parametrize("line, reason", [
    ("XM2 Y A VGND VGND sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15", "not Y A VPWR VPWR"),
    ("XM2 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0 l=0.15", "positive"),
    ("XM2 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15\n"
     "XM3 Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15", "a second pfet"),
])
def test_wrong_device_fails(tmp_path, line, reason):
    path = tmp_path / "inverter.spice"
    path.write_text(SCHEMATIC.read_text().replace(
        "XM2 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15", line, 1))
    assert path.read_text() != SCHEMATIC.read_text()
    with pytest.raises(InverterError, match=reason):
        inverter_devices(path)


# switching point against the crossing of the two drain currents

def test_switching_point_against_device_currents(simulated):
    corner, _, figures = simulated
    trip, crossing = figures["trip_v"], figures["cross_v"]
    assert 0.3 * corner.vdd < trip < 0.7 * corner.vdd, f"{corner.name}: switching point {trip:.4f} V"
    assert abs(trip - crossing) <= SWITCHING_TOLERANCE, \
        f"{corner.name}: inverter {trip:.4f} V, drain currents cross at {crossing:.4f} V"


def test_signoff_switching_point(simulated):
    corner, _, figures = simulated
    margin = corner_value("contention_margin", corner.name)
    level = logged("x_v", RUNS / "contention" / corner.name / "run.log")
    assert abs(level + margin - figures["trip_v"]) <= SWITCHING_TOLERANCE, \
        f"{corner.name}: signoff {level + margin:.4f} V, here {figures['trip_v']:.4f} V"


def test_a_failed_measurement_fails(tmp_path):
    corner = CORNERS["tt_025C_1v80"]
    deck = switching_deck(corner, inverter_devices()).replace("when difference=0", "when difference=1")
    with pytest.raises(bench.BenchError):
        bench.run(deck, corner, [SCHEMATIC], tmp_path, expected=("trip_v", "cross_v", "n_ohm", "p_ohm"))


# device strengths against the hand figure

@pytest.mark.parametrize("kind", ["n", "p"])
def test_strength_against_hand_figure(simulated, kind):
    corner, devices, figures = simulated
    device, width, length = devices[kind]
    hand, measured = hand_resistance(corner, device, width, length), figures[f"{kind}_ohm"]
    assert measured > 0
    assert within_band(hand, measured), f"{corner.name} {device}: simulated {measured:.0f} ohm, hand {hand:.0f} ohm"


@pytest.mark.parametrize("kind", ["n", "p"])
@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_band_catches_a_factor_of_two(simulated, kind, factor):
    corner, devices, figures = simulated
    device, width, length = devices[kind]
    hand, measured = hand_resistance(corner, device, width, length, factor), figures[f"{kind}_ohm"]
    assert not within_band(hand, measured)
    if factor < 1:
        assert hand > (1 + BAND) * measured
    else:
        assert hand < (1 - BAND) * measured


@pytest.mark.parametrize("ratio, inside", [
    (1 + BAND - 1e-6, True), (1 + BAND + 1e-6, False),
    (1 - BAND + 1e-6, True), (1 - BAND - 1e-6, False),
    (1.0, True),
])
def test_band_edges(ratio, inside):
    assert within_band(ratio * 2000.0, 2000.0) is inside


# hand figure of either kind

def test_hand_figure_matches_device_resistance_at_tnom():
    bin_values = model_bin(MODELS, "sky130_fd_pr__nfet_01v8", 0.65e-6, 0.15e-6)
    sheet = contact_sheet(MODELS, "sky130_fd_pr__nfet_01v8")
    figure = fet_resistance(bin_values, sheet, 0.65, 0.15, 1.8, float(bin_values["tnom"]),
                            corner_shifts("tt", "sky130_fd_pr__nfet_01v8"))
    assert math.isclose(figure, device_resistance(bin_values, 0.65, 0.15, 1.8), rel_tol=1e-12)


def test_pfet_hand_figure_takes_magnitudes():
    bin_values = model_bin(MODELS, "sky130_fd_pr__pfet_01v8_hvt", 1.0e-6, 0.15e-6)
    assert float(bin_values["vth0"]) < 0
    sheet = contact_sheet(MODELS, "sky130_fd_pr__pfet_01v8_hvt")
    shifts = corner_shifts("tt", "sky130_fd_pr__pfet_01v8_hvt")
    positive = fet_resistance(bin_values, sheet, 1.0, 0.15, 1.8, 25, shifts)
    assert positive > 0
    assert fet_resistance(bin_values, sheet, 1.0, 0.15, -1.8, 25, shifts) == positive


def test_hand_figure_orders_corners_and_widths():
    corner_tt, corner_ss = CORNERS["tt_025C_1v80"], CORNERS["ss_100C_1v60"]
    for device, width in (("sky130_fd_pr__nfet_01v8", 0.65), ("sky130_fd_pr__pfet_01v8_hvt", 1.0)):
        assert hand_resistance(corner_ss, device, width, 0.15) > hand_resistance(corner_tt, device, width, 0.15)
        narrow = hand_resistance(corner_tt, device, width, 0.15, 0.5)
        wide = hand_resistance(corner_tt, device, width, 0.15, 2.0)
        assert wide < hand_resistance(corner_tt, device, width, 0.15) < narrow


def test_contact_sheet_of_each_kind():
    assert contact_sheet(MODELS, "sky130_fd_pr__nfet_01v8") == (89.1, 443.5)
    assert contact_sheet(MODELS, "sky130_fd_pr__pfet_01v8_hvt") == (361.0, 1489.0)


def test_contact_sheet_needs_its_form(tmp_path):
    models = tmp_path / "models.spice"
    models.write_text(".subckt  sky130_fd_pr__nfet_01v8  d g s b\n.param swx_nrds = {89.1/w}\n.ends\n")
    with pytest.raises(LookupError):
        contact_sheet(models, "sky130_fd_pr__nfet_01v8")
    with pytest.raises(LookupError):
        contact_sheet(models, "sky130_fd_pr__pfet_01v8_hvt")


def test_corner_shifts_of_ss():
    shifts = corner_shifts("ss", "sky130_fd_pr__pfet_01v8_hvt")
    assert shifts == pytest.approx({"polycd": 5.5e-9, "activecd": 2.25e-8, "vth0": -0.02})


def test_corner_shifts_need_their_file_and_form(tmp_path):
    with pytest.raises(FileNotFoundError):
        corner_shifts("nokit", "sky130_fd_pr__nfet_01v8")
    (tmp_path / "parameters_fet_ss.spice").write_text(
        ".param sw_polycd = {0.0+corner_factor*5.5e-09}\n.param sw_activecd = 2.25e-08\n"
        ".param sw_vth0_sky130_fd_pr__nfet_01v8 = {0.0+corner_factor*0.015}\n")
    with pytest.raises(LookupError, match="sw_activecd"):
        corner_shifts("ss", "sky130_fd_pr__nfet_01v8", tmp_path)


@pytest.mark.parametrize("value", ["1.2E-8", "{1.2E-8*sw_polycd}", "{1.2E-8-sw_activecd}"])
def test_shifted_needs_its_form(value):
    with pytest.raises(ValueError):
        shifted(value, "sw_polycd", 5.5e-9)


def test_shifted_in_both_signs():
    assert shifted("{1.2E-8-sw_polycd}", "sw_polycd", 5.5e-9) == pytest.approx(6.5e-9)
    assert shifted("{2E-8+sw_activecd}", "sw_activecd", 2.5e-9) == pytest.approx(2.25e-8)
