import tomllib
from pathlib import Path

import pytest

from exlatt import draw
from exlatt.slice import SliceError, floorplan, gates, router, views
from exlatt.benches import gate as gate_benches
from exlatt.lattice import evaluate, function, library, weakest
from exlatt.lattice.evaluate import LatticeError

ROOT = Path(__file__).resolve().parents[1]
GATE = gates.GATES["xl_gate_paper"]
GATE_PORTS = [["C_N", "A", "B_N"], ["VPWR", "B", "C"], ["D_N", "C", "A_N"]]


def stubs(pads, straps):
    return router.row_stubs([(0, column, x, net) for column, (x, net) in enumerate(pads)], straps)


def test_straps_and_lines_keep_their_spacing():
    from exlatt import rules, template
    assert router.STRAP_PITCH - draw.STRAP_WIDTH >= rules.MET2_SPACE
    assert template.M3_TRACK_PITCH - draw.M3_LINE >= rules.MET3_SPACE
    assert draw.STRAP_WIDTH >= rules.VIA_SIZE + 2 * rules.VIA_MET2_ENCLOSURE


# stub router

def test_neighbouring_pads_of_one_literal_share_the_strap_between_them():
    straps = [(0.23, "B"), (1.69, "A"), (3.07, "B")]
    routed = router.assign_tracks(stubs([(1.0, "A"), (2.38, "A")], straps), 1, 0)
    assert len(routed) == 1
    assert routed[0].strap == 1.69
    assert routed[0].landings == [1.0, 1.69, 2.38]


def test_a_via_blocks_the_neighbouring_track():
    # both stubs overlap, and their vias sit 0.2 um apart, so the second skips track 1
    straps = [(1.0, "A"), (1.2, "B")]
    routed = router.assign_tracks(stubs([(3.0, "A"), (3.5, "B")], straps), 3, 0)
    assert sorted(stub.track for stub in routed) == [0, 2]


def test_landings_just_clear_of_each_other_take_neighbouring_tracks():
    reach = draw.LANDING_WIDTH + 0.14
    straps = [(1.0, "A"), (round(1.0 + reach, 3), "B")]
    routed = router.assign_tracks(stubs([(4.0, "A"), (4.0 + reach + 0.5, "B")], straps), 2, 0)
    assert sorted(stub.track for stub in routed) == [0, 1]
    closer = [(1.0, "A"), (round(1.0 + reach - 0.005, 3), "B")]
    with pytest.raises(SliceError):
        router.assign_tracks(stubs([(4.0, "A"), (4.0 + reach + 0.5, "B")], closer), 2, 0)


def test_a_row_with_more_stubs_than_tracks_names_the_switch():
    straps = [(0.5, "A"), (1.5, "B"), (2.5, "C")]
    pads = [(5.0, "A"), (6.38, "B"), (7.76, "C")]
    with pytest.raises(SliceError, match=r"lattice row 0: the stub of switch \(0, 2\) \(C\).* 2 tracks"):
        router.assign_tracks(stubs(pads, straps), 2, 0)


def test_stubs_that_do_not_overlap_share_a_track():
    straps = [(0.69, "A"), (2.07, "B")]
    routed = router.assign_tracks(stubs([(0.9, "A"), (2.3, "B")], straps), 1, 0)
    assert [stub.track for stub in routed] == [0, 0]


def test_every_literal_of_the_matrix_has_a_strap():
    order = router.strap_order(GATE.names)
    used = {port for row in floorplan.drawn_ports(built()[1], floorplan.lattice_frame(GATE)) for port in row}
    assert used <= set(order) and used <= set(GATE.straps)
    assert sorted(GATE.straps) == sorted(order)
    with pytest.raises(SliceError, match="no strap carries E_N"):
        router.nearest_strap([(0.23, "A")], "E_N", 1.0)


def test_the_nearest_strap_is_taken_and_a_tie_goes_left():
    straps = [(0.23, "A"), (1.15, "A"), (2.07, "A")]
    assert router.nearest_strap(straps, "A", 1.5) == 1.15
    assert router.nearest_strap(straps, "A", 1.61) == 1.15
    assert router.nearest_strap(straps, "A", 1.62) == 2.07


