import collections
import functools
import re
from pathlib import Path

import klayout.db as db
import pytest

from exlatt import cells, draw, layers, rules, template
from tests import geometry
from tests.geometry import NFET, PFET, PFET_HVT, region

ROOT = Path(__file__).resolve().parents[1]
SCHEMATICS = ROOT / "cells"
UM = 1000

COMPARED = ["xl_inv_1", "xl_inv_4", "xl_buf_4", "xl_clkbuf_2", "xl_latq_1", "xl_head_x1"]
ROW_CELLS = sorted(name for name, spec in cells.CELLS.items() if spec.row)
# the head's precharge pfet, on CLK, stays on the standard threshold
PLAIN_PFETS = {"xl_head_x1": [(PFET, 1.0, 0.15)]}

KIT_DEVICES = (NFET, PFET, PFET_HVT)
SIZE = re.compile(r"^(\w+)=(\S+)$")


class SchematicError(ValueError):
    pass


@functools.cache
def built(name):
    layout = draw.new_layout()
    return layout, cells.CELLS[name].generator()(layout)


def schematic_devices(text, name):
    """(device, W, L) in um of every transistor of the subcircuit, one entry for each of its m, sorted. Any line
    that is not a comment, the subcircuit's own bounds or a transistor on four nodes raises."""
    found, inside, closed = [], False, False
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and fields[1:2] == [name] and not inside and not closed:
            inside = True
        elif keyword == ".ends" and inside:
            inside, closed = False, True
        elif inside and keyword.startswith("x") and len(fields) >= 6:
            device, sizes = fields[5], {}
            if device not in KIT_DEVICES:
                raise SchematicError(f"line {number}: {device} is not a transistor of the kit")
            for field in fields[6:]:
                match = SIZE.match(field)
                if not match:
                    raise SchematicError(f"line {number}: {field!r} is not a size")
                key = match.group(1).lower()
                if key in sizes:
                    raise SchematicError(f"line {number}: {key} given twice")
                try:
                    sizes[key] = float(match.group(2))
                except ValueError:
                    raise SchematicError(f"line {number}: {field!r} is not a number") from None
            if not {"w", "l"} <= set(sizes) <= {"w", "l", "m"}:
                raise SchematicError(f"line {number}: a transistor takes w, l and m only: {line.strip()!r}")
            count = sizes.get("m", 1)
            if count != int(count) or count < 1:
                raise SchematicError(f"line {number}: m = {count:g}")
            found += [(device, round(sizes["w"], 3), round(sizes["l"], 3))] * int(count)
        else:
            raise SchematicError(f"line {number}: not read: {line.strip()!r}")
    if not closed:
        raise SchematicError(f"no complete subcircuit {name}")
    return sorted(found)


def mismatch(drawn, schematic):
    """The devices that only the layout has, and those that only the schematic has."""
    drawn, schematic = collections.Counter(drawn), collections.Counter(schematic)
    return sorted((drawn - schematic).elements()), sorted((schematic - drawn).elements())


def implant_faults(cell):
    """Every high-threshold gate that hvtp encloses by less than hvtp.3, and every plain pfet gate nearer hvtp
    than hvtp.4, both in the square metric."""
    hvtp = region(cell, layers.HVTP)
    enclosure, space = round(rules.HVTP_GATE_ENCLOSURE * UM), round(rules.HVTP_GATE_SPACE * UM)
    faults = []
    for device, gate in geometry.gates(cell):
        box = gate.bbox()
        if device == PFET_HVT and not (db.Region(box.enlarged(enclosure)) - hvtp).is_empty():
            faults.append(f"hvtp encloses the gate at {box} by less than {rules.HVTP_GATE_ENCLOSURE} um")
        elif device == PFET and not (db.Region(box.enlarged(space)) & hvtp).is_empty():
            faults.append(f"hvtp lies nearer than {rules.HVTP_GATE_SPACE} um to the plain gate at {box}")
    return faults


