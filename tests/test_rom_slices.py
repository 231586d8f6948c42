import dataclasses
import json
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from exlatt import draw, layers, rules, template
from exlatt.lattice import evaluate, function, library
from exlatt.slice import SliceError, floorplan, gates, router, views
from exlatt.views import lef

ROOT = Path(__file__).resolve().parents[1]
NAMES = ("a", "b", "c", "d")
PREFIX = "xl_test"

# the period of xl_gate_paper, with which the four lattices below route at their common field
ORDER = ("D", "VGND", "C_N", "VPWR", "D_N", "A", "B", "C", "B_N", "A_N")

# a constant 0, exclusive or, the paper's lattice, and the 4 x 2 lattice of ab + a'b'c'd' that synthesis gives at
# max path 4 (every lattice of that function needs four switches in series, so it takes xl_head_x2)
LATTICES = [
    ((("0",),), "0", "xl_head_x1"),
    ((("b'", "a'"), ("a", "b")), "ab' + a'b", "xl_head_x1"),
    (library.PAPER, library.PAPER_FUNCTION, "xl_head_x1"),
    ((("a", "a'"), ("b", "c'"), ("a", "d'"), ("1", "b'")), "ab + a'b'c'd'", "xl_head_x2"),
]

# 4-input parity at 3 x 5 with weakest path 4 (synthesis at max path 4), and an order that routes it with the
# exclusive or at a field of 7.36 um
PARITY = ((("c", "a'", "c'", "a", "c"), ("b", "d'", "b'", "d", "b"), ("c'", "a", "c", "a'", "c'")),
          "a'b'c'd + a'b'cd' + a'bc'd' + a'bcd + ab'c'd' + ab'cd + abc'd + abcd'", "xl_head_x2")
PARITY_ORDER = ("D_N", "VPWR", "D", "VGND", "C_N", "A", "B", "A_N", "B_N", "C")

ROW_CELLS = ["xl_tap", "xl_fill", "xl_inv_1", "xl_head_x1", "xl_head_x2", "xl_foot_x1", "xl_latq_1"]


def rom_gates(lattices=LATTICES, order=ORDER):
    return [gates.rom_gate(PREFIX, index, matrix, NAMES, text, head, order)
            for index, (matrix, text, head) in enumerate(lattices)]


GATES = rom_gates()
PITCH, FIELD = floorplan.rom_outline([gate.matrix for gate in GATES])
_built = {}


def built(gate, pitch=PITCH, field=FIELD):
    key = (gate, pitch, field)
    if key not in _built:
        layout = draw.new_layout()
        _built[key] = (layout, floorplan.build_gate(layout, gate, pitch, field))
    return _built[key]


def labels(layout, top, spec):
    found = {}
    for shape in top.shapes(layout.layer(*layers.LABEL_OF[spec])).each():
        if shape.is_text():
            point = shape.dtext.trans.disp
            found.setdefault(shape.text_string, []).append((round(point.x, 3), round(point.y, 3)))
    return found


def shapes(layout, top, spec, right=None):
    boxes = [shape.dbbox() for shape in top.shapes(layout.layer(*spec)).each()]
    return sorted((box.left, box.bottom, box.right, box.top) for box in boxes if right is None or box.left < right)


# the lattices

def test_the_lattices_compute_their_functions_within_their_heads():
    for gate in GATES + rom_gates([PARITY], PARITY_ORDER):
        table = function.parse(f"inputs {' '.join(NAMES)}\nf = {gate.function}\n").table
        assert evaluate.truth_table(gate.matrix, NAMES) == table, gate.name
        vector = gates.check_rating(gate)
        if any(table):
            assert vector.length <= gates.HEAD_RATINGS[gate.head], gate.name
        else:
            assert vector is None
    assert gates.check_rating(GATES[3]).length == 4


def test_constant_bits_are_accepted_and_build():
    zero, one = rom_gates([((("0",),), "0", "xl_head_x1"), ((("1",),), "1", "xl_head_x1")])
    assert gates.check_rating(zero) is None
    assert gates.check_rating(one).length == 1
    for gate in (zero, one):
        layout, top = built(gate)
        assert floorplan.outline(top).height() == pytest.approx(PITCH)