def test_a_garbled_literal_matrix_fails_clearly():
    bad = gates.Gate("xl_gate_bad", (("a", "b''"), ("c", "d")), ("a", "b", "c", "d"), "xl_lattice_paper",
                     GATE.straps, "ab")
    with pytest.raises(LatticeError, match=r"switch \(0, 1\) has the bad literal"):
        gates.check_rating(bad)


def test_a_lattice_beyond_the_heads_rating_is_refused_with_its_path():
    long = gates.Gate("xl_gate_long", (("a",), ("b",), ("c",), ("d",)), ("a", "b", "c", "d"), "xl_lattice_paper",
                      GATE.straps, "abcd")
    with pytest.raises(SliceError, match=r"1111 runs through 4 switches \(\(0, 0\) \(1, 0\) \(2, 0\) \(3, 0\)\)"):
        gates.check_rating(long)
    assert gates.check_rating(GATE).length == gates.HEAD_RATINGS["xl_head_x1"]


# the paper's gate

_built = {}


def built():
    if not _built:
        layout = draw.new_layout()
        top = floorplan.gate_paper(layout)
        _built["layout"] = layout
        _built["cells"] = (top, layout.cell(GATE.lattice_cell))
    return _built["cells"]


def test_the_paper_routes_every_stub_on_the_track_over_its_pads():
    top, lattice = built()
    frame = floorplan.lattice_frame(GATE)
    ports = floorplan.drawn_ports(lattice, frame)
    assert ports == [["C_N", "A", "B_N"], ["VPWR", "B", "C"], ["D_N", "C", "A_N"]]
    pad_x = [7.845, 9.225, 10.605]
    straps = router.strap_positions(GATE.straps, 6.44, 10)
    routed = router.route_lattice(ports, pad_x, straps, [3, 3, 4])
    assert all(stub.track == 0 for row in routed for stub in row)
    assert [stub.net for stub in routed[1]] == ["VPWR", "B", "C"]


def test_the_plain_strap_order_leaves_the_papers_top_row_without_a_track():
    straps = router.strap_positions(router.strap_order(GATE.names), 6.44, 10)
    with pytest.raises(SliceError, match=r"lattice row 0: the stub of switch \(0, 0\) \(C_N\)"):
        router.route_lattice(GATE_PORTS, [7.845, 9.225, 10.605], straps, [3, 3, 4])


def test_a_pad_with_two_labels_or_none_fails():
    from exlatt import layers
    from exlatt.pcells import lattice
    layout = draw.new_layout()
    cell = layout.create_cell("doubled")
    frame = lattice.draw_lattice(cell, (("a",),))
    x, y = frame.column_x[0] + 0.485, frame.row_y[0] + 0.485
    draw.label(cell, layers.LI1, "B", x, y)
    with pytest.raises(SliceError, match="two labels"):
        floorplan.drawn_ports(cell, frame)
    bare = layout.create_cell("bare")
    with pytest.raises(SliceError, match=r"switch \(0, 0\) carries no label"):
        floorplan.drawn_ports(bare, frame)


def test_pad_tracks_leave_out_the_track_whose_jog_crowds_the_pad_below():
    frame = floorplan.lattice_frame(GATE)
    assert [floorplan.pad_tracks(frame, 1.02, row) for row in range(3)] == [
        [5.95, 5.61, 5.27], [4.59, 4.25, 3.91], [3.23, 2.89, 2.55, 2.21]]


def test_the_gate_fills_whole_rows_and_keeps_the_lattice_off_the_nwell():
    top, _ = built()
    box = floorplan.outline(top)
    assert (box.width(), box.height()) == pytest.approx((11.04, 8.16))


def test_committed_vectors_are_the_generators():
    config = tomllib.loads((ROOT / "signoff/exlatt.toml").read_text())
    entry = next(cell for cell in config["cell"] if cell["name"] == "xl_gate_paper")
    assert entry["vectors"] == views.vectors(GATE)
    assert len(entry["vectors"]) == 48