def off_site_edges(cell):
    """x in um of every vertical hvtp edge that misses a site boundary."""
    edges = region(cell, layers.HVTP).edges()
    found = set()
    for edge in edges.each():
        if edge.dx() == 0 and edge.p1.x % round(template.SITE_WIDTH * UM):
            found.add(edge.p1.x / UM)
    return sorted(found)


def schematic_text(name):
    return (SCHEMATICS / f"{name}.spice").read_text()


# devices against the schematic

@pytest.mark.parametrize("name", COMPARED)
def test_devices_match_the_schematic(name):
    drawn = geometry.devices(built(name)[1])
    schematic = schematic_devices(schematic_text(name), name)
    assert mismatch(drawn, schematic) == ([], [])
    assert len(drawn) == len(schematic)


def test_device_sizes_of_the_new_cells():
    fingers = {"xl_inv_4": 4, "xl_buf_4": 5}
    for name, count in fingers.items():
        assert geometry.devices(built(name)[1]) == [(NFET, 0.65, 0.15)] * count + [(PFET_HVT, 1.0, 0.15)] * count
    clock = [(NFET, 0.42, 0.15)] * 2 + [(NFET, 0.48, 0.15)] + [(PFET_HVT, 1.3, 0.15)] * 2 + [(PFET_HVT, 1.6, 0.15)]
    assert geometry.devices(built("xl_clkbuf_2")[1]) == clock


def test_a_wider_pfet_in_the_schematic_is_a_mismatch():
    text = schematic_text("xl_inv_4")
    changed = text.replace(f"XM6 Y A VPWR VPWR {PFET_HVT} w=1.0", f"XM6 Y A VPWR VPWR {PFET_HVT} w=1.01")
    assert changed != text
    drawn = geometry.devices(built("xl_inv_4")[1])
    assert mismatch(drawn, schematic_devices(changed, "xl_inv_4")) == ([(PFET_HVT, 1.0, 0.15)],
                                                                       [(PFET_HVT, 1.01, 0.15)])


def test_a_plain_pfet_in_the_schematic_is_a_mismatch():
    text = schematic_text("xl_latq_1")
    changed = text.replace(f"XMQP Q M VPWR VPWR {PFET_HVT}", f"XMQP Q M VPWR VPWR {PFET}")
    assert changed != text
    drawn = geometry.devices(built("xl_latq_1")[1])
    assert mismatch(drawn, schematic_devices(changed, "xl_latq_1")) == ([(PFET_HVT, 1.0, 0.15)], [(PFET, 1.0, 0.15)])


def test_a_missing_finger_is_a_mismatch():
    text = schematic_text("xl_buf_4")
    changed = "\n".join(line for line in text.splitlines() if not line.startswith("XM10 "))
    drawn = geometry.devices(built("xl_buf_4")[1])
    assert mismatch(drawn, schematic_devices(changed, "xl_buf_4")) == ([(PFET_HVT, 1.0, 0.15)], [])


def test_m_counts_fingers():
    text = ("* one line for four fingers\n.subckt xl_inv_4 A Y VPWR VGND\n"
            "XM1 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=4\n"
            "XM2 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 m=4\n.ends xl_inv_4\n")
    drawn = geometry.devices(built("xl_inv_4")[1])
    assert mismatch(drawn, schematic_devices(text, "xl_inv_4")) == ([], [])


@pytest.mark.parametrize("line, message", [
    ("XM2 Y A VPWR sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15", "not a transistor of the kit"),
    ("XM2 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.o l=0.15", "not a number"),
    ("XM2 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.0", "w, l and m only"),
    ("XM2 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 m=1.5", "m = 1.5"),
    ("XM2 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 nokit", "not a size"),
    ("XM2 Y A VPWR VPWR nokit_pfet w=1.0 l=0.15", "not a transistor of the kit"),
    ("M2 Y A VPWR VPWR pmos w=1.0 l=0.15", "not read"),
    ("+ w=1.0", "not read"),
])
def test_a_garbled_line_raises(line, message):
    text = schematic_text("xl_inv_1").replace("XM2 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15", line)
    with pytest.raises(SchematicError, match=message):
        schematic_devices(text, "xl_inv_1")


