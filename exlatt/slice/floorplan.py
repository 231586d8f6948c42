"""Floorplan of a footed dynamic gate or slice: the row cells on two 12-track rows, the lattice beyond them with
its plates wired to the head, output inverter and foot, the straps over the lattice and the met3 lines. A ROM's
bit slices share one pitch and lattice field, so that they stack in a column and join by abutment."""

import dataclasses
import functools
import math

import klayout.db as db

from exlatt import cells, draw, layers, rules, template
from exlatt.lattice import matrix as literal_matrix
from exlatt.pcells import lattice as lattice_pcell, switch4
from exlatt.slice import SliceError, rom
from exlatt.slice.gates import GATES, HEAD_RATINGS, check_rating
from exlatt.slice.router import (STRAP_PITCH, Terminal, assign_lines, contact_point, route_lattice, spaced,
                                 strap_order, strap_positions)

HALF = draw.HALF
ROWS = 2    # rows of row cells in every gate and slice

# drawing helpers

def subcell(layout, name):
    if layout.has_cell(name):
        return layout.cell(name)
    return cells.CELLS[name].generator()(layout)


def outline(cell):
    return cell.dbbox_per_layer(cell.layout().layer(*layers.BOUNDARY))


def pin_boxes(cell):
    """li1 pin shapes of a row cell by pin name: those under the pin's label."""
    layout = cell.layout()
    shapes = [shape.dbbox() for shape in cell.shapes(layout.layer(*layers.LI1_PIN)).each()]
    pins = {}
    for shape in cell.shapes(layout.layer(*layers.LI1_LABEL)).each():
        if shape.is_text():
            point = shape.dtext.trans.disp.to_p()
            pins[shape.text_string] = [box for box in shapes if box.contains(point)]
    return pins


def drawn_ports(cell, frame):
    """The literal port that labels each gate pad of a drawn lattice, row by row."""
    layout = cell.layout()
    contact = switch4.pad_contact(switch4.DEFAULT_WIDTH)
    labels = {}
    for shape in cell.shapes(layout.layer(*layers.LI1_LABEL)).each():
        if shape.is_text():
            point = shape.dtext.trans.disp
            where = (round(point.x, 3), round(point.y, 3))
            if where in labels:
                raise SliceError(f"{cell.name}: two labels at ({where[0]:g}, {where[1]:g})")
            labels[where] = shape.text_string
    ports = []
    for row, y in enumerate(frame.row_y):
        ports.append([])
        for column, x in enumerate(frame.column_x):
            where = (round(x + contact.center().x, 3), round(y + contact.center().y, 3))
            if where not in labels:
                raise SliceError(f"{cell.name}: the gate pad of switch ({row}, {column}) carries no label")
            ports[-1].append(labels[where])
    return ports


def port(cell, spec, name, x1, y1, x2, y2):
    draw.box(cell, layers.PIN_OF[spec], x1, y1, x2, y2)
    draw.label(cell, spec, name, round((x1 + x2) / 2, 3), round((y1 + y2) / 2, 3))


# row cells

@dataclasses.dataclass
class Placed:
    name: str
    role: str
    x: float
    row: int
    width: float
    pins: dict = dataclasses.field(default_factory=dict)   # pin -> boxes in gate coordinates


def transform(x, row):
    if row % 2:
        return db.DTrans(db.DTrans.M0, db.DVector(x, (row + 1) * template.HEIGHT))
    return db.DTrans(db.DVector(x, row * template.HEIGHT))


