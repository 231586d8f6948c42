import klayout.db as db
import pytest

from exlatt import draw, layers, pcells
from exlatt.pcells import switch4


def tile(width, length=0.15):
    pcells.register()
    layout = draw.new_layout()
    parameters = {"W": width, "L": length, "pitch_x": round(width + 0.96, 3), "pitch_y": round(width + 0.94, 3)}
    cell = layout.create_cell("switch4", pcells.LIBRARY_NAME, parameters)
    return layout, cell, parameters


def region(layout, cell, spec):
    return db.Region(cell.begin_shapes_rec(layout.layer(*spec)))


def test_default_tile_is_pitch_matched():
    pcells.register()
    layout = draw.new_layout()
    cell = layout.create_cell("switch4", pcells.LIBRARY_NAME, {})
    box = cell.dbbox()
    assert (round(box.width(), 3), round(box.height(), 3)) == (1.38, 1.36)


@pytest.mark.parametrize("width", [0.42, 0.64, 1.0])
def test_four_gates_of_w_by_l(width):
    layout, cell, parameters = tile(width)
    gates = region(layout, cell, layers.DIFF) & region(layout, cell, layers.POLY)
    assert gates.count() == 4
    sizes = []
    for gate in gates.each():
        assert gate.is_box()
        box = gate.bbox().to_dtype(layout.dbu)
        sizes.append((round(box.width(), 3), round(box.height(), 3)))
    assert sorted(sizes) == sorted([(width, 0.15), (width, 0.15), (0.15, width), (0.15, width)])


@pytest.mark.parametrize("width", [0.42, 0.64, 1.0])
def test_poly_is_one_shape(width):
    layout, cell, _ = tile(width)
    assert cell.shapes(layout.layer(*layers.POLY)).size() == 1
    assert region(layout, cell, layers.POLY).merged().count() == 1


@pytest.mark.parametrize("width", [0.42, 0.64, 1.0])
def test_gate_contact_at_upper_right(width):
    layout, cell, parameters = tile(width)
    poly = region(layout, cell, layers.POLY)
    contacts = region(layout, cell, layers.LICON) & poly
    assert contacts.count() == 1
    contact = contacts.bbox().to_dtype(layout.dbu)
    centre_x, centre_y = parameters["pitch_x"] / 2, parameters["pitch_y"] / 2
    assert contact.left > centre_x + width / 2 and contact.bottom > centre_y + width / 2
    assert (contacts & region(layout, cell, layers.DIFF)).is_empty()


@pytest.mark.parametrize("width, length", [(0.41, 0.15), (0.42, 0.145), (0.3, 0.1)])
def test_small_sizes_are_refused(width, length):
    cell = draw.new_layout().create_cell("probe")
    with pytest.raises(ValueError, match="minimum gate"):
        switch4.draw_tile(cell, width, length, 1.38, 1.36)


def test_pcell_draws_nothing_for_a_refused_size():
    layout, cell, _ = tile(0.40)
    assert all(region(layout, cell, spec).is_empty() for spec in (layers.DIFF, layers.POLY, layers.LICON))