def test_a_schematic_without_its_subcircuit_raises():
    with pytest.raises(SchematicError, match="line 2: not read: '.subckt xl_inv_1"):
        schematic_devices(schematic_text("xl_inv_1"), "xl_inv_4")
    with pytest.raises(SchematicError, match="no complete subcircuit xl_inv_4"):
        schematic_devices("* nothing\n", "xl_inv_4")
    unclosed = schematic_text("xl_inv_1").replace(".ends xl_inv_1", "")
    with pytest.raises(SchematicError, match="no complete subcircuit"):
        schematic_devices(unclosed, "xl_inv_1")


def test_a_gate_half_under_hvtp_raises():
    layout = draw.new_layout()
    cell = layout.create_cell("half")
    draw.box(cell, layers.NWELL, 0, 2.0, 2.0, 4.0)
    draw.box(cell, layers.DIFF, 0.2, 2.2, 1.0, 3.2)
    draw.box(cell, layers.POLY, 0.5, 2.0, 0.65, 3.4)
    draw.box(cell, layers.HVTP, 0, 2.0, 2.0, 2.7)
    with pytest.raises(geometry.GateError, match="hvtp edge crosses"):
        geometry.gates(cell)


# threshold implant

@pytest.mark.parametrize("name", ROW_CELLS)
def test_pfets_of_the_row_cells_are_high_threshold(name):
    cell = built(name)[1]
    plain = [device for device in geometry.devices(cell) if device[0] == PFET]
    assert plain == PLAIN_PFETS.get(name, [])
    assert implant_faults(cell) == []


def pfet_beside_hvtp(hvtp_left, hvtp_right):
    layout = draw.new_layout()
    cell = layout.create_cell("beside")
    draw.box(cell, layers.NWELL, -1.0, 2.0, 3.0, 4.5)
    draw.box(cell, layers.DIFF, 0.2, 2.4, 1.0, 3.4)
    draw.box(cell, layers.POLY, 0.5, 2.27, 0.65, 3.53)
    draw.box(cell, layers.HVTP, hvtp_left, 2.0, hvtp_right, 4.27)
    return layout, cell


@pytest.mark.parametrize("left, right, faults", [
    (0.32, 1.5, 0), (0.325, 1.5, 1), (-0.5, 0.83, 0), (-0.5, 0.825, 1),
    (0.83, 1.5, 0), (0.825, 1.5, 1), (-0.5, 0.32, 0), (-0.5, 0.325, 1),
])
def test_implant_limits(left, right, faults):
    # a gate from x = 0.5 to 0.65 and y = 2.4 to 3.4: hvtp over it from left to right, or beside it
    layout, cell = pfet_beside_hvtp(left, right)
    assert len(implant_faults(cell)) == faults


@pytest.mark.parametrize("name", ROW_CELLS)
def test_hvtp_edges_on_site_boundaries(name):
    # the rows above and below reach across the shared rail, so an hvtp edge between site boundaries would
    # come under the hvtp spacing of a neighbour's there
    assert off_site_edges(built(name)[1]) == []


def test_an_hvtp_edge_off_the_sites_is_found():
    layout = draw.new_layout()
    cell = layout.create_cell("shifted")
    draw.hvtp(cell, 0.75, 2.76)
    draw.hvtp(cell, 3.22, 4.14)
    assert off_site_edges(cell) == [0.75]
    other = layout.create_cell("shifted_right")
    draw.hvtp(other, 0.46, 1.385)
    assert off_site_edges(other) == [1.385]


# widths

@pytest.mark.parametrize("name, sites", [("xl_inv_1", 3), ("xl_inv_4", 5), ("xl_buf_4", 8), ("xl_clkbuf_2", 6)])
def test_widths_in_sites(name, sites):
    width = region(built(name)[1], layers.BOUNDARY).bbox().width()
    assert width == round(sites * template.SITE_WIDTH * UM)