def place_rows(layout, top, variables, latch=False):
    """Row 0: tap, literal inverters, then the latch of a slice and the foot. Row 1: tap, literal inverters,
    head, output inverter. Both rows end at the same x, where the lattice's plates stop; the shorter row is
    filled on its left. The latch stays clear of the plate wires, whose met1 would cross its own."""
    width = {name: outline(subcell(layout, name)).width() for name in
             ("xl_tap", "xl_fill", "xl_inv_1", "xl_head_x1", "xl_foot_x1", "xl_latq_1")}
    ends = ([("xl_latq_1", "latch")] * latch + [("xl_foot_x1", "foot")],
            [("xl_head_x1", "head"), ("xl_inv_1", "out")])
    end_width = [sum(width[name] for name, _ in end) for end in ends]
    best = None
    for low in range(len(variables), -1, -1):
        spans = [width["xl_tap"] + low * width["xl_inv_1"] + end_width[0],
                 width["xl_tap"] + (len(variables) - low) * width["xl_inv_1"] + end_width[1]]
        if best is None or max(spans) < best[0] - 1e-9:
            best = (max(spans), low)
    right, low = best
    right = round(right, 3)
    if right - width["xl_tap"] > template.TAP_REACH:
        raise SliceError(f"the row cells need {right:g} um, beyond the tap reach of {template.TAP_REACH:g} um")

    groups = (variables[:low], variables[low:])
    placed = []
    for row, (group, end) in enumerate(zip(groups, ends)):
        sequence = [("xl_tap", "tap")] + [("xl_inv_1", f"literal {name}") for name in group]
        filled = sum(width[name] for name, _ in sequence) + sum(width[name] for name, _ in end)
        sequence += [("xl_fill", "fill")] * round((right - filled) / width["xl_fill"])
        x = 0.0
        for name, role in sequence + end:
            placed.append(place(layout, top, name, role, x, row))
            x = round(x + width[name], 3)
    return placed, right


def place(layout, top, name, role, x, row):
    cell = subcell(layout, name)
    trans = transform(x, row)
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    pins = {pin: [box.transformed(trans) for box in boxes] for pin, boxes in pin_boxes(cell).items()}
    return Placed(name, role, round(x, 3), row, outline(cell).width(), pins)


def contact_x(box):
    return contact_point(box, box.center().y, "pin")[0]


@functools.cache
def rom_row_plan(head):
    """(name, role, x, row) of every row cell of a ROM slice, and the x where both rows end. Row 0: tap, latch,
    foot. Row 1: tap, head, output inverter. The head's clock contact carries the CLK line across the slice on
    met2, so the head stands as far right of the tap as that line needs to clear the met2 of the latch's G and D
    contacts below it, at one x for either head. The rows end at one x for either head, filled where short."""
    layout = draw.new_layout()
    width = {name: outline(subcell(layout, name)).width() for name in
             ("xl_tap", "xl_fill", "xl_inv_1", "xl_foot_x1", "xl_latq_1", *HEAD_RATINGS)}
    if head not in HEAD_RATINGS:
        raise SliceError(f"no head called {head}, only {', '.join(HEAD_RATINGS)}")
    tap, fill = width["xl_tap"], width["xl_fill"]
    latch = pin_boxes(subcell(layout, "xl_latq_1"))
    below = [tap + contact_x(latch[pin][0]) for pin in ("G", "D")]
    reach = draw.STRAP_WIDTH + rules.MET2_SPACE
    clocks = {round(contact_x(pin_boxes(subcell(layout, name))["CLK"][0]), 3) for name in HEAD_RATINGS}
    if len(clocks) != 1:
        raise SliceError(f"the heads {', '.join(HEAD_RATINGS)} have their clock contacts at different x")
    clock = clocks.pop()
    start = tap
    while any(abs(start + clock - x) < reach - 1e-9 for x in below):
        start = round(start + fill, 3)
    right = round(max(tap + width["xl_latq_1"] + width["xl_foot_x1"],
                      max(start + width[name] for name in HEAD_RATINGS) + width["xl_inv_1"]), 3)
    if right - tap > template.TAP_REACH:
        raise SliceError(f"the row cells need {right:g} um, beyond the tap reach of {template.TAP_REACH:g} um")

    plan = [("xl_tap", "tap", 0.0, 0), ("xl_latq_1", "latch", tap, 0)]
    plan += [("xl_fill", "fill", round(tap + width["xl_latq_1"] + index * fill, 3), 0)
             for index in range(round((right - tap - width["xl_latq_1"] - width["xl_foot_x1"]) / fill))]
    plan += [("xl_foot_x1", "foot", round(right - width["xl_foot_x1"], 3), 0), ("xl_tap", "tap", 0.0, 1)]
    plan += [("xl_fill", "fill", round(tap + index * fill, 3), 1) for index in range(round((start - tap) / fill))]
    plan.append((head, "head", start, 1))
    out = round(right - width["xl_inv_1"], 3)
    plan += [("xl_fill", "fill", round(start + width[head] + index * fill, 3), 1)
             for index in range(round((out - start - width[head]) / fill))]
    plan.append(("xl_inv_1", "out", out, 1))
    return tuple(plan), right