def test_a_rom_gate_names_its_lattice_and_refuses_an_unknown_head():
    gate = GATES[2]
    assert (gate.name, gate.lattice_cell) == ("xl_test_b2", "xl_test_b2_lattice")
    assert gate.latch and gate.literal_pins and gate.straps == ORDER
    with pytest.raises(SliceError, match="no head called xl_head_x3"):
        gates.rom_gate(PREFIX, 9, library.PAPER, NAMES, library.PAPER_FUNCTION, "xl_head_x3", ORDER)
    with pytest.raises(SliceError, match="xl_test_b2: no head called xl_head_x3"):
        gates.check_rating(dataclasses.replace(gate, head="xl_head_x3"))
    with pytest.raises(evaluate.LatticeError, match=r"switch \(0, 1\) has the literal 'e'"):
        gates.rom_gate(PREFIX, 9, (("a", "e"),), NAMES, "a", "xl_head_x1", ORDER)


# pitch and field

def test_the_pitch_takes_the_tallest_lattice_in_whole_rows_in_either_order():
    assert floorplan.slice_pitch([6.12, 3.4]) == floorplan.slice_pitch([3.4, 6.12]) == 8.16
    assert floorplan.slice_pitch([8.84, 3.4]) == floorplan.slice_pitch([3.4, 8.84]) == 12.24


def test_the_pitch_is_never_below_two_rows_and_a_height_just_past_them_takes_three():
    assert floorplan.slice_pitch([3.4]) == 8.16
    assert floorplan.slice_pitch([8.16]) == 8.16
    assert floorplan.slice_pitch([8.165]) == 12.24


def test_the_field_takes_the_widest_lattice_in_whole_strap_pitches_in_either_order():
    assert floorplan.field_width([4.6, 3.22]) == floorplan.field_width([3.22, 4.6]) == 4.6
    assert floorplan.field_width([4.6]) == 4.6
    assert floorplan.field_width([4.605]) == 5.06


@pytest.mark.parametrize("measure", [floorplan.slice_pitch, floorplan.field_width])
def test_no_lattice_or_a_garbled_size_fails(measure):
    with pytest.raises(SliceError, match="no lattice"):
        measure([])
    for bad in ([0.0], [3.4, -1.0], [float("nan")]):
        with pytest.raises(SliceError, match="not positive"):
            measure(bad)


def test_the_four_lattices_share_one_outline():
    assert (PITCH, FIELD) == (8.16, 4.6)
    for gate in GATES:
        box = floorplan.outline(built(gate)[1])
        assert (box.width(), box.height()) == pytest.approx((11.04, 8.16)), gate.name
    pitch, field = floorplan.rom_outline([gate.matrix for gate in GATES] + [PARITY[0]])
    assert (pitch, field) == (8.16, 7.36)


def test_a_pitch_of_three_rows_or_a_field_narrower_than_the_lattice_is_refused():
    layout = draw.new_layout()
    with pytest.raises(SliceError, match="a slice pitch of 12.24 um"):
        floorplan.build_gate(layout, GATES[1], 12.24, FIELD)
    with pytest.raises(SliceError, match="4.6 um wide, more than the 3.22 um of the field"):
        floorplan.build_gate(layout, GATES[2], PITCH, 3.22)
    with pytest.raises(SliceError, match="not a whole number of strap pitches"):
        floorplan.build_gate(layout, GATES[1], PITCH, 4.5)


# floorplan

def test_slices_of_one_to_four_rows_build_where_one_plate_line_could_not():
    # a plate on one horizontal line met no pins for 1 x 1, 2 x 2 and 4 x 2 lattices (design review M1)
    for gate in GATES:
        frame = floorplan.lattice_frame(gate)
        assert frame.rows == len(gate.matrix)
        built(gate)


