import functools

import klayout.db as db
import pytest

from exlatt import cells, draw, layers, template
from tests.geometry import region

ROW_CELLS = sorted(name for name, spec in cells.CELLS.items() if spec.row)
UM = 1000


@functools.cache
def built(name):
    layout = draw.new_layout()
    return layout, cells.CELLS[name].generator()(layout)


def build(name):
    return built(name)[1]



def um_box(x1, y1, x2, y2):
    return db.Region(db.Box(round(x1 * UM), round(y1 * UM), round(x2 * UM), round(y2 * UM)))


@pytest.fixture(scope="module", params=ROW_CELLS)
def cell(request):
    return build(request.param)


def width_of(cell):
    return region(cell, layers.BOUNDARY).bbox().width() / UM


def test_boundary_is_whole_sites(cell):
    outline = region(cell, layers.BOUNDARY)
    assert outline.is_box()
    box = outline.bbox()
    assert (box.left, box.bottom, box.top) == (0, 0, round(template.HEIGHT * UM))
    sites = box.width() / UM / template.SITE_WIDTH
    assert sites >= 1 and abs(sites - round(sites)) < 1e-6


def test_rails_on_edges(cell):
    width = width_of(cell)
    half = template.RAIL_WIDTH / 2
    met1 = region(cell, layers.MET1)
    for y in (template.VGND_Y, template.VPWR_Y):
        rail = um_box(0, y - half, width, y + half)
        assert (rail - met1).is_empty()
    texts = {shape.text_string: shape.text_pos for shape in
             cell.shapes(cell.layout().find_layer(*layers.MET1_LABEL)).each() if shape.is_text()}
    assert texts["VGND"].y == round(template.VGND_Y * UM)
    assert texts["VPWR"].y == round(template.VPWR_Y * UM)


def test_signal_labels_on_track_crossings(cell):
    pins = cells.CELLS[cell.name].pins
    index = cell.layout().find_layer(*layers.LI1_LABEL)
    found = {}
    if index is not None:
        for shape in cell.shapes(index).each():
            if shape.is_text() and shape.text_string in pins:
                found[shape.text_string] = shape.text_pos
    assert sorted(found) == sorted(pins)
    li1 = region(cell, layers.LI1)
    for name, position in found.items():
        x, y = position.x / UM, position.y / UM
        assert template.on_pitch(x, template.LI_TRACK_OFFSET, template.LI_TRACK_PITCH), name
        assert template.on_pitch(y, template.H_TRACK_OFFSET, template.TRACK), name
        assert not li1.interacting(db.Region(db.Box(position, position).enlarged(1))).is_empty(), name


def test_nwell_edge(cell):
    width = width_of(cell)
    overhang = template.NWELL_OVERHANG
    expected = um_box(-overhang, template.NWELL_Y, width + overhang, template.HEIGHT + overhang)
    assert (region(cell, layers.NWELL) ^ expected).is_empty()


def test_rail_strips_keep_row_implants(cell):
    width = width_of(cell)
    overhang = template.IMPLANT_OVERHANG
    nsdm, psdm = region(cell, layers.NSDM), region(cell, layers.PSDM)
    assert (um_box(0, -overhang, width, overhang) - nsdm).is_empty()
    assert (um_box(0, template.HEIGHT - overhang, width, template.HEIGHT + overhang) - psdm).is_empty()
    assert (nsdm & psdm).is_empty()


def test_side_margins(cell):
    width = width_of(cell)
    margin = template.DIFF_SIDE_MARGIN
    inside = um_box(margin, -1, width - margin, template.HEIGHT + 1)
    for spec in (layers.DIFF, layers.TAP):
        assert (region(cell, spec) - inside).is_empty()


def test_inverter_implant_edges():
    cell = build("xl_inv_1")
    width = width_of(cell)
    overhang = template.IMPLANT_OVERHANG
    nsdm = um_box(0, -overhang, width, template.IMPLANT_Y)
    psdm = um_box(0, template.IMPLANT_Y, width, template.HEIGHT + overhang)
    assert (region(cell, layers.NSDM) ^ nsdm).is_empty()
    assert (region(cell, layers.PSDM) ^ psdm).is_empty()


def test_inverter_is_three_sites():
    assert width_of(build("xl_inv_1")) == pytest.approx(3 * template.SITE_WIDTH)


def test_tap_is_one_site_with_both_taps():
    cell = build("xl_tap")
    assert width_of(cell) == pytest.approx(template.SITE_WIDTH)
    taps = region(cell, layers.TAP)
    nwell = region(cell, layers.NWELL)
    assert len(list((taps & nwell).each())) == 1
    assert len(list((taps - nwell).each())) == 1
    assert ((taps & nwell) - region(cell, layers.NSDM)).is_empty()
    assert ((taps - nwell) - region(cell, layers.PSDM)).is_empty()
