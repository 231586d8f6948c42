import re
import tomllib
from pathlib import Path

import pytest

from exlatt import cells
from exlatt.slice import floorplan, rom, views

ROOT = Path(__file__).resolve().parents[1]
SLICES = rom.slices()
CONFIG = tomllib.loads((ROOT / "signoff/exlatt.toml").read_text())


def test_every_bit_of_the_table_is_a_slice_of_the_library():
    assert list(SLICES) == [f"xl_rom16x8_b{bit}" for bit in range(8)]
    listed = CONFIG["library"]["cells"]
    make_cells = re.search(r"^CELLS := (.*?)(?<!\\)$", (ROOT / "Makefile").read_text(), re.M | re.S)[1].split()
    for name in SLICES:
        assert name in listed and name in make_cells and name in cells.CELLS


@pytest.mark.parametrize("name", sorted(SLICES))
def test_committed_vectors_are_the_generators(name):
    entry = next(cell for cell in CONFIG["cell"] if cell["name"] == name)
    assert entry["vectors"] == views.vectors(SLICES[name])
    assert entry["joined"] == views.literal_ports(SLICES[name])
    assert entry["row"] is False


def test_the_first_access_of_bit_0_drives_every_literal_with_its_complement():
    entry = next(cell for cell in CONFIG["cell"] if cell["name"] == "xl_rom16x8_b0")
    assert entry["vectors"][:10] == [
        "? A=0 A_N=1 B=0 B_N=1 C=0 C_N=1 D=0 D_N=1", "? CLK=1", "G=1", "G=0", "CLK=0",
        "A=0 A_N=1 B=0 B_N=1 C=0 C_N=1 D=1 D_N=0", "CLK=1", "G=1", "G=0", "CLK=0"]
    assert len(entry["vectors"]) == 80


@pytest.mark.parametrize("name", sorted(SLICES))
def test_committed_views_are_the_generators(name):
    assert (ROOT / f"cells/{name}.spice").read_text() == views.schematic(SLICES[name])
    assert (ROOT / f"verilog/{name}.v").read_text() == views.verilog(SLICES[name])


def test_every_slice_takes_the_arrays_strap_order_and_one_outline():
    lattices = rom.read_lattices(rom.LATTICES)
    assert {gate.straps for gate in SLICES.values()} == {lattices.order}
    assert floorplan.rom_outline([gate.matrix for gate in SLICES.values()]) == pytest.approx((8.16, 7.36))


def test_the_heads_follow_the_bound():
    lattices = rom.read_lattices(rom.LATTICES)
    assert [gate.head for gate in SLICES.values()] == [bit.head for bit in lattices.bits]
    assert {bit.index for bit in lattices.bits if bit.head == "xl_head_x2"} == {1, 2}


def test_a_lattices_file_without_an_order_gives_no_slices(tmp_path):
    text = rom.LATTICES.read_text()
    path = tmp_path / "rom.toml"
    path.write_text(re.sub(r"^order = \[.*\]$", "order = []", text, flags=re.M))
    with pytest.raises(rom.RomError, match="no strap order"):
        rom.slices(path)


def test_a_table_with_a_bit_at_0_and_one_at_1_throughout_builds(tmp_path):
    from exlatt import draw
    from exlatt.benches import gate as gate_benches

    table = ROOT / "tests/cases/rom16x8_constant.txt"
    bits = rom.synthesise_table(rom.read_table(table))
    found = rom.strap_search(bits)
    path = tmp_path / "rom16x8_constant.toml"
    rom.write_lattices(path, str(table), bits, found.order, found.tried)
    slices = rom.slices(path, "xl_constant")
    pitch, field = floorplan.rom_outline([gate.matrix for gate in slices.values()])
    for gate in slices.values():
        layout = draw.new_layout()
        top = floorplan.build_gate(layout, gate, pitch, field)
        assert top.name == gate.name
        assert views.schematic(gate).count(".subckt") == 2
    # Q powers up at the level that the bit never takes, so the logic check sees it change
    assert views.start(slices["xl_constant_b7"]) == {"xlatch_m": "0"}
    assert views.start(slices["xl_constant_b6"]) == {"xlatch_m": "vdd"}
    kept = {bit: gate_benches.rows_of(slices[f"xl_constant_b{bit}"])[0] for bit in (6, 7)}
    assert kept == {6: ("contention",), 7: ("noise",)}


def test_the_field_holds_one_period_of_the_straps_where_every_lattice_is_narrower():
    # a period of ten straps is 4.6 um; a 1 x 2 lattice is 3.22 um wide and a 3 x 5 one 7.36 um
    assert floorplan.rom_outline([(("a",),), (("a", "b"),)]) == pytest.approx((8.16, 4.6))
    assert floorplan.rom_outline([(("a",),), (("a", "b", "c", "d", "a'"),) * 3]) == pytest.approx((8.16, 7.36))
    assert floorplan.rom_outline([(("a",),)], nets=4) == pytest.approx((8.16, 1.84))