def test_every_slice_has_its_row_cells_at_the_same_place_whatever_its_lattice_and_head():
    placements = []
    for gate in GATES + [dataclasses.replace(GATES[1], name="xl_test_x2", head="xl_head_x2")]:
        layout, top = built(gate)
        placed = sorted((layout.cell(child.cell_index).name, round(child.dtrans.disp.x, 3),
                         round(child.dtrans.disp.y, 3), child.dtrans.is_mirror()) for child in top.each_inst())
        heads = [item for item in placed if item[0] == gate.head]
        assert len(heads) == 1
        placements.append(([item for item in placed if item[0] not in ("xl_fill", gate.head, gate.lattice_cell)],
                           heads[0][1:]))
    assert all(placement == placements[0] for placement in placements)
    names = [name for name, *_ in placements[0][0]]
    assert names.count("xl_tap") == 2 and {"xl_latq_1", "xl_foot_x1", "xl_inv_1"} <= set(names)


def test_the_row_cells_wiring_and_the_plate_lines_are_the_same_in_every_slice():
    right = floorplan.rom_rows_end()
    assert floorplan.rom_row_plan("xl_head_x1")[1] == floorplan.rom_row_plan("xl_head_x2")[1] == right
    drawn = []
    for gate in GATES:
        layout, top = built(gate)
        drawn.append([shapes(layout, top, spec, right) for spec in (layers.MET1, layers.MCON, layers.VIA)])
    assert all(item == drawn[0] for item in drawn)


def test_the_head_stands_one_fill_right_of_where_its_clock_line_would_crowd_the_latchs_contacts():
    plan, right = floorplan.rom_row_plan("xl_head_x2")
    roles = {role: x for name, role, x, row in plan if role in ("head", "latch", "out", "foot")}
    reach = draw.STRAP_WIDTH + rules.MET2_SPACE
    layout = draw.new_layout()
    clock = floorplan.contact_x(floorplan.pin_boxes(floorplan.subcell(layout, "xl_head_x2"))["CLK"][0])
    latch = floorplan.pin_boxes(floorplan.subcell(layout, "xl_latq_1"))
    below = [roles["latch"] + floorplan.contact_x(latch[pin][0]) for pin in ("G", "D")]
    assert min(abs(roles["head"] + clock - x) for x in below) >= reach - 1e-9
    assert min(abs(roles["head"] - template.SITE_WIDTH + clock - x) for x in below) < reach
    assert (roles["out"] + 1.38, roles["foot"] + 1.38) == pytest.approx((right, right))
    with pytest.raises(SliceError, match="no head called xl_head_x3"):
        floorplan.rom_row_plan("xl_head_x3")


def placed_pins(pins):
    return {role: floorplan.Placed("cell", role, 0.0, 0, 1.0, {pin: [db.DBox(*box)]}) for role, pin, box in pins}


def test_a_plate_line_takes_the_track_nearest_the_middle_of_its_pins_common_heights():
    # X pins take mcons from 5.085 to 6.435 (middle 5.76, nearer 5.61 than 5.95)
    by_role = placed_pins([("head", "X", (0, 5.0, 0.17, 6.6)), ("out", "A", (1, 4.9, 1.17, 6.52)),
                           ("foot", "F", (2, 0.425, 2.17, 2.04))])
    assert floorplan.plate_lines(by_role) == {"X": 5.61, "F": 1.19}
    # a middle of 5.78 ties between the two tracks and takes the lower, 5.785 takes the upper
    by_role["out"].pins["A"] = [db.DBox(1, 4.9, 1.17, 6.56)]
    assert floorplan.plate_lines(by_role)["X"] == 5.61
    by_role["out"].pins["A"] = [db.DBox(1, 4.9, 1.17, 6.57)]
    assert floorplan.plate_lines(by_role)["X"] == 5.95
    by_role["out"].pins["A"] = [db.DBox(1, 6.7, 1.17, 7.0)]
    with pytest.raises(SliceError, match="the pins of X share no met1 track"):
        floorplan.plate_lines(by_role)


