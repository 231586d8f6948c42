import functools

import pytest

from exlatt import cells, draw, layers, template
from tests import geometry
from tests.devices import SchematicError, implant_faults, mismatch, off_site_edges, schematic_devices, schematic_text
from tests.geometry import NFET, PFET, PFET_HVT, region

UM = 1000

COMPARED = ["xl_inv_1", "xl_inv_4", "xl_buf_4", "xl_clkbuf_2", "xl_latq_1", "xl_head_x1", "xl_head_x2", "xl_pload_1"]
ROW_CELLS = sorted(name for name, spec in cells.CELLS.items() if spec.row)
# the precharge pfets of the heads and of the foot, on CLK, stay on the standard threshold
PLAIN_PFETS = {"xl_head_x1": [(PFET, 1.0, 0.15)], "xl_head_x2": [(PFET, 1.0, 0.15)] * 2,
               "xl_foot_x1": [(PFET, 1.0, 0.15)]}


@functools.cache
def built(name):
    layout = draw.new_layout()
    return layout, cells.CELLS[name].generator()(layout)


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
