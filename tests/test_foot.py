import functools
import math
import re
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest

from exlatt import cells, draw, layers, liberty, template
from exlatt.characterize import cell as characterised, deck, three_state
from exlatt.characterize.corners import Corner
from tests.geometry import region
from tests.hand import MODELS, corner_value, device_resistance, model_bin

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "cells" / "xl_foot_x1.spice"
EXTRACTED = ROOT / "build" / "extracted" / "xl_foot_x1.spice"
BUILT = {"tt": ROOT / "build/lib/xl12_tt_025C_1v80.lib", "ss": ROOT / "build/lib/xl12_ss_100C_1v60.lib"}
SPEC = cells.CELLS["xl_foot_x1"]
TT = Corner("tt_025C_1v80", "tt", 1.8, 25)
UM = 1000


@functools.cache
def built():
    layout = draw.new_layout()
    return layout, SPEC.generator()(layout)


def um_region(x1, y1, x2, y2):
    return db.Region(db.Box(round(x1 * UM), round(y1 * UM), round(x2 * UM), round(y2 * UM)))


def pin_region(cell, name):
    """The li1 pin shapes under the label of one pin."""
    layout = cell.layout()
    labels = [shape.text_pos for shape in cell.shapes(layout.find_layer(*layers.LI1_LABEL)).each()
              if shape.is_text() and shape.text_string == name]
    assert len(labels) == 1, name
    point = db.Region(db.Box(labels[0], labels[0]).enlarged(1))
    return region(cell, layers.LI1_PIN).interacting(point)


# devices against the schematic

def schematic_devices(path):
    devices = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0][:1].upper() == "X":
            sizes = dict(re.findall(r"(\w+)=([\d.]+)", line))
            devices.append((fields[5], float(sizes["w"]), float(sizes["l"])))
    return devices


def layout_devices(cell):
    """Kind, W and L of every gate: poly over diffusion, n-type outside the nwell under nsdm."""
    diffusion = region(cell, layers.DIFF)
    gates = region(cell, layers.POLY) & diffusion
    nwell, nsdm = region(cell, layers.NWELL), region(cell, layers.NSDM)
    found = []
    for gate in gates.each():
        area = db.Region(gate)
        assert (area & nwell).is_empty() and (area - nsdm).is_empty()
        box = gate.bbox()
        # the channel runs across the poly, so its length is the poly's width
        found.append(("sky130_fd_pr__nfet_01v8", box.height() / UM, box.width() / UM))
    return found


def test_devices_match_the_schematic():
    expected = schematic_devices(SCHEMATIC)
    assert expected == [("sky130_fd_pr__nfet_01v8", 1.0, 0.15)]
    assert layout_devices(built()[1]) == expected


def test_no_pfet_and_no_hvtp():
    cell = built()[1]
    assert (region(cell, layers.DIFF) & region(cell, layers.NWELL)).is_empty()
    assert region(cell, layers.HVTP).is_empty()


# outline, rails and wells

def test_outline_and_rails():
    cell = built()[1]
    assert region(cell, layers.BOUNDARY).bbox() == um_region(0, 0, 1.38, 4.08).bbox()
    half = template.RAIL_WIDTH / 2
    rails = um_region(0, -half, 1.38, half) + um_region(0, template.HEIGHT - half, 1.38, template.HEIGHT + half)
    assert (region(cell, layers.MET1) ^ rails).is_empty()


def test_row_wells_and_implants():
    cell = built()[1]
    overhang = template.NWELL_OVERHANG
    nwell = um_region(-overhang, template.NWELL_Y, 1.38 + overhang, template.HEIGHT + overhang)
    nsdm = um_region(0, -template.IMPLANT_OVERHANG, 1.38, template.IMPLANT_Y)
    psdm = um_region(0, template.IMPLANT_Y, 1.38, template.HEIGHT + template.IMPLANT_OVERHANG)
    assert (region(cell, layers.NWELL) ^ nwell).is_empty()
    assert (region(cell, layers.NSDM) ^ nsdm).is_empty()
    assert (region(cell, layers.PSDM) ^ psdm).is_empty()


# pins where the slice lands on them