def test_a_rail_via_beside_the_tap_box_bridges_to_it_only_where_they_would_crowd():
    layout = draw.new_layout()
    tap_box = db.DBox(2.0, -0.13, 4.0, 0.8)
    clear = round(4.0 + rules.MET1_SPACE + draw.LANDING_WIDTH / 2, 3)
    for x, bridged in ((clear, False), (clear - 0.005, True)):
        cell = layout.create_cell(f"rail_{x}")
        floorplan.rail_via(cell, x, 0.0, tap_box)
        met1 = [shape.dbbox() for shape in cell.shapes(layout.layer(*layers.MET1)).each()]
        assert any(box.left == pytest.approx(2.0) for box in met1) == bridged
        via = [shape.dbbox() for shape in cell.shapes(layout.layer(*layers.VIA)).each()]
        assert len(via) == 1 and via[0].center().y == pytest.approx(template.RAIL_WIDTH / 2)


def test_flips_alternate_so_that_neighbours_share_a_rail():
    transforms = floorplan.stack(4, PITCH)
    assert [trans.is_mirror() for trans in transforms] == [False, True, False, True]
    for index, trans in enumerate(transforms):
        edges = sorted(round((trans * db.DPoint(0, y)).y, 3) for y in (0.0, PITCH))
        assert edges == [round(index * PITCH, 3), round((index + 1) * PITCH, 3)]
    assert (transforms[1] * db.DPoint(0, 0)).y == pytest.approx(2 * PITCH)


def test_the_stack_cell_holds_two_slices_one_mirrored():
    layout = draw.new_layout()
    top = floorplan.stack_cell(layout, "xl_test_stack", GATES[1:3], PITCH, FIELD)
    box = floorplan.outline(top)
    assert (box.width(), box.height()) == pytest.approx((11.04, 2 * PITCH))
    children = sorted((layout.cell(child.cell_index).name, child.dtrans.is_mirror()) for child in top.each_inst())
    assert children == [("xl_test_b1", False), ("xl_test_b2", True)]


def test_straps_and_the_clock_and_g_lines_are_pins_at_both_edges_on_one_x():
    width = draw.STRAP_WIDTH
    columns = []
    for gate in GATES:
        layout, top = built(gate)
        pins = labels(layout, top, layers.MET2)
        x0 = floorplan.outline(top).width() - FIELD
        straps = router.strap_positions(ORDER, x0, round(FIELD / router.STRAP_PITCH))
        assert len(straps) == 10
        for x, net in straps:
            assert (x, round(width / 2, 3)) in pins[net] and (x, round(PITCH - width / 2, 3)) in pins[net], (gate.name, net)
        for net in ("CLK", "G"):
            (bottom, top_edge) = sorted(pins[net], key=lambda point: point[1])
            assert len(pins[net]) == 2 and bottom[0] == top_edge[0]
            assert (bottom[1], top_edge[1]) == (round(width / 2, 3), round(PITCH - width / 2, 3))
        assert sorted(pins) == sorted(set(ORDER) | {"CLK", "G"})
        columns.append(sorted((x, net) for net, points in pins.items() for x, _ in points))
        assert labels(layout, top, layers.MET1)["Q"] and not labels(layout, top, layers.MET3)
    assert all(column == columns[0] for column in columns)


def test_a_clock_line_is_a_met2_piece_across_the_whole_slice():
    layout, top = built(GATES[2])
    x = labels(layout, top, layers.MET2)["CLK"][0][0]
    met2 = db.Region(top.begin_shapes_rec(layout.layer(*layers.MET2))).merged()
    probe = db.Region(db.Box(round(x * 1000) - 1, 0, round(x * 1000) + 1, round(PITCH * 1000)))
    pieces = [polygon.bbox() for polygon in met2.interacting(probe).each()]
    assert len(pieces) == 1 and pieces[0].bottom == 0 and pieces[0].top == round(PITCH * 1000)


def test_the_lef_lists_each_strap_once(tmp_path):
    gate = GATES[1]
    layout, top = built(gate)
    gds = tmp_path / f"{gate.name}.gds"
    draw.write(top, gds)
    text = lef.write_lef(gds, gate.name, tmp_path / f"{gate.name}.lef", views.pin_directions(gate), row=False).read_text()
    pin = text.split("PIN A\n")[1].split("END A\n")[0]
    assert pin.count(" RECT ") == 1 and "LAYER met2" in pin


