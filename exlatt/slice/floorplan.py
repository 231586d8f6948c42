"""Floorplan of a footed dynamic gate or slice: the row cells on two 12-track rows, the lattice beyond them with
its plates wired to the head, output inverter and foot, the straps over the lattice and the met3 lines."""

import dataclasses

import klayout.db as db

from exlatt import cells, draw, layers, rules, template
from exlatt.pcells import lattice as lattice_pcell, switch4
from exlatt.slice import SliceError
from exlatt.slice.gates import GATES, check_rating
from exlatt.slice.router import (STRAP_PITCH, Terminal, assign_lines, contact_point, route_lattice,
                                 strap_positions)

HALF = draw.HALF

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
            cell = subcell(layout, name)
            trans = transform(x, row)
            top.insert(db.DCellInstArray(cell.cell_index(), trans))
            pins = {pin: [box.transformed(trans) for box in boxes] for pin, boxes in pin_boxes(cell).items()}
            placed.append(Placed(name, role, round(x, 3), row, width[name], pins))
            x = round(x + width[name], 3)
    return placed, right


# the gate

def lattice_frame(gate):
    return lattice_pcell.frame(len(gate.matrix), len(gate.matrix[0]), switch4.DEFAULT_WIDTH, switch4.DEFAULT_LENGTH,
                               switch4.DEFAULT_PITCH_X, switch4.DEFAULT_PITCH_Y)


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


def build_gate(layout, gate):
    check_rating(gate)
    top = layout.create_cell(gate.name)
    variables = [name.upper() for name in gate.names]
    placed, right = place_rows(layout, top, variables, gate.latch)
    by_role = {item.role: item for item in placed}
    height = 2 * template.HEIGHT

    # lattice beyond the row cells' nwell and implants, on the track grid
    frame = lattice_frame(gate)
    if frame.height > height + 1e-9:
        raise SliceError(f"{gate.name}: the lattice is {frame.height:g} um tall, more than the two rows of row cells")
    clearance = max(rules.IMPLANT_SPACE, template.NWELL_OVERHANG + rules.NDIFF_NWELL_SPACE - lattice_pcell.EDGE_MARGIN)
    x0 = round(right + template.SITE_WIDTH * -(-round(clearance / template.SITE_WIDTH, 6) // 1), 3)
    y0 = round(int(round((height - frame.height) / 2 / template.TRACK, 6)) * template.TRACK, 3)
    lattice_cell = subcell(layout, gate.lattice_cell)
    top.insert(db.DCellInstArray(lattice_cell.cell_index(), db.DTrans(db.DVector(x0, y0))))
    width = round(x0 + frame.width, 3)
    draw.box(top, layers.BOUNDARY, 0, 0, width, height)
    gap_x = template.snap(right + template.SITE_WIDTH / 2)

    # plates: li1 out of the lattice to an mcon in the gap, met1 to the row cells
    plate_x = x0 + lattice_pcell.contact_row(frame.diff_left, frame.diff_right, lattice_pcell.PLATE_ENCLOSURE)[0]
    fixed = []
    for net, plate, pins in (("X", frame.top_plate, [("head", "X"), ("out", "A")]),
                             ("F", frame.bottom_plate, [("foot", "F")])):
        y = template.snap(y0 + (plate[0] + plate[1]) / 2)
        draw.box(top, layers.LI1, gap_x - HALF, y - HALF, plate_x, y + HALF)
        points = [(gap_x, y)]
        for role, pin in pins:
            x, pin_y = contact_point(by_role[role].pins[pin][0], y, pin)
            if abs(pin_y - y) > 1e-9:
                raise SliceError(f"{gate.name}: the {pin} pin of the {role} cell does not reach the plate line at y = {y:g}")
            points.append((x, y))
        for point in points:
            draw.mcon_pad(top, *point)
        fixed.append((net, draw.wire(top, points)))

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

    # straps over the lattice
    straps = strap_positions(gate.straps, x0, round(frame.width / STRAP_PITCH))
    for x, net in straps:
        draw.box(top, layers.MET2, x - draw.STRAP_WIDTH / 2, 0, x + draw.STRAP_WIDTH / 2, height)
        if net == "VGND":
            for box in tap_boxes:
                draw.via1(top, x, template.snap((box.bottom + box.top) / 2))

    # gate pads to their straps
    contact = switch4.pad_contact(switch4.DEFAULT_WIDTH)
    pad_x = [round(x0 + x + contact.center().x, 3) for x in frame.column_x]
    tracks = [pad_tracks(frame, y0, row) for row in range(frame.rows)]
    routed = route_lattice(drawn_ports(lattice_cell, frame), pad_x, straps, [len(row) for row in tracks])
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

    # literals, clock and VPWR on met3
    terminals = [Terminal("VPWR", template.li_track(0), rail_y=template.HEIGHT),
                 Terminal("CLK", *pin_x(by_role["head"].pins["CLK"][0])),
                 Terminal("CLK", *pin_x(by_role["foot"].pins["CLK"][0]))]
    for name in variables:
        inverter = by_role[f"literal {name}"]
        terminals.append(Terminal(name, *pin_x(inverter.pins["A"][0])))
        terminals.append(Terminal(name + "_N", *pin_x(inverter.pins["Y"][0])))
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
        terminals += [Terminal("G", *pin_x(latch.pins["G"][0])), Terminal("Y", *pin_x(latch.pins["D"][0])),
                      Terminal("Y", y_points[1][0], rail_y=y_points[1][1])]
    line_tracks = [template.m3_track(index) for index in range(round(height / template.M3_TRACK_PITCH) + 1)
                   if draw.M3_LINE / 2 <= template.m3_track(index) <= height - draw.M3_LINE / 2]
    spans = {}
    for net in {terminal.net for terminal in terminals}:
        xs = [terminal.x for terminal in terminals if terminal.net == net] + [x for x, name in straps if name == net]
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
    for net, track in lines.items():
        xs = [terminal.x for terminal in terminals if terminal.net == net]
        for x, name in straps:
            if name == net:
                draw.via2(top, x, track)
        left, right_end = spans[net]
        draw.box(top, layers.MET3, left, track - draw.M3_LINE / 2, right_end, track + draw.M3_LINE / 2)
        if net in variables or net in ("CLK", "G"):
            port(top, layers.MET3, net, left, track - draw.M3_LINE / 2, min(xs) + draw.M3_LINE / 2, track + draw.M3_LINE / 2)
    return top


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


def gate_paper(layout):
    return build_gate(layout, GATES["xl_gate_paper"])


def slice_paper(layout):
    return build_gate(layout, GATES["xl_slice_paper"])