def test_clock_pin_holds_a_landing_on_its_track():
    pin = pin_region(built()[1], "CLK")
    track = template.li_track(0)
    landings = [y / 1000 for y in range(1600, 2001, 5)
                if (um_region(track - 0.085, y / 1000 - 0.085, track + 0.085, y / 1000 + 0.085) - pin).is_empty()]
    assert landings, "no 0.17 um square on x = 0.23 between y = 1.6 and 2.0"


def test_f_pin_is_the_drain_column_under_the_mcon():
    pin = pin_region(built()[1], "F")
    track = template.li_track(1)
    box = pin.bbox()
    assert box.left / UM <= track <= box.right / UM
    assert abs(box.left / UM - 0.625) <= 0.02 and abs(box.right / UM - 0.795) <= 0.02
    assert (um_region(0.625, 1.77, 0.795, 1.94) - pin).is_empty()


def test_nothing_but_f_beside_it():
    cell = built()[1]
    window = um_region(0.55, 1.6, 1.38, 2.1)
    f_column = pin_region(cell, "F")
    assert ((region(cell, layers.LI1) & window) - f_column).is_empty()
    assert (region(cell, layers.MET1) & window).is_empty()


# characterisation of an output pulled low

def test_enable_of_the_foot():
    assert three_state.enables(SPEC, "F") == [three_state.Enable("F", "CLK", (), 1, 0)]


def test_enable_run_starts_f_high():
    item = three_state.enables(SPEC, "F")[0]
    run, _ = three_state.enable_run(item, TT, 2, 1, characterised.SLEWS_NS, characterised.LOADS_PF)
    assert run.params["ic_f"] == TT.vdd
    assert run.params["l0_clk"] == 0
    assert [run.params[f"l{index}_clk"] for index in (1, 2, 3)] == [TT.vdd, 0, TT.vdd]


def test_disable_figures_of_a_pull_down():
    item = three_state.enables(SPEC, "F")[0]
    start, stop = 0.3e-9, 1.2e-9
    time = np.linspace(0, stop, 40001)
    falling = TT.vdd * (1 - np.clip((time - start) / 0.1e-9, 0, 1))
    # the forcing source pushes current into F while the foot conducts, so its own current is negative
    current = -100e-6 * (1 - np.clip((time - start - 20e-12) / 100e-12, 0, 1))
    data = {"time": time, "v(n_clk)": falling, "i(vin_f_force)": current}
    delay, _ = three_state.disable_figures(data, item, TT.vdd, (start, stop))
    assert delay == pytest.approx(0.020, abs=5e-4)
    data["i(vin_f_force)"] = -current
    with pytest.raises(characterised.measure.MeasureError, match="wrong sign"):
        three_state.disable_figures(data, item, TT.vdd, (start, stop))


def test_device_nets(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt xl_foot_x1 CLK F VPWR VGND\n"
                       "X0 F CLK VGND VGND sky130_fd_pr__nfet_01v8 ad=0.285 w=1 l=0.15\n"
                       "Cw0 F VPWR 3e-18\n.ends xl_foot_x1\n")
    assert characterised.device_nets(netlist) == {"F", "CLK", "VGND"}


def test_built_liberty_of_the_foot():
    for corner, path in BUILT.items():
        assert path.is_file(), f"no {path.relative_to(ROOT)}: run make liberty first"
        library = liberty.Library(path, whole=True)
        cell = library.cell("xl_foot_x1")
        assert [group.number("value") for group in cell.subgroups("leakage_power")] == [0, 0], corner
        groups = {group.timing_type(): group for group in library.timing("xl_foot_x1", "F", "CLK")}
        assert sorted(groups) == ["three_state_disable", "three_state_enable"]
        assert groups["three_state_enable"].subgroups("cell_fall") and not groups["three_state_enable"].subgroups("cell_rise")
        assert groups["three_state_disable"].subgroups("cell_rise") and not groups["three_state_disable"].subgroups("cell_fall")


# disable delay, enable energy and F capacitance, which signoff's arcs check does not simulate