# routing without drawing

def drawn_stubs(gate, pitch=PITCH, field=FIELD):
    """The stubs of the drawn slice: each stub's via1 on its strap, found in the layout."""
    layout, top = built(gate, pitch, field)
    frame = floorplan.lattice_frame(gate)
    geometry = floorplan.rom_field(frame, pitch, field)
    vias = {(round(box[0] + 0.075, 3), round(box[1] + 0.075, 3)) for box in shapes(layout, top, layers.VIA)}
    straps, tracks, routed = floorplan.route_field(floorplan.drawn_ports(layout.cell(gate.lattice_cell), frame),
                                                   geometry, gate.straps)
    for row, stubs in enumerate(routed):
        for stub in stubs:
            assert (stub.strap, tracks[row][stub.track]) in vias, (gate.name, row, stub)
    return routed


def summary(routed):
    return [[(stub.net, stub.strap, stub.track, [pad[:2] for pad in stub.pads]) for stub in row] for row in routed]


def test_lattice_routes_gives_the_drawn_slices_stubs():
    for gate in GATES:
        assert summary(floorplan.lattice_routes(gate.matrix, ORDER, FIELD, PITCH)) == summary(drawn_stubs(gate))
    parity = rom_gates([PARITY, LATTICES[1]], PARITY_ORDER)
    pitch, field = floorplan.rom_outline([gate.matrix for gate in parity])
    for gate in parity:
        assert (summary(floorplan.lattice_routes(gate.matrix, PARITY_ORDER, field, pitch))
                == summary(drawn_stubs(gate, pitch, field)))


def test_lattice_routes_defaults_to_the_lattices_own_field():
    assert summary(floorplan.lattice_routes(library.PAPER, ORDER)) == summary(
        floorplan.lattice_routes(library.PAPER, ORDER, 4.6, 8.16))


@pytest.mark.parametrize("order, message", [
    (tuple(router.strap_order(NAMES)), r"lattice row 0: the stub of switch \(0, 0\) \(C_N\) finds no track"),
    (("D", "VGND", "C_N", "VPWR", "A", "B", "C", "B_N", "A_N"), r"lattice row 2: switch \(2, 0\): no strap carries D_N"),
])
def test_a_lattice_that_does_not_route_fails_alike_with_and_without_drawing(order, message):
    gate = rom_gates([LATTICES[2]], order)[0]
    with pytest.raises(SliceError, match=message):
        floorplan.lattice_routes(gate.matrix, order, FIELD, PITCH)
    with pytest.raises(SliceError, match=message):
        floorplan.build_gate(draw.new_layout(), gate, PITCH, FIELD)


# views

def test_the_schematic_holds_the_lattice_before_the_slice():
    gate = GATES[3]
    text = views.schematic(gate)
    lines = text.splitlines()
    assert lines[0] == "* xl_test_b3: written by python3 -m exlatt.slice"
    assert lines.index(".subckt xl_test_b3_lattice X F A B A_N B_N C_N D_N VPWR VGND") < lines.index(
        ".subckt xl_test_b3 A A_N B B_N C C_N D D_N CLK G Q VPWR VGND")
    assert "Xhead CLK Y X VPWR VGND xl_head_x2" in lines
    assert "Xlattice X F A B A_N B_N C_N D_N VPWR VGND xl_test_b3_lattice" in lines
    assert sum(line.endswith(" xl_inv_1") for line in lines) == 1
    assert sum(line.startswith("XM") for line in lines) == 4 * 8
    zero = views.schematic(GATES[0])
    assert "Xlattice X F VGND xl_test_b0_lattice" in zero.splitlines()