def place_rom_rows(layout, top, head):
    plan, right = rom_row_plan(head)
    return [place(layout, top, name, role, x, row) for name, role, x, row in plan], right


def rom_rows_end():
    """x where a ROM slice's row cells end, the same for either head."""
    return rom_row_plan(next(iter(HEAD_RATINGS)))[1]


# the lattice

def matrix_frame(matrix):
    return lattice_pcell.frame(len(matrix), len(matrix[0]), switch4.DEFAULT_WIDTH, switch4.DEFAULT_LENGTH,
                               switch4.DEFAULT_PITCH_X, switch4.DEFAULT_PITCH_Y)


def lattice_frame(gate):
    return matrix_frame(gate.matrix)


def pad_tracks(frame, y0, row):
    """met1 tracks that a gate pad of this lattice row reaches: the one across the pad, then those below that
    an li1 jog reaches clear of the li1 beneath it."""
    contact = switch4.pad_contact(switch4.DEFAULT_WIDTH)
    centre = y0 + frame.row_y[row]
    pad_low = centre + contact.bottom - rules.LICON_LI_PAD_ENCLOSURE_END
    pad_high = centre + contact.top + rules.LICON_LI_PAD_ENCLOSURE_END
    if row + 1 < frame.rows:
        beneath = y0 + frame.row_y[row + 1] + contact.top + rules.LICON_LI_PAD_ENCLOSURE_END
    else:
        beneath = y0 + (frame.bottom_plate[0] + frame.bottom_plate[1]) / 2 + HALF
    tracks = []
    index = int((pad_high - HALF - template.H_TRACK_OFFSET) // template.TRACK)
    while True:
        track = template.h_track(index)
        if track - HALF < beneath + rules.LI_SPACE - 1e-9:
            break
        if track + HALF <= pad_high + 1e-9:
            tracks.append(track)
        index -= 1
    if not tracks or tracks[0] - HALF < pad_low - 1e-9:
        raise SliceError(f"lattice row {row}: no met1 track crosses the gate pads")
    return tracks


# pitch and lattice field

def slice_pitch(heights):
    """Height of a ROM's slices: the tallest lattice, plates and ptap strips included, in whole 12-track rows, and
    never fewer than the rows of row cells."""
    heights = list(heights)
    if not heights:
        raise SliceError("no lattice to take the slice pitch from")
    if any(not height > 0 for height in heights):
        raise SliceError(f"lattice heights {', '.join(f'{height:g}' for height in heights)}: a height is not positive")
    rows = max(ROWS, math.ceil(round(max(heights) / template.HEIGHT, 6)))
    return round(rows * template.HEIGHT, 3)


def field_width(widths):
    """Width of a ROM's lattice field: the widest lattice in whole strap pitches."""
    widths = list(widths)
    if not widths:
        raise SliceError("no lattice to take the field width from")
    if any(not width > 0 for width in widths):
        raise SliceError(f"lattice widths {', '.join(f'{width:g}' for width in widths)}: a width is not positive")
    return round(math.ceil(round(max(widths) / STRAP_PITCH, 6)) * STRAP_PITCH, 3)


def rom_outline(matrices, nets=len(strap_order("abcd"))):
    """(pitch, field width) that every slice of a ROM takes, from the literal matrices of all its bits. The field
    holds at least one period of the nets strapped across the array, so that every literal crosses every slice even
    where all the lattices are narrower."""
    frames = [matrix_frame(matrix) for matrix in matrices]
    widths = [frame.width for frame in frames]
    return slice_pitch(frame.height for frame in frames), field_width(widths + [nets * STRAP_PITCH] * bool(widths))


@dataclasses.dataclass(frozen=True)
class Field:
    frame: lattice_pcell.Frame
    x0: float           # left edge of the lattice and of the straps
    y0: float
    height: float
    width: float        # of the whole gate or slice
    straps: int


def place_field(frame, right, height, width):
    """The lattice beyond the row cells' nwell and implants, on the track grid, centred in height, with a field
    of straps width wide."""
    if frame.height > height + 1e-9:
        raise SliceError(f"the lattice is {frame.height:g} um tall, more than the {height:g} um of the slice")
    if frame.width > width + 1e-9:
        raise SliceError(f"the lattice is {frame.width:g} um wide, more than the {width:g} um of the field")
    clearance = max(rules.IMPLANT_SPACE, template.NWELL_OVERHANG + rules.NDIFF_NWELL_SPACE - lattice_pcell.EDGE_MARGIN)
    x0 = round(right + template.SITE_WIDTH * -(-round(clearance / template.SITE_WIDTH, 6) // 1), 3)
    y0 = round(int(round((height - frame.height) / 2 / template.TRACK, 6)) * template.TRACK, 3)
    return Field(frame, x0, y0, height, round(x0 + width, 3), round(width / STRAP_PITCH))


def rom_field(frame, pitch, field):
    if abs(pitch - ROWS * template.HEIGHT) > 1e-9:
        raise SliceError(f"a slice pitch of {pitch:g} um: the row cells fill {ROWS} rows of {template.HEIGHT:g} um, "
                         f"and a lattice taller than that has more rows than any head's rating allows")
    if not template.on_pitch(field, 0, STRAP_PITCH):
        raise SliceError(f"a lattice field of {field:g} um is not a whole number of strap pitches ({STRAP_PITCH:g} um)")
    return place_field(frame, rom_rows_end(), pitch, field)


def route_field(ports, field, order):
    """Straps across the field and the stubs of every lattice row, with the met1 tracks of each row."""
    straps = strap_positions(order, field.x0, field.straps)
    contact = switch4.pad_contact(switch4.DEFAULT_WIDTH)
    pad_x = [round(field.x0 + x + contact.center().x, 3) for x in field.frame.column_x]
    tracks = [pad_tracks(field.frame, field.y0, row) for row in range(field.frame.rows)]
    return straps, tracks, route_lattice(ports, pad_x, straps, [len(row) for row in tracks])


def lattice_routes(matrix, straps, field=None, pitch=None):
    """The stubs of a ROM slice's lattice row by row, as build_gate draws them with the strap period straps across
    a field of the given width (the lattice's own by default), without drawing. Raises SliceError naming the
    lattice row and switch where the slice does not route."""
    frame = matrix_frame(matrix)
    ports = [[literal_matrix.port_name(literal) for literal in row] for row in matrix]
    geometry = rom_field(frame, slice_pitch([frame.height]) if pitch is None else pitch,
                         field_width([frame.width]) if field is None else field)
    return route_field(ports, geometry, straps)[2]


# the gate

def lattice_subcell(layout, gate):
    """The library's lattice cell, or for a ROM slice its lattice drawn from the matrix under its own name."""
    if layout.has_cell(gate.lattice_cell) or gate.lattice_cell in cells.CELLS:
        return subcell(layout, gate.lattice_cell)
    cell = layout.create_cell(gate.lattice_cell)
    lattice_pcell.draw_lattice(cell, gate.matrix)
    return cell


def plate_lines(by_role):
    """The y at which a ROM slice's X and F lines meet the row cells' pins: the track nearest the middle of the
    heights where every pin of the line takes an mcon."""
    lines = {}
    for net, pins in PLATE_PINS:
        boxes = [by_role[role].pins[pin][0] for role, pin in pins]
        low = max(box.bottom + HALF for box in boxes)
        high = min(box.top - HALF for box in boxes)
        tracks = [template.h_track(index) for index in range(round(template.HEIGHT * ROWS / template.TRACK))
                  if low - 1e-9 <= template.h_track(index) <= high + 1e-9]
        if not tracks:
            raise SliceError(f"the pins of {net} share no met1 track")
        middle = (low + high) / 2
        lines[net] = min(tracks, key=lambda y: (round(abs(y - middle), 6), y))
    return lines


PLATE_PINS = (("X", [("head", "X"), ("out", "A")]), ("F", [("foot", "F")]))


def build_gate(layout, gate, pitch=None, field=None):
    """Draws a gate or slice. A ROM slice (literal pins) takes the pitch and field width common to its array, or
    by default those of its own lattice."""
    check_rating(gate)
    top = layout.create_cell(gate.name)
    variables = [name.upper() for name in gate.names]
    frame = lattice_frame(gate)
    try:
        if gate.literal_pins:
            placed, right = place_rom_rows(layout, top, gate.head)
            geometry = rom_field(frame, slice_pitch([frame.height]) if pitch is None else pitch,
                                 field_width([frame.width]) if field is None else field)
        else:
            if pitch is not None or field is not None:
                raise SliceError("only a ROM slice takes a common pitch and field")
            placed, right = place_rows(layout, top, variables, gate.latch)
            geometry = place_field(frame, right, ROWS * template.HEIGHT, frame.width)
    except SliceError as error:
        raise SliceError(f"{gate.name}: {error}") from None
    by_role = {item.role: item for item in placed}
    height, width, x0, y0 = geometry.height, geometry.width, geometry.x0, geometry.y0

    lattice_cell = lattice_subcell(layout, gate)
    top.insert(db.DCellInstArray(lattice_cell.cell_index(), db.DTrans(db.DVector(x0, y0))))
    draw.box(top, layers.BOUNDARY, 0, 0, width, height)
    gap_x = template.snap(right + template.SITE_WIDTH / 2)

    # plates: li1 out of the lattice to an mcon in the gap, met1 to the row cells, in a ROM slice by a jog in the
    # gap to the line that meets the pins
    plate_x = x0 + lattice_pcell.contact_row(frame.diff_left, frame.diff_right, lattice_pcell.PLATE_ENCLOSURE)[0]
    plate_y = plate_lines(by_role) if gate.literal_pins else {}
    fixed, jogs = [], []
    for (net, pins), plate in zip(PLATE_PINS, (frame.top_plate, frame.bottom_plate)):
        y = template.snap(y0 + (plate[0] + plate[1]) / 2)
        draw.box(top, layers.LI1, gap_x - HALF, y - HALF, plate_x, y + HALF)
        draw.mcon_pad(top, gap_x, y)
        line = plate_y.get(net, y)
        if abs(line - y) > 1e-9:
            jogs.append((net, draw.wire(top, [(gap_x, y), (gap_x, line)])))
        points = [(gap_x, line)]
        for role, pin in pins:
            x, pin_y = contact_point(by_role[role].pins[pin][0], line, pin)
            if abs(pin_y - line) > 1e-9:
                raise SliceError(f"{gate.name}: the {pin} pin of the {role} cell does not reach the plate line at y = {line:g}")
            points.append((x, line))
        for point in points[1:]:
            draw.mcon_pad(top, *point)
        fixed.append((net, draw.wire(top, points)))
    fixed += jogs

    # Y back to the keeper
    keeper = by_role["head"].pins["KB"][0]
    y_target = keeper.center().y
    y_points = [contact_point(keeper, y_target, "KB"), contact_point(by_role["out"].pins["Y"][0], y_target, "Y")]
    for point in y_points:
        draw.mcon_pad(top, *point)
    y_wire = draw.wire(top, y_points)
    fixed.append(("Y", y_wire))
    if not gate.latch:
        port(top, layers.MET1, "Y", y_wire.left, y_wire.bottom, y_wire.right, y_wire.top)

    # rails run on over the lattice; its taps reach them on met1
    half = template.RAIL_WIDTH / 2
    for y in (0.0, height):
        draw.box(top, layers.MET1, right, y - half, width, y + half)
        fixed.append(("VGND", db.DBox(0, y - half, width, y + half)))
    fixed.append(("VPWR", db.DBox(0, template.HEIGHT - half, right, template.HEIGHT + half)))
    tap_left, tap_right = lattice_pcell.EDGE_MARGIN, frame.width - lattice_pcell.EDGE_MARGIN
    contacts = lattice_pcell.contact_row(tap_left, tap_right, rules.LICON_TAP_ENCLOSURE_END)
    li_left = x0 + contacts[0] - HALF - rules.LICON_LI_ENCLOSURE_END
    li_right = x0 + contacts[-1] + HALF + rules.LICON_LI_ENCLOSURE_END
    count = int((li_right - li_left - rules.MCON_SIZE) // (rules.MCON_SIZE + rules.MCON_SPACE)) + 1
    first = template.snap((li_left + li_right) / 2 - (count - 1) * (rules.MCON_SIZE + rules.MCON_SPACE) / 2)
    mcons = [round(first + index * (rules.MCON_SIZE + rules.MCON_SPACE), 3) for index in range(count)]
    tap_boxes = []
    for tap, rail in ((frame.bottom_tap, 0.0), (frame.top_tap, height)):
        y = template.snap(y0 + (tap[0] + tap[1]) / 2)
        for x in mcons:
            draw.square(top, layers.MCON, x, y, rules.MCON_SIZE)
        low, high = sorted((y, rail))
        tap_boxes.append(draw.box(top, layers.MET1, mcons[0] - draw.LANDING_WIDTH / 2, low - draw.LANDING_HEIGHT / 2,
                                  mcons[-1] + draw.LANDING_WIDTH / 2, high + draw.LANDING_HEIGHT / 2))
    fixed += [("VGND", box) for box in tap_boxes]
    port(top, layers.MET1, "VGND", 0, -half, right, half)
    port(top, layers.MET1, "VPWR", 0, template.HEIGHT - half, right, template.HEIGHT + half)

    # straps across the field, each VGND strap on both rails
    contact = switch4.pad_contact(switch4.DEFAULT_WIDTH)
    straps, tracks, routed = route_field(drawn_ports(lattice_cell, frame), geometry, gate.straps)
    for x, net in straps:
        draw.box(top, layers.MET2, x - draw.STRAP_WIDTH / 2, 0, x + draw.STRAP_WIDTH / 2, height)
        if net == "VGND":
            for box, rail in zip(tap_boxes, (0.0, height)):
                if box.left <= x - draw.LANDING_WIDTH / 2 + 1e-9 and x + draw.LANDING_WIDTH / 2 <= box.right + 1e-9:
                    draw.via1(top, x, template.snap((box.bottom + box.top) / 2))
                else:
                    rail_via(top, x, rail, box)
        if gate.literal_pins:
            edge_pins(top, net, x, height)

    # gate pads to their straps
    for row, stubs in enumerate(routed):
        pad_bottom = y0 + frame.row_y[row] + contact.bottom - rules.LICON_LI_PAD_ENCLOSURE_END
        for stub in stubs:
            y = tracks[row][stub.track]
            draw.box(top, layers.MET1, stub.left, y - rules.MET1_WIDTH / 2, stub.right, y + rules.MET1_WIDTH / 2)
            for _, _, x in stub.pads:
                if y - HALF < pad_bottom:
                    draw.box(top, layers.LI1, x - HALF, y - HALF, x + HALF, pad_bottom + HALF)
                draw.mcon_pad(top, x, y)
            draw.via1(top, stub.strap, y)

    # latch
    if gate.latch:
        latch = by_role["latch"]
        fixed += [("latch", box) for box in inner_met1(layout, latch)]
        q_pin = latch.pins["Q"][0]
        q_points = [contact_point(q_pin, y, "Q") for y in (q_pin.bottom, q_pin.top)]
        for point in q_points:
            draw.mcon_pad(top, *point)
        q_wire = draw.wire(top, q_points)
        fixed.append(("Q", q_wire))
        port(top, layers.MET1, "Q", q_wire.left, q_wire.bottom, q_wire.right, q_wire.top)

    # literals, clock and VPWR on met3; a ROM slice carries CLK and G across on met2 instead
    if gate.literal_pins:
        terminals, verticals = rom_terminals(top, by_role, y_points[1], fixed)
        for x, net in verticals:
            draw.box(top, layers.MET2, x - draw.STRAP_WIDTH / 2, 0, x + draw.STRAP_WIDTH / 2, height)
            edge_pins(top, net, x, height)
    else:
        verticals = []
        terminals = [Terminal("VPWR", template.li_track(0), rail_y=template.HEIGHT),
                     Terminal("CLK", *pin_x(by_role["head"].pins["CLK"][0])),
                     Terminal("CLK", *pin_x(by_role["foot"].pins["CLK"][0]))]
        for name in variables:
            inverter = by_role[f"literal {name}"]
            terminals.append(Terminal(name, *pin_x(inverter.pins["A"][0])))
            terminals.append(Terminal(name + "_N", *pin_x(inverter.pins["Y"][0])))
        if gate.latch:
            latch = by_role["latch"]
            terminals += [Terminal("G", *pin_x(latch.pins["G"][0])), Terminal("Y", *pin_x(latch.pins["D"][0])),
                          Terminal("Y", y_points[1][0], rail_y=y_points[1][1])]
    crossed = straps + verticals
    line_tracks = [template.m3_track(index) for index in range(round(height / template.M3_TRACK_PITCH) + 1)
                   if draw.M3_LINE / 2 <= template.m3_track(index) <= height - draw.M3_LINE / 2]
    spans = {}
    for net in {terminal.net for terminal in terminals}:
        xs = [terminal.x for terminal in terminals if terminal.net == net] + [x for x, name in crossed if name == net]
        left, right_end = min(xs) - draw.M3_LINE / 2, max(xs) + draw.M3_LINE / 2
        shortfall = rules.MET3_MIN_AREA / draw.M3_LINE - (right_end - left)
        if shortfall > 0:
            left = template.snap(left - shortfall - template.GRID)
        spans[net] = (left, right_end)
    lines = assign_lines(terminals, line_tracks, fixed)
    for terminal in terminals:
        track = lines[terminal.net]
        y = terminal.pin_y(track)
        if terminal.box is not None:
            draw.mcon_pad(top, terminal.x, y)
        draw.via1(top, terminal.x, y)
        draw.met2_column(top, terminal.x, *sorted((y, track)))
        draw.via2(top, terminal.x, track)
        for x, net in verticals:
            if net != terminal.net and abs(x - terminal.x) < draw.STRAP_WIDTH + rules.MET2_SPACE - 1e-9:
                raise SliceError(f"{gate.name}: the met2 jog of {terminal.net} at x = {terminal.x:g} crowds the "
                                 f"{net} line at x = {x:g}")
    for net, track in lines.items():
        xs = [terminal.x for terminal in terminals if terminal.net == net]
        for x, name in crossed:
            if name == net:
                draw.via2(top, x, track)
        left, right_end = spans[net]
        draw.box(top, layers.MET3, left, track - draw.M3_LINE / 2, right_end, track + draw.M3_LINE / 2)
        if not gate.literal_pins and (net in variables or net in ("CLK", "G")):
            port(top, layers.MET3, net, left, track - draw.M3_LINE / 2, min(xs) + draw.M3_LINE / 2, track + draw.M3_LINE / 2)

    for net, jog in jogs:
        for other, box in fixed:
            if other != net and not spaced(jog, box, rules.MET1_SPACE):
                raise SliceError(f"{gate.name}: the jog of the {net} plate in the gap crowds met1 of {other}")
    return top


def rom_terminals(top, by_role, y_end, fixed):
    """Terminals of a ROM slice's met3 lines (the foot's CLK, Y to the latch, VPWR from the middle rail) and its
    vertical met2 lines: CLK on the head's clock contact, G on the latch's. The VPWR jog takes the li track
    nearest the lattice that clears every other met2 column."""
    verticals = []
    for role, net in (("head", "CLK"), ("latch", "G")):
        box = by_role[role].pins[net][0]
        point = contact_point(box, box.center().y, net)
        draw.mcon_pad(top, *point)
        draw.via1(top, *point)
        fixed.append((net, db.DBox(point[0] - draw.LANDING_WIDTH / 2, point[1] - draw.LANDING_HEIGHT / 2,
                                   point[0] + draw.LANDING_WIDTH / 2, point[1] + draw.LANDING_HEIGHT / 2)))
        verticals.append((point[0], net))
    terminals = [Terminal("CLK", *pin_x(by_role["foot"].pins["CLK"][0])),
                 Terminal("Y", *pin_x(by_role["latch"].pins["D"][0])), Terminal("Y", y_end[0], rail_y=y_end[1])]
    taken = [x for x, _ in verticals] + [terminal.x for terminal in terminals]
    reach = draw.STRAP_WIDTH + rules.MET2_SPACE
    right = by_role["out"].x + by_role["out"].width
    free = [template.li_track(index) for index in range(round(right / template.LI_TRACK_PITCH))
            if template.li_track(index) < right - template.LI_TRACK_OFFSET + 1e-9
            and all(abs(template.li_track(index) - x) >= reach - 1e-9 for x in taken)]
    if not free:
        raise SliceError("no met2 column left for the VPWR jog among the row cells")
    terminals.append(Terminal("VPWR", free[-1], rail_y=template.HEIGHT))
    return terminals, verticals


def edge_pins(top, net, x, height):
    """Pins of a met2 line at the bottom and top edges, where stacked slices join it by abutment."""
    for low in (0.0, round(height - draw.STRAP_WIDTH, 3)):
        port(top, layers.MET2, net, x - draw.STRAP_WIDTH / 2, low, x + draw.STRAP_WIDTH / 2, low + draw.STRAP_WIDTH)


def rail_via(top, x, rail, tap_box):
    """A via1 from a VGND strap to its rail beside the lattice's tap box, centred on the rail's inner edge, its
    landing run into the box where the two would crowd each other."""
    half = template.RAIL_WIDTH / 2
    y = round(half if rail == 0 else rail - half, 3)
    draw.via1(top, x, y)
    landing = db.DBox(x - draw.LANDING_WIDTH / 2, y - draw.LANDING_HEIGHT / 2, x + draw.LANDING_WIDTH / 2,
                      y + draw.LANDING_HEIGHT / 2)
    if not spaced(landing, tap_box, rules.MET1_SPACE):
        draw.box(top, layers.MET1, min(landing.left, tap_box.left), landing.bottom, max(landing.right, tap_box.right),
                 landing.top)


def inner_met1(layout, placed):
    """met1 of a placed row cell other than its rails, in gate coordinates."""
    cell = layout.cell(placed.name)
    trans = transform(placed.x, placed.row)
    half = template.RAIL_WIDTH / 2
    boxes = []
    for shape in cell.shapes(layout.layer(*layers.MET1)).each():
        box = shape.dbbox()
        if box.bottom <= half + 1e-9 or box.top >= template.HEIGHT - half - 1e-9:
            continue
        boxes.append(box.transformed(trans))
    return boxes


def pin_x(box):
    """Terminal arguments for an li1 pin box: its mcon's x and the box."""
    return contact_point(box, box.center().y, "pin")[0], box


# stacked slices

def stack(count, pitch):
    """Transforms of a column of count slices from the bottom, every second one mirrored, so that neighbours share
    the rail between them and every strap and met2 line stays at its x."""
    return [db.DTrans(db.DTrans.M0, db.DVector(0, (index + 1) * pitch)) if index % 2
            else db.DTrans(db.DVector(0, index * pitch)) for index in range(count)]


def stack_cell(layout, name, gates, pitch, field):
    """A cell of ROM slices stacked as in the array, for DRC of the junctions between them."""
    top = layout.create_cell(name)
    width = None
    for gate, trans in zip(gates, stack(len(gates), pitch)):
        cell = layout.cell(gate.name) if layout.has_cell(gate.name) else build_gate(layout, gate, pitch, field)
        top.insert(db.DCellInstArray(cell.cell_index(), trans))
        width = outline(cell).width()
    draw.box(top, layers.BOUNDARY, 0, 0, width, round(len(gates) * pitch, 3))
    return top


def rom_slice(layout, name):
    """A bit slice of the ROM at the pitch and field width that all its slices share."""
    slices = rom.slices()
    pitch, field = rom_outline([gate.matrix for gate in slices.values()])
    return build_gate(layout, slices[name], pitch, field)


def gate_paper(layout):
    return build_gate(layout, GATES["xl_gate_paper"])


def slice_paper(layout):
    return build_gate(layout, GATES["xl_slice_paper"])
