import functools
from pathlib import Path

import klayout.db as db
import pytest

from exlatt import cells, draw, layers, template
from exlatt.cells import and2, tie
from exlatt.characterize import cell as characterizer, corners
from tests import geometry, hand
from tests.geometry import NFET, PFET, PFET_HVT, region
from tests.devices import SchematicError, mismatch, schematic_devices

ROOT = Path(__file__).resolve().parents[1]
UM = 1000

NEW_CELLS = ["xl_and2_1", "xl_tiehi", "xl_tielo"]
TIES = {"xl_tiehi": "HI", "xl_tielo": "LO"}

# a tie as many libraries draw it, whose output holds the gate of the device that holds the other one
CLASSIC_TIEHI = """* classic tie: HI holds the nfet that pulls NL low
.subckt xl_tiehi HI VPWR VGND
XMN NL HI VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP HI NL VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends xl_tiehi
"""


@functools.cache
def built(name):
    layout = draw.new_layout()
    return layout, cells.CELLS[name].generator()(layout)


def schematic_text(name):
    return (ROOT / "cells" / f"{name}.spice").read_text()


def output_faults(text, name, pin):
    """Why the pin of the subcircuit is not an output that only drains touch: a gate on it, or no drain. The
    whole subcircuit is read first, so that a garbled line raises."""
    schematic_devices(text, name)
    faults, drains, inside = [], 0, False
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and fields[1] == name:
            inside = True
            if pin not in fields[2:]:
                faults.append(f"{pin} is no port of {name}")
        elif keyword == ".ends":
            inside = False
        elif inside:
            drain, gate, source = fields[1:4]
            if gate == pin:
                faults.append(f"{pin} on the gate of {fields[0]}")
            drains += (drain == pin) + (source == pin)
    if not drains:
        faults.append(f"{pin} on no drain")
    return faults


# devices against the schematic

@pytest.mark.parametrize("name", NEW_CELLS)
def test_devices_match_the_schematic(name):
    drawn = geometry.devices(built(name)[1])
    assert mismatch(drawn, schematic_devices(schematic_text(name), name)) == ([], [])


@pytest.mark.parametrize("name, expected", [
    ("xl_and2_1", [(NFET, 0.42, 0.15)] * 2 + [(NFET, 0.65, 0.15)] + [(PFET_HVT, 0.64, 0.15)] * 2
     + [(PFET_HVT, 1.0, 0.15)]),
    ("xl_tiehi", [(NFET, 0.42, 0.15), (PFET_HVT, 1.0, 0.15)]),
    ("xl_tielo", [(NFET, 0.65, 0.15), (PFET_HVT, 0.48, 0.15)]),
])
def test_drawn_devices(name, expected):
    assert geometry.devices(built(name)[1]) == expected


@pytest.mark.parametrize("name, old, new, only_drawn, only_schematic", [
    ("xl_and2_1", f"XMNB NB B VGND VGND {NFET} w=0.42", f"XMNB NB B VGND VGND {NFET} w=0.425",
     [(NFET, 0.42, 0.15)], [(NFET, 0.425, 0.15)]),
    ("xl_tiehi", f"XMP HI NL VPWR VPWR {PFET_HVT}", f"XMP HI NL VPWR VPWR {PFET}",
     [(PFET_HVT, 1.0, 0.15)], [(PFET, 1.0, 0.15)]),
    ("xl_tielo", f"XMN LO PH VGND VGND {NFET} w=0.65", f"XMN LO PH VGND VGND {NFET} w=0.645",
     [(NFET, 0.65, 0.15)], [(NFET, 0.645, 0.15)]),
])
def test_a_changed_schematic_is_a_mismatch(name, old, new, only_drawn, only_schematic):
    text = schematic_text(name)
    changed = text.replace(old, new)
    assert changed != text
    drawn = geometry.devices(built(name)[1])
    assert mismatch(drawn, schematic_devices(changed, name)) == (only_drawn, only_schematic)