def test_the_model_reads_the_true_literals_and_a_constant_starts_q_at_the_other_level():
    model = views.verilog(GATES[1])
    ports = [line.split()[1].rstrip(",") for line in model.splitlines() if line.strip().startswith(("input", "output"))]
    assert ports == ["A", "A_N", "B", "B_N", "C", "C_N", "D", "D_N", "CLK", "G", "Q"]
    assert "wire Y = CLK & ((A & ~B) | (~A & B));" in model and "reg IQ;" in model
    zero = views.verilog(GATES[0])
    assert "wire Y = CLK & ((1'b0));" in zero and "reg IQ = 1'b1;" in zero
    assert views.start(GATES[0]) == {"xlatch_m": "0"} and views.start(GATES[1]) == {}
    one = rom_gates([((("1",),), "1", "xl_head_x1")])[0]
    assert "reg IQ = 1'b0;" in views.verilog(one) and views.start(one) == {"xlatch_m": "vdd"}
    assert views.start(gates.GATES["xl_slice_paper"]) == {}


EXPECTED_VECTORS = [
    "? A=0 A_N=1 B=0 B_N=1 C=0 C_N=1 D=0 D_N=1", "? CLK=1", "G=1", "G=0", "CLK=0",
    "A=0 A_N=1 B=0 B_N=1 C=0 C_N=1 D=1 D_N=0", "CLK=1", "G=1", "G=0", "CLK=0",
    "A=0 A_N=1 B=0 B_N=1 C=1 C_N=0 D=0 D_N=1", "CLK=1", "G=1", "G=0", "CLK=0",
    "A=0 A_N=1 B=0 B_N=1 C=1 C_N=0 D=1 D_N=0", "CLK=1", "G=1", "G=0", "CLK=0",
    "A=0 A_N=1 B=1 B_N=0 C=0 C_N=1 D=0 D_N=1", "CLK=1", "G=1", "G=0", "CLK=0",
    "A=0 A_N=1 B=1 B_N=0 C=0 C_N=1 D=1 D_N=0", "CLK=1", "G=1", "G=0", "CLK=0",
    "A=0 A_N=1 B=1 B_N=0 C=1 C_N=0 D=0 D_N=1", "CLK=1", "G=1", "G=0", "CLK=0",
    "A=0 A_N=1 B=1 B_N=0 C=1 C_N=0 D=1 D_N=0", "CLK=1", "G=1", "G=0", "CLK=0",
    "A=1 A_N=0 B=0 B_N=1 C=0 C_N=1 D=0 D_N=1", "CLK=1", "G=1", "G=0", "CLK=0",
    "A=1 A_N=0 B=0 B_N=1 C=0 C_N=1 D=1 D_N=0", "CLK=1", "G=1", "G=0", "CLK=0",
    "A=1 A_N=0 B=0 B_N=1 C=1 C_N=0 D=0 D_N=1", "CLK=1", "G=1", "G=0", "CLK=0",
    "A=1 A_N=0 B=0 B_N=1 C=1 C_N=0 D=1 D_N=0", "CLK=1", "G=1", "G=0", "CLK=0",
    "A=1 A_N=0 B=1 B_N=0 C=0 C_N=1 D=0 D_N=1", "CLK=1", "G=1", "G=0", "CLK=0",
    "A=1 A_N=0 B=1 B_N=0 C=0 C_N=1 D=1 D_N=0", "CLK=1", "G=1", "G=0", "CLK=0",
    "A=1 A_N=0 B=1 B_N=0 C=1 C_N=0 D=0 D_N=1", "CLK=1", "G=1", "G=0", "CLK=0",
    "A=1 A_N=0 B=1 B_N=0 C=1 C_N=0 D=1 D_N=0", "CLK=1", "G=1", "G=0", "CLK=0",
]


def test_the_vectors_drive_every_literal_with_its_complement():
    assert views.vectors(GATES[1]) == EXPECTED_VECTORS
    assert views.vectors(GATES[0]) == [step.removeprefix("? ") for step in EXPECTED_VECTORS]
    clock = gate = 0
    for step in views.vectors(GATES[2]):
        settings = dict(item.split("=") for item in step.removeprefix("? ").split())
        if set(settings) - {"CLK", "G"}:
            assert clock == 0 and gate == 0, step
            assert all(int(settings[name]) + int(settings[name + "_N"]) == 1 for name in "ABCD"), step
        clock = int(settings.get("CLK", clock))
        gate = int(settings.get("G", gate))


