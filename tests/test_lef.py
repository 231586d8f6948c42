import pytest

from exlatt import draw, layers, template
from exlatt.views import lef

PINS = {"A": "INPUT"}


def small_cell(path, x=template.li_track(1), y=template.h_track(5), name="xl_probe"):
    layout = draw.new_layout()
    cell = layout.create_cell(name)
    draw.row_frame(cell, 3 * template.SITE_WIDTH)
    draw.pin(cell, layers.LI1, "A", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    draw.box(cell, layers.LI1, 1.0, 1.0, 1.17, 1.5)
    draw.write(cell, path)
    return path


def test_good_cell(tmp_path):
    gds = small_cell(tmp_path / "probe.gds")
    text = lef.write_lef(gds, "xl_probe", tmp_path / "probe.lef", PINS).read_text()
    assert text.startswith("# written by")
    assert "SIZE 1.38 BY 4.08 ;" in text
    assert "SITE xl12 ;" in text
    assert "PIN A\n    DIRECTION INPUT ;" in text
    assert "PIN VGND\n    DIRECTION INOUT ;\n    USE GROUND ;" in text
    assert "RECT 1 1 1.17 1.5 ;" in text.split("OBS")[1]


def test_missing_layout_fails(tmp_path):
    with pytest.raises(lef.LefError, match="no such layout"):
        lef.write_lef(tmp_path / "none.gds", "xl_probe", tmp_path / "out.lef", PINS)


def test_garbled_layout_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"\xff" * 40)
    with pytest.raises(lef.LefError):
        lef.write_lef(garbled, "xl_probe", tmp_path / "out.lef", PINS)


def test_truncated_layout_fails(tmp_path):
    gds = small_cell(tmp_path / "probe.gds")
    gds.write_bytes(gds.read_bytes()[:300])
    with pytest.raises(lef.LefError):
        lef.write_lef(gds, "xl_probe", tmp_path / "out.lef", PINS)


def test_wrong_cell_name_fails(tmp_path):
    gds = small_cell(tmp_path / "probe.gds")
    with pytest.raises(lef.LefError, match="no cell"):
        lef.write_lef(gds, "xl_other", tmp_path / "out.lef", PINS)


@pytest.mark.parametrize("dx, dy", [(0.005, 0), (-0.005, 0), (0, 0.005), (0, -0.005)])
def test_pin_just_off_grid_refused(tmp_path, dx, dy):
    gds = small_cell(tmp_path / "probe.gds", x=template.li_track(1) + dx, y=template.h_track(5) + dy)
    with pytest.raises(lef.LefError, match="off the routing grid"):
        lef.write_lef(gds, "xl_probe", tmp_path / "out.lef", PINS)


def test_block_pin_not_held_to_grid(tmp_path):
    gds = small_cell(tmp_path / "probe.gds", x=template.li_track(1) + 0.005)
    text = lef.write_lef(gds, "xl_probe", tmp_path / "out.lef", PINS, row=False).read_text()
    assert "CLASS BLOCK ;" in text and "SITE" not in text


def test_unlabelled_pin_fails(tmp_path):
    gds = small_cell(tmp_path / "probe.gds")
    with pytest.raises(lef.LefError, match="no label for the pins B"):
        lef.write_lef(gds, "xl_probe", tmp_path / "out.lef", {"A": "INPUT", "B": "INPUT"})


def test_unknown_label_fails(tmp_path):
    gds = small_cell(tmp_path / "probe.gds")
    with pytest.raises(lef.LefError, match="names no pin"):
        lef.write_lef(gds, "xl_probe", tmp_path / "out.lef", {})


def test_label_off_metal_fails(tmp_path):
    gds = tmp_path / "probe.gds"
    layout = draw.new_layout()
    cell = layout.create_cell("xl_probe")
    draw.row_frame(cell, 0.92)
    draw.label(cell, layers.LI1, "A", template.li_track(0), template.h_track(5))
    draw.write(cell, gds)
    with pytest.raises(lef.LefError, match="lies on no li1 shape"):
        lef.write_lef(gds, "xl_probe", tmp_path / "out.lef", PINS)


def test_missing_boundary_fails(tmp_path):
    gds = tmp_path / "probe.gds"
    layout = draw.new_layout()
    cell = layout.create_cell("xl_probe")
    draw.box(cell, layers.LI1, 0, 0, 1, 1)
    draw.write(cell, gds)
    with pytest.raises(lef.LefError, match="boundary"):
        lef.write_lef(gds, "xl_probe", tmp_path / "out.lef", {})


def test_site(tmp_path):
    text = (lef.write_site(tmp_path / "site.lef") or (tmp_path / "site.lef")).read_text()
    assert "SITE xl12\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE 0.46 BY 4.08 ;" in text


def test_class_of_tap_and_fill(tmp_path):
    gds = small_cell(tmp_path / "probe.gds")
    text = lef.write_lef(gds, "xl_probe", tmp_path / "probe.lef", PINS, lef_class="CORE WELLTAP").read_text()
    assert "  CLASS CORE WELLTAP ;" in text
    block = lef.write_lef(gds, "xl_probe", tmp_path / "block.lef", PINS, row=False, lef_class="CORE SPACER").read_text()
    assert "  CLASS BLOCK ;" in block