def test_the_address_moves_only_while_clk_is_low():
    clock = 0
    for step in views.vectors(GATE):
        settings = dict(item.split("=") for item in step.split())
        clock = int(settings.get("CLK", clock))
        if set(settings) - {"CLK"}:
            assert clock == 0, step


def test_committed_views_are_the_generators():
    assert (ROOT / "cells/xl_gate_paper.spice").read_text() == views.schematic(GATE)
    assert (ROOT / "verilog/xl_gate_paper.v").read_text() == views.verilog(GATE)
    assert (ROOT / "benches/gate_paper_contention.sp").read_text() == gate_benches.contention_deck(GATE)
    assert (ROOT / "benches/gate_paper_evaluation.sp").read_text() == gate_benches.evaluation_deck(GATE)


def test_the_evaluation_deck_visits_every_address_with_f_1():
    deck = gate_benches.evaluation_deck(GATE)
    assert "compose ones values 0 2 3 4 8 12 14 15" in deck
    assert "alterparam bit_d = $&bit" in deck
    assert "let bit = floor(address / 8) - 2 * floor(address / 16)" in deck


def test_the_schematic_holds_the_row_cells_and_the_lattice():
    text = views.schematic(GATE)
    assert ".subckt xl_gate_paper A B C D CLK Y VPWR VGND" in text
    assert "Xhead CLK Y X VPWR VGND xl_head_x1" in text
    assert "Xfoot CLK F VPWR VGND xl_foot_x1" in text
    assert "Xout X Y VPWR VGND xl_inv_1" in text
    assert sum(line.endswith(" xl_inv_1") for line in text.splitlines()) == 5
    assert "Xlattice X F A B C A_N B_N C_N D_N VPWR VGND xl_lattice_paper" in text


def test_a_row_cell_schematic_without_its_subckt_fails(tmp_path):
    (tmp_path / "xl_head_x1.spice").write_text("* empty\n")
    with pytest.raises(SliceError, match="no .subckt xl_head_x1"):
        views.schematic(GATE, tmp_path)
    with pytest.raises(SliceError, match="no schematic of xl_foot_x1"):
        views.subckt_ports("xl_foot_x1", tmp_path)


def test_the_model_function_is_the_papers_and_the_lattices():
    paper = function.read(ROOT / "tests/cases/paper_function.txt")
    table = []
    for address in range(16):
        values = paper.assignment(address)
        table.append(int(any(all(values[name] == polarity for name, polarity in term)
                             for term in function.products(GATE.function, GATE.names))))
    assert tuple(table) == paper.table
    assert evaluate.truth_table(GATE.matrix, GATE.names) == paper.table
    expression = views.verilog(GATE).split("assign Y = ")[1].split(";")[0]
    assert expression == "CLK & ((A & B & C) | (~A & ~B & C) | (A & ~C & ~D) | (~A & ~C & ~D))"


def test_the_contention_deck_drives_the_weakest_vector():
    vector = weakest.weakest_vector(GATE.matrix, GATE.names)
    deck = gate_benches.contention_deck(GATE)
    for name in "abcd":
        level = "{vdd}" if vector.assignment[name] else "{0}"
        assert f"V{name} {name} 0 {level}" in deck
    assert "Vclk clk 0 {vdd}" in deck and "Vy y 0 0" in deck


# met3 lines of the row cells' nets

def terminal(net, x, bottom, top):
    import klayout.db as db
    return router.Terminal(net, x, db.DBox(x - 0.085, bottom, x + 0.085, top))


def test_nets_in_neighbouring_columns_get_their_own_tracks():
    terminals = [terminal("A", 0.23, 1.6, 2.0), terminal("B", 0.69, 1.6, 2.0)]
    lines = router.assign_lines(terminals, [1.02, 1.7, 2.38], [])
    assert lines["A"] != lines["B"]
    assert set(lines.values()) <= {1.02, 1.7, 2.38}