@pytest.mark.parametrize("name, old, new, message", [
    ("xl_tiehi", "XMN NL NL VGND VGND", "XMN NL NL VGND", "not a transistor of the kit"),
    ("xl_tielo", "w=0.48", "w=0.4B", "not a number"),
    ("xl_and2_1", "XMXP X N", "MXP X N", "not read"),
])
def test_a_garbled_line_raises(name, old, new, message):
    text = schematic_text(name)
    changed = text.replace(old, new)
    assert changed != text
    with pytest.raises(SchematicError, match=message):
        schematic_devices(changed, name)
    with pytest.raises(SchematicError, match=message):
        output_faults(changed, name, "X" if name == "xl_and2_1" else TIES[name])


# tie outputs touch only drains

@pytest.mark.parametrize("name", TIES)
def test_tie_output_drives_no_gate_in_the_schematic(name):
    assert output_faults(schematic_text(name), name, TIES[name]) == []


def test_a_classic_tie_is_refused():
    assert output_faults(CLASSIC_TIEHI, "xl_tiehi", "HI") == ["HI on the gate of XMN"]


def test_an_output_on_no_drain_is_refused():
    text = schematic_text("xl_tielo").replace("XMN LO PH", "XMN OUT PH")
    assert output_faults(text, "xl_tielo", "LO") == ["LO on no drain"]


def test_an_output_that_is_no_port_is_refused():
    text = schematic_text("xl_tielo").replace(".subckt xl_tielo LO", ".subckt xl_tielo OUT")
    assert output_faults(text, "xl_tielo", "LO") == ["LO is no port of xl_tielo"]


@pytest.mark.parametrize("name", TIES)
def test_tie_output_drives_no_gate_in_the_layout(name):
    diffusion, poly = geometry.pin_contacts(built(name)[1], TIES[name])
    assert poly == 0
    assert diffusion > 0


def test_an_input_reaches_a_poly_contact():
    assert geometry.pin_contacts(built("xl_inv_1")[1], "A") == (0, 1)
    assert geometry.pin_contacts(built("xl_and2_1")[1], "B") == (0, 1)


def test_a_tie_output_joined_to_its_gate_pad_is_found():
    # HI's column and the NL pad share the drain column, so one strip of li1 across the gap joins them
    layout = draw.new_layout()
    cell = tie.tiehi(layout)
    li = region(cell, layers.LI1)
    (spot,) = [shape.text_pos for shape in cell.shapes(layout.find_layer(*layers.LI1_LABEL)).each()
               if shape.is_text() and shape.text_string == "HI"]
    hi = li.interacting(db.Region(db.Box(spot, spot).enlarged(1)))
    pad = li.interacting(region(cell, layers.LICON) & region(cell, layers.POLY))
    column_x = (hi.bbox().left + hi.bbox().right) / 2 / UM
    draw.box(cell, layers.LI1, column_x - draw.HALF, pad.bbox().top / UM, column_x + draw.HALF, hi.bbox().bottom / UM)
    assert geometry.pin_contacts(cell, "HI")[1] == 1


def island_cell(bridge):
    """A labelled li1 island with an mcon, and a second island with an mcon and a poly contact; met1 joins the
    two mcons when bridge is set."""
    layout = draw.new_layout()
    cell = layout.create_cell("islands")
    draw.box(cell, layers.LI1, 0, 0, 0.5, 0.17)
    draw.label(cell, layers.LI1, "OUT", 0.1, 0.085)
    draw.square(cell, layers.MCON, 0.4, 0.085, 0.17)
    draw.box(cell, layers.LI1, 1.0, 0, 1.5, 0.17)
    draw.square(cell, layers.MCON, 1.1, 0.085, 0.17)
    draw.square(cell, layers.LICON, 1.4, 0.085, 0.17)
    draw.box(cell, layers.POLY, 1.25, -0.1, 1.55, 0.27)
    if bridge:
        draw.box(cell, layers.MET1, 0.3, -0.03, 1.2, 0.2)
    return layout, cell


def test_the_net_follows_met1():
    for bridge, expected in ((True, (0, 1)), (False, (0, 0))):
        layout, cell = island_cell(bridge)
        assert geometry.pin_contacts(cell, "OUT") == expected