def test_the_views_cli_writes_the_gates_given(tmp_path, capsys):
    known = {gate.name: gate for gate in GATES}
    views.main(["xl_test_b2", "--out", str(tmp_path)], known)
    assert (tmp_path / "cells/xl_test_b2.spice").read_text() == views.schematic(GATES[2])
    assert (tmp_path / "verilog/xl_test_b2.v").read_text() == views.verilog(GATES[2])
    with pytest.raises(SystemExit):
        views.main(["xl_test_b9", "--out", str(tmp_path)], known)
    assert "no gate called xl_test_b9" in capsys.readouterr().err


# signoff's drc and lvs of the four slices, about 15 s on two cores

def write_project(root):
    (root / "signoff").mkdir(parents=True)
    shutil.copy(ROOT / "signoff/exlatt.limits.toml", root / "signoff")
    for folder in ("cells", "lef", "verilog"):
        (root / folder).mkdir()
    subprocess.run([sys.executable, "-m", "exlatt.build", *ROW_CELLS, "--out", str(root / "build")], cwd=ROOT,
                   check=True, capture_output=True)
    for name in ROW_CELLS:
        shutil.copy(ROOT / "cells" / f"{name}.spice", root / "cells")
        shutil.copy(root / "build/lef" / f"{name}.lef", root / "lef")
    shutil.copy(root / "build/lef/xl12_site.lef", root / "lef")
    entries = []
    for gate in GATES:
        layout, top = built(gate)
        gds = root / "build/gds" / f"{gate.name}.gds"
        draw.write(top, gds)
        lef.write_lef(gds, gate.name, root / "lef" / f"{gate.name}.lef", views.pin_directions(gate), row=False)
        (root / "cells" / f"{gate.name}.spice").write_text(views.schematic(gate))
        (root / "verilog" / f"{gate.name}.v").write_text(views.verilog(gate))
        joined = ", ".join(f'"{port}"' for port in views.literal_ports(gate))
        entries.append(f'[[cell]]\nname = "{gate.name}"\nrow = false\nlef = ["lef/{{cell}}.lef"]\njoined = [{joined}]\n')
    cells = ", ".join(f'"{name}"' for name in ROW_CELLS + [gate.name for gate in GATES])
    (root / "signoff/rom_slices.toml").write_text(
        f'include = "signoff/exlatt.limits.toml"\n\n[library]\ncells = [{cells}]\nlayout = "build/gds/{{cell}}.gds"\n'
        f'schematic = "cells/{{cell}}.spice"\nlef = ["lef/{{cell}}.lef", "lef/xl12_site.lef"]\n'
        f'verilog = "verilog/{{cell}}.v"\ntap = "xl_tap"\n\n' + "\n".join(entries))


@pytest.fixture(scope="module")
def signoff_report(tmp_path_factory):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not installed, so the slices' drc and lvs cannot run")
    root = tmp_path_factory.mktemp("rom_slices") / "main"
    write_project(root)
    result = subprocess.run(["signoff", "run", "signoff/rom_slices.toml", "--only", "drc,lvs", "-j", "2"], cwd=root,
                            capture_output=True, text=True, timeout=600)
    report = root / "build/signoff/rom_slices/report.json"
    assert report.is_file(), result.stdout + result.stderr
    return json.loads(report.read_text())


@pytest.mark.parametrize("check", ["drc", "lvs"])
def test_the_four_slices_pass_drc_and_lvs(signoff_report, check):
    items = {item["name"]: item for item in signoff_report["checks"][check]["items"]}
    for gate in GATES:
        judged = [item for name, item in items.items() if name.split("/")[0] == gate.name]
        assert judged and all(item["status"] == "pass" for item in judged), judged


def test_lvs_matched_every_device_of_the_papers_slice(signoff_report):
    items = {item["name"]: item for item in signoff_report["checks"]["lvs"]["items"]}
    # 36 lattice devices, 2 in the head, 2 in the foot, 2 in the output inverter and 14 in the latch
    assert items["xl_test_b2"]["text"] == "56 devices and 13 ports match"
