import functools

import klayout.db as db
import pytest

from exlatt import cells, draw, layers, pcells, rules
from exlatt.lattice import library, matrix
from exlatt.pcells import lattice, switch4
from tests.geometry import pad_literals, region

UM = 1000
XOR = (("a", "b"), ("b'", "a'"))
# a cell lives only as long as its layout
LAYOUTS = []


@functools.cache
def paper():
    layout = draw.new_layout()
    cell = cells.CELLS["xl_lattice_paper"].generator()(layout)
    frame = lattice.frame(3, 3, switch4.DEFAULT_WIDTH, switch4.DEFAULT_LENGTH, switch4.DEFAULT_PITCH_X,
                          switch4.DEFAULT_PITCH_Y)
    LAYOUTS.append(layout)
    return cell, frame


def drawn(literals, **sizes):
    layout = draw.new_layout()
    LAYOUTS.append(layout)
    cell = layout.create_cell("probe")
    frame = lattice.draw_lattice(cell, literals, **sizes)
    return cell, frame


def test_four_gates_a_switch():
    cell, _ = paper()
    gates = region(cell, layers.POLY) & region(cell, layers.DIFF)
    assert gates.count() == 36
    sizes = sorted((round(box.bbox().width() / UM, 3), round(box.bbox().height() / UM, 3)) for box in gates.each())
    assert sizes == sorted([(0.42, 0.15)] * 18 + [(0.15, 0.42)] * 18)


def test_one_poly_shape_a_switch():
    cell, _ = paper()
    assert region(cell, layers.POLY).count() == 9


def test_diffusion_is_one_piece_between_the_plates():
    cell, frame = paper()
    pieces = list(region(cell, layers.DIFF).each())
    assert len(pieces) == 1
    box = pieces[0].bbox()
    assert box.bottom / UM == pytest.approx(frame.bottom_plate[0])
    assert box.top / UM == pytest.approx(frame.top_plate[1])


def test_no_metal_joins_the_switches():
    cell, _ = paper()
    for spec in (layers.MCON, layers.MET1, layers.VIA, layers.MET2):
        assert region(cell, spec).is_empty()
    # li1: one pad a switch, two plates and two tap strips
    assert region(cell, layers.LI1).count() == 9 + 4


def test_pad_labels_carry_the_literals():
    cell, frame = paper()
    expected = [[matrix.port_name(literal) for literal in row] for row in library.PAPER]
    assert pad_literals(cell, frame.column_x, frame.row_y) == expected


def test_pads_at_the_upper_right():
    cell, frame = paper()
    contacts = region(cell, layers.LICON) & region(cell, layers.POLY)
    assert contacts.count() == 9
    for contact in contacts.each():
        box = contact.bbox()
        x = min(frame.column_x, key=lambda centre: abs(centre - box.center().x / UM))
        y = min(frame.row_y, key=lambda centre: abs(centre - box.center().y / UM))
        assert box.left / UM > x + switch4.DEFAULT_WIDTH / 2 and box.bottom / UM > y + switch4.DEFAULT_WIDTH / 2


def test_substrate_tapped_inside_and_no_well():
    cell, frame = paper()
    taps = region(cell, layers.TAP)
    assert taps.count() == 2
    assert region(cell, layers.NWELL).is_empty()
    assert region(cell, layers.AREAID_SC).is_empty()
    assert (taps & region(cell, layers.NSDM)).is_empty()
    assert (region(cell, layers.DIFF) - region(cell, layers.NSDM)).is_empty()
    assert (taps - region(cell, layers.PSDM)).is_empty()


def test_stubs_keep_poly_7():
    cell, frame = paper()
    outer = switch4.ring_outer(switch4.DEFAULT_WIDTH, switch4.DEFAULT_LENGTH)
    assert frame.column_x[0] - frame.diff_left >= outer + rules.DIFF_POLY_EXTENSION - 1e-9
    assert frame.diff_right - frame.column_x[-1] >= outer + rules.DIFF_POLY_EXTENSION - 1e-9


def test_top_plate_clears_the_pads():
    _, frame = paper()
    contact = switch4.pad_contact(switch4.DEFAULT_WIDTH)
    assert frame.top_plate[0] - frame.row_y[0] - contact.top >= rules.POLY_LICON_DIFF_SPACE - 1e-9


def test_cell_on_sites_and_tracks():
    _, frame = paper()
    assert (frame.width, frame.height) == (4.6, 6.12)


def test_constants_tie_to_the_rails():
    cell, frame = drawn((("1", "a"), ("0", "a'")))
    assert pad_literals(cell, frame.column_x, frame.row_y) == [["VPWR", "A"], ["VGND", "A_N"]]


@pytest.mark.parametrize("width", [0.42, 0.64, 1.0])
def test_other_widths(width):
    cell, frame = drawn(XOR, width=width, pitch_x=round(width + 0.96, 3), pitch_y=round(width + 0.94, 3))
    gates = region(cell, layers.POLY) & region(cell, layers.DIFF)
    assert gates.count() == 16
    assert all(round(min(box.bbox().width(), box.bbox().height()) / UM, 3) == 0.15 for box in gates.each())


def test_pcell_in_the_library():
    pcells.register()
    layout = draw.new_layout()
    cell = layout.create_cell("lattice", pcells.LIBRARY_NAME, {"rows": 2, "cols": 2, "literals": "a b / b' a'"})
    assert cell.dbbox().width() > 0
    assert (db.Region(cell.begin_shapes_rec(layout.layer(*layers.POLY))) & db.Region(
        cell.begin_shapes_rec(layout.layer(*layers.DIFF)))).count() == 16


@pytest.mark.parametrize("text", ["a b / c", "a b / c x2", "", "a / / b"])
def test_garbled_literals_are_refused(text):
    with pytest.raises(matrix.MatrixError):
        matrix.parse(text)


def test_pcell_refuses_a_size_that_disagrees_with_its_literals():
    pcells.register()
    layout = draw.new_layout()
    cell = layout.create_cell("lattice", pcells.LIBRARY_NAME, {"rows": 3, "cols": 2, "literals": "a b / b' a'"})
    assert region(cell, layers.POLY).is_empty()


def test_ragged_matrix_is_refused():
    with pytest.raises(ValueError, match="rectangular"):
        drawn((("a", "b"), ("a",)))


def test_contact_row_is_centred():
    centres = lattice.contact_row(0.0, 2.0, 0.06)
    assert len(centres) == 6
    assert centres[0] + centres[-1] == pytest.approx(2.0)
    assert all(round(second - first, 3) == rules.LICON_PITCH for first, second in zip(centres, centres[1:]))


def test_contact_row_needs_room_for_one_contact():
    assert len(lattice.contact_row(0.0, 0.29, 0.06)) == 1
    with pytest.raises(ValueError, match="no room"):
        lattice.contact_row(0.0, 0.285, 0.06)
