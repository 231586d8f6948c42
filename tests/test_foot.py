import functools
import re
from pathlib import Path

import klayout.db as db
import pytest

from exlatt import cells, draw, layers, liberty, template
from exlatt.characterize import cell as characterised, deck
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
    """Kind, W and L of every gate, from the bottom: poly over diffusion, n-type outside the nwell under nsdm and
    p-type inside it under psdm."""
    diffusion = region(cell, layers.DIFF)
    gates = region(cell, layers.POLY) & diffusion
    nwell, nsdm, psdm = region(cell, layers.NWELL), region(cell, layers.NSDM), region(cell, layers.PSDM)
    found = []
    for gate in sorted(gates.each(), key=lambda gate: gate.bbox().bottom):
        area = db.Region(gate)
        if (area & nwell).is_empty():
            assert (area - nsdm).is_empty()
            kind = "sky130_fd_pr__nfet_01v8"
        else:
            assert (area - nwell).is_empty() and (area - psdm).is_empty()
            kind = "sky130_fd_pr__pfet_01v8"
        box = gate.bbox()
        # the channel runs across the poly, so its length is the poly's width
        found.append((kind, box.height() / UM, box.width() / UM))
    return found


def test_devices_match_the_schematic():
    expected = schematic_devices(SCHEMATIC)
    assert expected == [("sky130_fd_pr__nfet_01v8", 1.0, 0.15), ("sky130_fd_pr__pfet_01v8", 1.0, 0.15)]
    assert layout_devices(built()[1]) == expected


def test_the_precharge_device_has_no_hvtp():
    cell = built()[1]
    assert not (region(cell, layers.DIFF) & region(cell, layers.NWELL)).is_empty()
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


# characterisation: F follows !CLK

def test_the_foot_is_characterised_as_an_inverter_of_clk():
    assert SPEC.logic == {"F": "!CLK"} and not SPEC.three_state


def test_built_liberty_of_the_foot():
    for corner, path in BUILT.items():
        assert path.is_file(), f"no {path.relative_to(ROOT)}: run make liberty first"
        library = liberty.Library(path, whole=True)
        cell = library.cell("xl_foot_x1")
        assert all(group.number("value") > 0 for group in cell.subgroups("leakage_power")), corner
        (group,) = library.timing("xl_foot_x1", "F", "CLK")
        assert group.timing_type() in (None, "combinational"), corner
        assert group.subgroups("cell_rise") and group.subgroups("cell_fall"), corner


# the precharge of F, against a run of the cell alone

def built_table(kind, slew_index, load_index):
    assert BUILT["tt"].is_file(), f"no {BUILT['tt'].relative_to(ROOT)}: run make liberty first"
    library = liberty.Library(BUILT["tt"], whole=True)
    (group,) = library.timing("xl_foot_x1", "F", "CLK")
    table = library.table(group, kind)
    return table.at(table.slews()[slew_index], table.loads()[load_index])


def separate_run(folder, lines, netlist=EXTRACTED):
    assert EXTRACTED.is_file(), f"no {EXTRACTED.relative_to(ROOT)}: run make extract first"
    deck_lines = ["* xl_foot_x1 alone", *TT.model_lines(), f".include {netlist}", "xdut clk f vpwr 0 xl_foot_x1",
                  f"vpwr vpwr 0 {TT.vdd}", *lines, ".end"]
    return deck.echoed(characterised.run_ngspice(Path(folder), "\n".join(deck_lines) + "\n"))


def precharge_delay(folder, netlist=EXTRACTED):
    """CLK falling to F rising at the middle slew of the tables into their second load, in ns."""
    slew, load = characterised.SLEWS_NS[2], characterised.LOADS_PF[1]
    vdd = TT.vdd
    # the table's slews are full-swing ramp times, so the source ramps over the whole index value
    figures = separate_run(folder, [
        f"vclk clk 0 pwl(0 {vdd} 1n {vdd} {1 + slew}n 0)", f"cf f 0 {load}p", ".control", "tran 1p 4n 0 2p",
        f"meas tran input when v(clk)={vdd / 2} fall=1", f"meas tran output when v(f)={vdd / 2} rise=1",
        "let delay = output - input", f'echo "{deck.MARK} delay $&delay"', "quit", ".endc"], netlist)
    return figures["delay"] * 1e9


def test_precharge_of_f_against_a_separate_run(tmp_path):
    assert built_table("cell_rise", 2, 1) == pytest.approx(precharge_delay(tmp_path), rel=0.05)


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_a_precharge_device_of_half_or_twice_the_width_falls_outside_the_band(tmp_path, factor):
    text = EXTRACTED.read_text()
    changed = re.sub(r"(sky130_fd_pr__pfet_01v8 .*\bw=)(\S+)", lambda match: f"{match[1]}{float(match[2]) * factor:g}",
                     text)
    netlist = tmp_path / "foot.spice"
    netlist.write_text(changed)
    assert built_table("cell_rise", 2, 1) != pytest.approx(precharge_delay(tmp_path / "run", netlist), rel=0.05)


# on resistance against the model

def test_on_resistance_against_hand_calculation():
    bin_values = model_bin(MODELS, "sky130_fd_pr__nfet_01v8", 1.0e-6, 0.15e-6)
    hand = device_resistance(bin_values, 1.0, 0.15, 1.8) / 1000
    measured = corner_value("foot_r_on", "tt")
    assert 0.9 <= measured / hand <= 1.3, f"bench {measured:.3f} kohm against hand {hand:.3f} kohm"