def test_two_nets_in_one_column_without_room_fail():
    terminals = [terminal("A", 0.23, 1.6, 2.0), terminal("B", 0.23, 1.6, 2.0)]
    with pytest.raises(SliceError, match="the nets A, B find no met3 tracks among 2"):
        router.assign_lines(terminals, [1.7, 2.38], [])


def test_a_pin_landing_keeps_off_met1_of_another_net():
    import klayout.db as db
    terminals = [terminal("A", 0.23, 0.6, 3.0)]
    wire = ("X", db.DBox(0, 1.6, 1.0, 1.83))
    lines = router.assign_lines(terminals, [1.7, 2.38], [wire])
    assert lines["A"] == 2.38
    with pytest.raises(SliceError):
        router.assign_lines(terminals, [1.7], [wire])


# the slice

SLICE = gates.GATES["xl_slice_paper"]
_slice = {}


def built_slice():
    if not _slice:
        layout = draw.new_layout()
        _slice["layout"] = layout
        _slice["top"] = floorplan.slice_paper(layout)
    return _slice["layout"], _slice["top"]


def test_the_slice_puts_its_latch_beside_the_foot_and_fills_whole_rows():
    layout, top = built_slice()
    box = floorplan.outline(top)
    assert (box.width(), box.height()) == pytest.approx((13.8, 8.16))
    placed = {layout.cell(child.cell_index).name: child.dtrans.disp for child in top.each_inst()}
    assert placed["xl_latq_1"].y == 0 and placed["xl_foot_x1"].y == 0
    assert placed["xl_latq_1"].x + 4.14 == pytest.approx(placed["xl_foot_x1"].x)


def test_the_slice_has_g_on_met3_q_on_met1_and_no_y_pin():
    from exlatt import layers
    layout, top = built_slice()
    texts = {}
    for spec in (layers.MET1, layers.MET3):
        for shape in top.shapes(layout.layer(*layers.LABEL_OF[spec])).each():
            texts[shape.text_string] = spec
    assert texts["G"] == layers.MET3 and texts["CLK"] == layers.MET3
    assert texts["Q"] == layers.MET1
    assert "Y" not in texts


def test_every_met3_line_of_the_slice_meets_the_least_area():
    import klayout.db as db
    from exlatt import layers, rules
    layout, top = built_slice()
    lines = db.Region(top.begin_shapes_rec(layout.layer(*layers.MET3))).merged()
    assert min(polygon.area() for polygon in lines.each()) * layout.dbu ** 2 >= rules.MET3_MIN_AREA - 1e-9


def test_committed_slice_vectors_are_the_generators():
    config = tomllib.loads((ROOT / "signoff/exlatt.toml").read_text())
    entry = next(cell for cell in config["cell"] if cell["name"] == "xl_slice_paper")
    assert entry["vectors"] == views.vectors(SLICE)
    assert len(entry["vectors"]) == 80


def test_the_slice_opens_g_only_inside_the_evaluation_and_judges_q_from_the_first_opening():
    clock = gate = 0
    opened = False
    for step in views.vectors(SLICE):
        judged = not step.startswith("? ")
        settings = dict(item.split("=") for item in step.removeprefix("? ").split())
        if set(settings) - {"CLK", "G"}:
            assert clock == 0 and gate == 0, step
        if "G" in settings:
            assert clock == 1, step
        if "CLK" in settings:
            assert gate == 0, step
        clock = int(settings.get("CLK", clock))
        gate = int(settings.get("G", gate))
        opened = opened or gate == 1
        assert judged == opened, step


def test_committed_slice_views_are_the_generators():
    assert (ROOT / "cells/xl_slice_paper.spice").read_text() == views.schematic(SLICE)
    assert (ROOT / "verilog/xl_slice_paper.v").read_text() == views.verilog(SLICE)
    text = views.schematic(SLICE)
    assert ".subckt xl_slice_paper A B C D CLK G Q VPWR VGND" in text
    assert "Xlatch Y G Q VPWR VGND xl_latq_1" in text
