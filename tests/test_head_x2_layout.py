import functools

import pytest

from exlatt import cells, draw, layers, rules, template
from tests import geometry
from tests.geometry import PFET, PFET_HVT, region
from tests.devices import implant_faults, mismatch, off_site_edges, schematic_devices, schematic_text

UM = 1000
NEW_CELLS = ["xl_head_x2", "xl_pload_1"]


@functools.cache
def built(name):
    layout = draw.new_layout()
    return layout, cells.CELLS[name].generator()(layout)


def width_of(cell):
    return region(cell, layers.BOUNDARY).bbox().width() / UM


def labels(cell):
    index = cell.layout().find_layer(*layers.LI1_LABEL)
    return {shape.text_string: (shape.text_pos.x / UM, shape.text_pos.y / UM)
            for shape in cell.shapes(index).each() if shape.is_text()}


def gate_boxes(cell, device):
    return [gate.bbox() for kind, gate in geometry.gates(cell) if kind == device]


def with_hvtp_from(left):
    """xl_head_x2 with its hvtp redrawn from left to the right edge."""
    layout = draw.new_layout()
    cell = cells.CELLS["xl_head_x2"].generator()(layout)
    cell.shapes(layout.find_layer(*layers.HVTP)).clear()
    draw.hvtp(cell, left, width_of(cell))
    return layout, cell


# devices

@pytest.mark.parametrize("name", NEW_CELLS)
def test_devices_match_the_schematic(name):
    drawn = geometry.devices(built(name)[1])
    assert mismatch(drawn, schematic_devices(schematic_text(name), name)) == ([], [])


def test_precharge_of_two_plain_fingers_and_a_keeper():
    assert geometry.devices(built("xl_head_x2")[1]) == [(PFET, 1.0, 0.15)] * 2 + [(PFET_HVT, 0.42, 0.85)]


def test_pload_is_one_keeper_sized_pfet():
    assert geometry.devices(built("xl_pload_1")[1]) == [(PFET_HVT, 0.42, 0.85)]


def test_head_x1_unchanged():
    cell = built("xl_head_x1")[1]
    assert geometry.devices(cell) == [(PFET, 1.0, 0.15), (PFET_HVT, 0.42, 1.0)]
    assert width_of(cell) == pytest.approx(6 * template.SITE_WIDTH)


# threshold implant

@pytest.mark.parametrize("name", NEW_CELLS)
def test_hvtp_encloses_the_keeper_and_clears_the_plain_gates(name):
    cell = built(name)[1]
    assert implant_faults(cell) == []
    assert off_site_edges(cell) == []


def test_keeper_margins_of_head_x2():
    cell = built("xl_head_x2")[1]
    (keeper,), plain = gate_boxes(cell, PFET_HVT), gate_boxes(cell, PFET)
    hvtp = region(cell, layers.HVTP).bbox()
    enclosure = min(keeper.left - hvtp.left, hvtp.right - keeper.right, keeper.bottom - hvtp.bottom,
                    hvtp.top - keeper.top)
    assert enclosure >= round(rules.HVTP_GATE_ENCLOSURE * UM)
    assert min(hvtp.left - gate.right for gate in plain) >= round(rules.HVTP_GATE_SPACE * UM)
    assert (keeper.width() / UM, keeper.height() / UM) == (0.42, 0.85)


@pytest.mark.parametrize("left, faults", [(1.18, 0), (1.175, 1), (1.405, 0), (1.41, 1)])
def test_hvtp_moved_to_each_limit(left, faults):
    # the second plain gate ends at x = 1.0 and the keeper gate starts at 1.585
    _, cell = with_hvtp_from(left)
    assert len(implant_faults(cell)) == faults


def test_pload_hvtp_spans_the_cell():
    cell = built("xl_pload_1")[1]
    hvtp = region(cell, layers.HVTP).bbox()
    assert (hvtp.left, hvtp.right) == (0, round(width_of(cell) * UM))


# widths and pins

@pytest.mark.parametrize("name, sites", [("xl_head_x2", 5), ("xl_pload_1", 3)])
def test_widths_in_whole_sites(name, sites):
    width = width_of(built(name)[1])
    assert width / template.SITE_WIDTH == pytest.approx(round(width / template.SITE_WIDTH))
    assert width == pytest.approx(sites * template.SITE_WIDTH)


def test_pins_on_the_rows_of_head_x1():
    rows = {name: y for name, (_, y) in labels(built("xl_head_x1")[1]).items()}
    assert {name: y for name, (_, y) in labels(built("xl_head_x2")[1]).items()} == rows
    assert labels(built("xl_pload_1")[1])["X"][1] == rows["X"]


@pytest.mark.parametrize("name, pin, contacts", [
    ("xl_head_x2", "X", (4, 0)), ("xl_head_x2", "CLK", (0, 1)), ("xl_head_x2", "KB", (0, 1)),
    ("xl_pload_1", "X", (1, 0)),
])
def test_pins_reach_their_contacts(name, pin, contacts):
    # X of xl_head_x2: three contacts on the precharge drain column and one on the keeper's drain
    assert geometry.pin_contacts(built(name)[1], pin) == contacts
