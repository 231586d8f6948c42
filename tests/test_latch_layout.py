import functools

import klayout.db as db

from exlatt import build, cells, draw, layers, template
from tests.geometry import region

UM = 1000
PINS = cells.CELLS["xl_latq_1"].pins


@functools.cache
def built():
    layout = draw.new_layout()
    return layout, cells.CELLS["xl_latq_1"].generator()(layout)


def latch():
    return built()[1]



def test_width_is_whole_sites():
    width = region(latch(), layers.BOUNDARY).bbox().width() / UM
    sites = width / template.SITE_WIDTH
    assert abs(sites - round(sites)) < 1e-6


def test_one_gate_per_device():
    gates = region(latch(), layers.POLY) & region(latch(), layers.DIFF)
    assert gates.count() == 14


def test_pin_labels_on_li1_tracks():
    cell = latch()
    texts = {shape.text_string: shape.text_pos for shape in
             cell.shapes(cell.layout().find_layer(*layers.LI1_LABEL)).each() if shape.is_text()}
    assert sorted(texts) == sorted(PINS)
    li1 = region(cell, layers.LI1)
    for name, position in texts.items():
        assert template.on_pitch(position.x / UM, template.LI_TRACK_OFFSET, template.LI_TRACK_PITCH), name
        assert template.on_pitch(position.y / UM, template.H_TRACK_OFFSET, template.TRACK), name
        assert not li1.interacting(db.Region(db.Box(position, position).enlarged(1))).is_empty(), name


def test_builds_gds_and_lef(tmp_path):
    build.main(["xl_latq_1", "--out", str(tmp_path)])
    assert (tmp_path / "gds" / "xl_latq_1.gds").is_file()
    text = (tmp_path / "lef" / "xl_latq_1.lef").read_text()
    assert "SITE xl12 ;" in text
    for pin in PINS:
        assert f"PIN {pin}\n" in text