def test_a_missing_or_stray_label_raises():
    with pytest.raises(AssertionError, match="0 li1 labels NOKIT"):
        geometry.pin_contacts(built("xl_tiehi")[1], "NOKIT")
    layout, cell = island_cell(bridge=False)
    draw.label(cell, layers.LI1, "STRAY", 0.7, 0.085)
    with pytest.raises(AssertionError, match="off li1"):
        geometry.pin_contacts(cell, "STRAY")


# sites and pins

@pytest.mark.parametrize("name, sites", [("xl_and2_1", 5), ("xl_tiehi", 3), ("xl_tielo", 3)])
def test_widths_in_sites(name, sites):
    width = region(built(name)[1], layers.BOUNDARY).bbox().width()
    assert width == round(sites * template.SITE_WIDTH * UM)


@pytest.mark.parametrize("name", NEW_CELLS)
def test_pin_labels_on_li1_tracks(name):
    cell = built(name)[1]
    texts = {shape.text_string: shape.text_pos for shape in
             cell.shapes(cell.layout().find_layer(*layers.LI1_LABEL)).each() if shape.is_text()}
    assert sorted(texts) == sorted(cells.CELLS[name].pins)
    li1 = region(cell, layers.LI1)
    for pin, position in texts.items():
        assert template.on_pitch(position.x / UM, template.LI_TRACK_OFFSET, template.LI_TRACK_PITCH), pin
        assert template.on_pitch(position.y / UM, template.H_TRACK_OFFSET, template.TRACK), pin
        # the label holds a licon-sized strip of li1 around it, where a router lands
        strip = db.Region(db.Box(position, position).enlarged(round(draw.HALF * UM)))
        assert (strip - li1).is_empty(), pin


# devices that no longer fit the row

@pytest.mark.parametrize("width, fits", [(0.98, True), (0.985, False)])
def test_and2_output_nmos_limit(monkeypatch, width, fits):
    monkeypatch.setattr(and2, "OUTPUT_NMOS", width)
    if fits:
        and2.and2_1(draw.new_layout())
    else:
        with pytest.raises(ValueError, match="output devices do not fit"):
            and2.and2_1(draw.new_layout())


@pytest.mark.parametrize("width, fits", [(0.58, True), (0.59, False)])
def test_and2_nand_nmos_limit(monkeypatch, width, fits):
    # at 0.59 um the NAND's nmos takes a second contact row, whose li1 comes within li.3 of N's branch
    monkeypatch.setattr(and2, "NAND_NMOS", width)
    if fits:
        and2.and2_1(draw.new_layout())
    else:
        with pytest.raises(ValueError, match="VGND contacts reach up to N"):
            and2.and2_1(draw.new_layout())


@pytest.mark.parametrize("widths, fits", [
    ({"nmos": 1.165, "pmos": 1.0}, True), ({"nmos": 1.17, "pmos": 1.0}, False),
    ({"nmos": 0.42, "pmos": 1.635}, True), ({"nmos": 0.42, "pmos": 1.64}, False),
])
def test_tie_device_limits(widths, fits):
    if fits:
        tie.tie(draw.new_layout(), "xl_tiehi", "HI", widths, "nmos")
    else:
        with pytest.raises(ValueError, match="do not fit the row"):
            tie.tie(draw.new_layout(), "xl_tiehi", "HI", widths, "nmos")


# leakage of the ties, simulated apart from the characteriser

@pytest.mark.parametrize("corner", corners.corners(ROOT / "signoff" / "exlatt.limits.toml"), ids=lambda corner: corner.name)
@pytest.mark.parametrize("name", ["xl_tiehi", "xl_tielo"])
def test_tie_leakage_is_under_the_characteriser_floor(tmp_path, name, corner):
    netlist = ROOT / "build" / "extracted" / f"{name}.spice"
    current = hand.supply_current(f"{name} supply current at its operating point", [f"Xtie out vpwr 0 {name}"],
                                  corner, [netlist], tmp_path)
    assert abs(current) < characterizer.LEAKAGE_FLOOR