def built_table(timing_type, kind, slew_index, load_index):
    assert BUILT["tt"].is_file(), f"no {BUILT['tt'].relative_to(ROOT)}: run make liberty first"
    library = liberty.Library(BUILT["tt"], whole=True)
    if kind.endswith("_power"):
        groups = library.internal_power("xl_foot_x1", "F", "CLK")
    else:
        groups = [group for group in library.timing("xl_foot_x1", "F", "CLK") if group.timing_type() == timing_type]
    assert len(groups) == 1
    table = library.table(groups[0], kind)
    return table.at(table.slews()[slew_index], table.loads()[load_index])


def separate_run(folder, lines):
    assert EXTRACTED.is_file(), f"no {EXTRACTED.relative_to(ROOT)}: run make extract first"
    deck_lines = ["* xl_foot_x1 alone", *TT.model_lines(), f".include {EXTRACTED}", "xdut clk f vpwr 0 xl_foot_x1",
                  f"vpwr vpwr 0 {TT.vdd}", *lines, ".end"]
    return deck.echoed(characterised.run_ngspice(Path(folder), "\n".join(deck_lines) + "\n"))


def test_disable_delay_against_a_separate_run(tmp_path):
    slew = characterised.SLEWS_NS[2]
    vdd = TT.vdd
    # the foot draws current out of the source that holds F, so the current rises to zero as it lets go
    figures = separate_run(tmp_path, [
        f"vclk clk 0 pwl(0 {vdd} 1n {vdd} {1 + slew}n 0)", f"vf f 0 {vdd / 2}", ".control", "tran 1p 2n 0 2p",
        "meas tran enabled find i(vf) at=1n", "let half = enabled / 2",
        f"meas tran input when v(clk)={vdd / 2} fall=1", "meas tran released when i(vf)=$&half rise=1 td=1n",
        "let delay = released - input", f'echo "{deck.MARK} delay $&delay"', "quit", ".endc"])
    assert built_table("three_state_disable", "cell_rise", 2, 0) == pytest.approx(figures["delay"] * 1e9, abs=0.002)


def test_enable_energy_against_a_separate_run(tmp_path):
    slew, load = characterised.SLEWS_NS[2], characterised.LOADS_PF[1]
    vdd = TT.vdd
    figures = separate_run(tmp_path, [
        f"vclk clk 0 pwl(0 0 1n 0 {1 + slew}n {vdd})", f"cf f 0 {load}p", f".ic v(f)={vdd}", ".control",
        "tran 1p 4n 0 2p", "meas tran charge integ i(vpwr) from=1n to=4n", f'echo "{deck.MARK} charge $&charge"',
        "quit", ".endc"])
    # F falls, so none of the load's energy comes from the supply
    energy = -vdd * figures["charge"]
    assert built_table("three_state_enable", "fall_power", 2, 1) == pytest.approx(energy * 1e12, rel=0.05)


def small_signal_capacitance(folder, level):
    frequency = 1e6
    lines = ["vclk clk 0 0", f"vf f 0 dc {level} ac 1", ".control", f"ac lin 1 {frequency} {frequency}",
             "let current = imag(i(vf))", f'echo "{deck.MARK} current $&current"', "quit", ".endc"]
    return abs(separate_run(folder, lines)["current"]) / (2 * math.pi * frequency)


def test_f_capacitance_against_small_signal(tmp_path):
    assert BUILT["tt"].is_file(), f"no {BUILT['tt'].relative_to(ROOT)}: run make liberty first"
    library = liberty.Library(BUILT["tt"], whole=True)
    charged = library.pin("xl_foot_x1", "F").number("capacitance") * library.capacitance_scale() * 1e-12
    low = small_signal_capacitance(tmp_path / "low", 0.0)
    high = small_signal_capacitance(tmp_path / "high", TT.vdd)
    assert min(low, high) * 0.95 <= charged <= max(low, high) * 1.05, (charged, low, high)


# on resistance against the model

def test_on_resistance_against_hand_calculation():
    bin_values = model_bin(MODELS, "sky130_fd_pr__nfet_01v8", 1.0e-6, 0.15e-6)
    hand = device_resistance(bin_values, 1.0, 0.15, 1.8) / 1000
    measured = corner_value("foot_r_on", "tt")
    assert 0.9 <= measured / hand <= 1.3, f"bench {measured:.3f} kohm against hand {hand:.3f} kohm"
