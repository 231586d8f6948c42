"""Footed dynamic gates: a lattice with its plates along the gate, and the row cells at the end where the
plates stop. python3 -m exlatt.build draws them; python3 -m exlatt.slice --out build writes their schematics
and Verilog models."""

import argparse
import dataclasses
from pathlib import Path

import klayout.db as db

from exlatt import cells, draw, layers, rules, template
from exlatt.lattice import function, library, weakest
from exlatt.pcells import lattice as lattice_pcell, switch4

HEAD_RATED_PATH = 3

# met1 landing of an mcon or a via1, long along the track
LANDING_WIDTH = round(rules.VIA_SIZE + 2 * rules.VIA_MET1_ENCLOSURE_END, 3)
LANDING_HEIGHT = round(rules.VIA_SIZE + 2 * rules.VIA_MET1_ENCLOSURE, 3)

# met2 straps and jogs take a via1 or via2 landing across their width
STRAP_WIDTH = round(max(rules.VIA2_SIZE + 2 * rules.VIA2_MET2_ENCLOSURE, rules.VIA_SIZE + 2 * rules.VIA_MET2_ENCLOSURE), 3)
STRAP_PITCH = template.LI_TRACK_PITCH
M3_LINE = round(rules.VIA2_SIZE + 2 * rules.VIA2_MET3_ENCLOSURE, 3)

HALF = draw.HALF


class SliceError(ValueError):
    pass


# straps

def strap_order(names):
    """The periodic order of the straps: each variable, then its complement, then the two rails."""
    return [port for name in names for port in (name.upper(), name.upper() + "_N")] + ["VPWR", "VGND"]


def strap_positions(order, left, count):
    """(x, net) of count straps from left, repeating order."""
    return [(round(left + STRAP_PITCH / 2 + index * STRAP_PITCH, 3), order[index % len(order)])
            for index in range(count)]


def nearest_strap(straps, net, x):
    candidates = [strap for strap, name in straps if name == net]
    if not candidates:
        raise SliceError(f"no strap carries {net}")
    return min(candidates, key=lambda strap: (round(abs(strap - x), 6), strap))


# stub router

@dataclasses.dataclass
class Stub:
    net: str
    strap: float
    pads: list              # (row, column, x) of each gate pad that the stub serves
    track: int = None

    @property
    def landings(self):
        return sorted({self.strap, *(x for _, _, x in self.pads)})

    @property
    def left(self):
        return round(self.landings[0] - LANDING_WIDTH / 2, 3)

    @property
    def right(self):
        return round(self.landings[-1] + LANDING_WIDTH / 2, 3)


def row_stubs(pads, straps):
    """One stub for each net and strap: pads of one net whose nearest strap is the same share its via."""
    stubs = {}
    for row, column, x, net in pads:
        strap = nearest_strap(straps, net, x)
        stubs.setdefault((net, strap), Stub(net, strap, [])).pads.append((row, column, x))
    return list(stubs.values())


def landings_clash(stub, others):
    """Two landings on neighbouring tracks must keep the met1 spacing, so a landing blocks the neighbouring
    track over its width for any other landing."""
    reach = LANDING_WIDTH + rules.MET1_SPACE
    return any(abs(mine - theirs) < reach - 1e-9 for other in others for mine in stub.landings
               for theirs in other.landings)


def assign_tracks(stubs, track_count, row):
    """Left-edge assignment, track 0 first; raises with the switch and track named when a stub finds none."""
    pending = sorted(stubs, key=lambda stub: (stub.left, stub.right, stub.net))
    placed = [[] for _ in range(track_count)]
    for track in range(track_count):
        last = None
        for stub in list(pending):
            if last is not None and stub.left < last + rules.MET1_SPACE - 1e-9:
                continue
            neighbours = [other for index in (track - 1, track + 1) if 0 <= index < track_count
                          for other in placed[index]]
            if landings_clash(stub, neighbours):
                continue
            stub.track = track
            placed[track].append(stub)
            pending.remove(stub)
            last = stub.right
    if pending:
        stub = pending[0]
        switches = ", ".join(f"({r}, {c})" for r, c, _ in stub.pads)
        raise SliceError(f"lattice row {row}: the stub of switch {switches} ({stub.net}) finds no track "
                         f"among the row's {track_count} tracks")
    return stubs


def route_lattice(ports, pad_x, straps, track_counts):
    """Stubs of every lattice row, each with its track; ports holds the net of every gate pad, row by row, and
    pad_x the pads' x in each column."""
    routed = []
    for row, nets in enumerate(ports):
        pads = [(row, column, pad_x[column], net) for column, net in enumerate(nets)]
        routed.append(assign_tracks(row_stubs(pads, straps), track_counts[row], row))
    return routed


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


# gate description

@dataclasses.dataclass(frozen=True)
class Gate:
    name: str
    matrix: tuple
    names: tuple            # address inputs, most significant first
    lattice_cell: str       # library cell that holds the lattice
    straps: tuple           # one period of the strap order
    function: str           # sum of products over names, for the Verilog model
    latch: bool = False     # a slice: xl_latq_1 after the output inverter, enabled by the pin G, output Q


GATES = {
    # each literal of the paper's lattice sits next to the column that uses it, so every stub stays on the
    # track that crosses its own pad
    "xl_gate_paper": Gate("xl_gate_paper", library.PAPER, ("a", "b", "c", "d"), "xl_lattice_paper",
                          ("D", "VGND", "C_N", "VPWR", "D_N", "A", "B", "C", "B_N", "A_N"),
                          library.PAPER_FUNCTION),
    "xl_slice_paper": Gate("xl_slice_paper", library.PAPER, ("a", "b", "c", "d"), "xl_lattice_paper",
                           ("D", "VGND", "C_N", "VPWR", "D_N", "A", "B", "C", "B_N", "A_N"),
                           library.PAPER_FUNCTION, latch=True),
}


def check_rating(gate):
    vector = weakest.weakest_vector(gate.matrix, gate.names)
    if vector.length > HEAD_RATED_PATH:
        path = " ".join(f"({row}, {column})" for row, column in vector.path)
        raise SliceError(f"{gate.name}: the weakest conducting path at {vector.bits} runs through {vector.length} "
                         f"switches ({path}), and xl_head_x1 is rated for {HEAD_RATED_PATH}")
    return vector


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


def contact_point(box, y, name):
    """Centre of an mcon on an li1 pin box, on the li track nearest the box and as near y as the box allows."""
    low_x, high_x = box.left + HALF, box.right - HALF
    low_y, high_y = box.bottom + HALF, box.top - HALF
    if low_x > high_x + 1e-9 or low_y > high_y + 1e-9:
        raise SliceError(f"the pin {name} ({box}) has no room for an mcon")
    track = draw.nearest_track(box.center().x)
    x = min(max(track, low_x), high_x)
    return template.snap(x), template.snap(min(max(y, low_y), high_y))


def mcon_pad(cell, x, y):
    draw.square(cell, layers.MCON, x, y, rules.MCON_SIZE)
    return draw.box(cell, layers.MET1, x - LANDING_WIDTH / 2, y - LANDING_HEIGHT / 2, x + LANDING_WIDTH / 2,
                    y + LANDING_HEIGHT / 2)


def via1(cell, x, y):
    draw.square(cell, layers.VIA, x, y, rules.VIA_SIZE)
    draw.box(cell, layers.MET1, x - LANDING_WIDTH / 2, y - LANDING_HEIGHT / 2, x + LANDING_WIDTH / 2,
             y + LANDING_HEIGHT / 2)


def via2(cell, x, y):
    draw.square(cell, layers.VIA2, x, y, rules.VIA2_SIZE)
    reach = rules.VIA2_SIZE / 2 + rules.VIA2_MET2_ENCLOSURE_END
    draw.box(cell, layers.MET2, x - STRAP_WIDTH / 2, y - reach, x + STRAP_WIDTH / 2, y + reach)
    draw.square(cell, layers.MET3, x, y, M3_LINE)


def met2_column(cell, x, low, high):
    reach = rules.VIA2_SIZE / 2 + rules.VIA2_MET2_ENCLOSURE_END
    draw.box(cell, layers.MET2, x - STRAP_WIDTH / 2, low - reach, x + STRAP_WIDTH / 2, high + reach)


def wire(cell, points):
    """One met1 box over the landings at points."""
    xs = [x for x, _ in points]
    ys = [y for _, y in points]
    return draw.box(cell, layers.MET1, min(xs) - LANDING_WIDTH / 2, min(ys) - LANDING_HEIGHT / 2,
                    max(xs) + LANDING_WIDTH / 2, max(ys) + LANDING_HEIGHT / 2)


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


# literal and clock nets on met3, with a met2 jog at each pin

@dataclasses.dataclass
class Terminal:
    net: str
    x: float
    box: db.DBox = None     # li1 pin box, or None for a via on the rail at rail_y
    rail_y: float = None

    def pin_y(self, track):
        if self.box is None:
            return self.rail_y
        return contact_point(self.box, track, self.net)[1]

    def column(self, track):
        """The met2 jog's y span for a line on track."""
        reach = rules.VIA2_SIZE / 2 + rules.VIA2_MET2_ENCLOSURE_END
        low, high = sorted((self.pin_y(track), track))
        return low - reach, high + reach

    def landing(self, track):
        y = self.pin_y(track)
        return db.DBox(self.x - LANDING_WIDTH / 2, y - LANDING_HEIGHT / 2, self.x + LANDING_WIDTH / 2,
                       y + LANDING_HEIGHT / 2)


def spaced(first, second, space):
    """True when two boxes keep space apart."""
    return (first.left >= second.right + space - 1e-9 or second.left >= first.right + space - 1e-9
            or first.bottom >= second.top + space - 1e-9 or second.bottom >= first.top + space - 1e-9)


def assign_lines(terminals, tracks, fixed):
    """A met3 track for every net, so that no two jogs of different nets share a met2 column and no pin
    landing crowds met1 of another net. fixed holds (net, box) of the met1 already drawn."""
    nets = sorted({terminal.net for terminal in terminals})
    by_net = {net: [terminal for terminal in terminals if terminal.net == net] for net in nets}

    def fits(net, track, chosen):
        for terminal in by_net[net]:
            landing = terminal.landing(track)
            if any(other != net and not spaced(landing, box, rules.MET1_SPACE) for other, box in fixed):
                return False
            low, high = terminal.column(track)
            for other, other_track in chosen.items():
                for neighbour in by_net[other]:
                    if abs(neighbour.x - terminal.x) >= STRAP_WIDTH + rules.MET2_SPACE - 1e-9:
                        continue
                    other_low, other_high = neighbour.column(other_track)
                    if low < other_high + rules.MET2_SPACE - 1e-9 and other_low < high + rules.MET2_SPACE - 1e-9:
                        return False
                if not all(spaced(landing, neighbour.landing(other_track), rules.MET1_SPACE)
                           for neighbour in by_net[other]):
                    return False
        return True

    def search(index, chosen):
        if index == len(nets):
            return dict(chosen)
        net = nets[index]
        middle = sum(terminal.pin_y(0) for terminal in by_net[net]) / len(by_net[net])
        for track in sorted(tracks, key=lambda y: (abs(y - middle), y)):
            if track in chosen.values() or not fits(net, track, chosen):
                continue
            chosen[net] = track
            found = search(index + 1, chosen)
            if found:
                return found
            del chosen[net]
        return None

    found = search(0, {})
    if found is None:
        raise SliceError(f"the nets {', '.join(nets)} find no met3 tracks among {len(tracks)}")
    return found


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
            mcon_pad(top, *point)
        fixed.append((net, wire(top, points)))

    # Y back to the keeper
    keeper = by_role["head"].pins["KB"][0]
    y_target = keeper.center().y
    y_points = [contact_point(keeper, y_target, "KB"), contact_point(by_role["out"].pins["Y"][0], y_target, "Y")]
    for point in y_points:
        mcon_pad(top, *point)
    y_wire = wire(top, y_points)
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
        tap_boxes.append(draw.box(top, layers.MET1, mcons[0] - LANDING_WIDTH / 2, low - LANDING_HEIGHT / 2,
                                  mcons[-1] + LANDING_WIDTH / 2, high + LANDING_HEIGHT / 2))
    fixed += [("VGND", box) for box in tap_boxes]
    port(top, layers.MET1, "VGND", 0, -half, right, half)
    port(top, layers.MET1, "VPWR", 0, template.HEIGHT - half, right, template.HEIGHT + half)

    # straps over the lattice
    straps = strap_positions(gate.straps, x0, round(frame.width / STRAP_PITCH))
    for x, net in straps:
        draw.box(top, layers.MET2, x - STRAP_WIDTH / 2, 0, x + STRAP_WIDTH / 2, height)
        if net == "VGND":
            for box in tap_boxes:
                via1(top, x, template.snap((box.bottom + box.top) / 2))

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
                mcon_pad(top, x, y)
            via1(top, stub.strap, y)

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
            mcon_pad(top, *point)
        q_wire = wire(top, q_points)
        fixed.append(("Q", q_wire))
        port(top, layers.MET1, "Q", q_wire.left, q_wire.bottom, q_wire.right, q_wire.top)
        terminals += [Terminal("G", *pin_x(latch.pins["G"][0])), Terminal("Y", *pin_x(latch.pins["D"][0])),
                      Terminal("Y", y_points[1][0], rail_y=y_points[1][1])]
    line_tracks = [template.m3_track(index) for index in range(round(height / template.M3_TRACK_PITCH) + 1)
                   if M3_LINE / 2 <= template.m3_track(index) <= height - M3_LINE / 2]
    spans = {}
    for net in {terminal.net for terminal in terminals}:
        xs = [terminal.x for terminal in terminals if terminal.net == net] + [x for x, name in straps if name == net]
        left, right_end = min(xs) - M3_LINE / 2, max(xs) + M3_LINE / 2
        shortfall = rules.MET3_MIN_AREA / M3_LINE - (right_end - left)
        if shortfall > 0:
            left = template.snap(left - shortfall - template.GRID)
        spans[net] = (left, right_end)
    lines = assign_lines(terminals, line_tracks, fixed)
    for terminal in terminals:
        track = lines[terminal.net]
        y = terminal.pin_y(track)
        if terminal.box is not None:
            mcon_pad(top, terminal.x, y)
        via1(top, terminal.x, y)
        met2_column(top, terminal.x, *sorted((y, track)))
        via2(top, terminal.x, track)
    for net, track in lines.items():
        xs = [terminal.x for terminal in terminals if terminal.net == net]
        for x, name in straps:
            if name == net:
                via2(top, x, track)
        left, right_end = spans[net]
        draw.box(top, layers.MET3, left, track - M3_LINE / 2, right_end, track + M3_LINE / 2)
        if net in variables or net in ("CLK", "G"):
            port(top, layers.MET3, net, left, track - M3_LINE / 2, min(xs) + M3_LINE / 2, track + M3_LINE / 2)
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


# views written from the literal matrix and the row cells' schematics

COMMAND = "python3 -m exlatt.slice"
SCHEMATICS = Path(__file__).resolve().parents[1] / "cells"


def subckt_ports(name, folder=SCHEMATICS):
    path = Path(folder) / f"{name}.spice"
    if not path.is_file():
        raise SliceError(f"{path}: no schematic of {name}")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise SliceError(f"{path}: no .subckt {name}")


def instance(label, name, nets, folder):
    ports = subckt_ports(name, folder)
    missing = [port for port in ports if port not in nets]
    if missing:
        raise SliceError(f"{label}: no net for the ports {', '.join(missing)} of {name}")
    return f"{label} {' '.join(nets[port] for port in ports)} {name}"


def gate_ports(gate):
    data = ["G", "Q"] if gate.latch else ["Y"]
    return [name.upper() for name in gate.names] + ["CLK", *data, "VPWR", "VGND"]


def schematic(gate, folder=SCHEMATICS):
    variables = [name.upper() for name in gate.names]
    rails = {"VPWR": "VPWR", "VGND": "VGND"}
    lines = [f"* {gate.name}: written by {COMMAND}", f".subckt {gate.name} {' '.join(gate_ports(gate))}",
             instance("Xhead", "xl_head_x1", {"CLK": "CLK", "KB": "Y", "X": "X", **rails}, folder),
             instance("Xfoot", "xl_foot_x1", {"CLK": "CLK", "F": "F", **rails}, folder),
             instance("Xout", "xl_inv_1", {"A": "X", "Y": "Y", **rails}, folder)]
    for name in variables:
        lines.append(instance(f"Xliteral_{name.lower()}", "xl_inv_1", {"A": name, "Y": name + "_N", **rails}, folder))
    lattice_nets = {"X": "X", "F": "F", **rails, **{port: port for name in variables for port in (name, name + "_N")}}
    lines.append(instance("Xlattice", gate.lattice_cell, lattice_nets, folder))
    if gate.latch:
        lines.append(instance("Xlatch", "xl_latq_1", {"D": "Y", "G": "G", "Q": "Q", **rails}, folder))
    lines.append(f".ends {gate.name}")
    return "\n".join(lines) + "\n"


def verilog(gate):
    products = function.products(gate.function, gate.names)
    terms = [" & ".join(("" if polarity else "~") + name.upper() for name, polarity in term) or "1'b1"
             for term in products]
    inputs = "".join(f"  input {name.upper()},\n" for name in gate.names)
    evaluated = f"CLK & ({' | '.join(f'({term})' for term in terms)})"
    if gate.latch:
        return (f"// written by {COMMAND}\n`timescale 1ns / 1ps\n\n"
                f"// Y is f of the address while CLK is high and 0 while CLK is low, and Q takes Y while G is high;\n"
                f"// the address must hold while CLK is high, and G opens after Y is valid and closes before Y falls\n"
                f"module {gate.name} (\n{inputs}  input CLK,\n  input G,\n  output Q\n`ifdef USE_POWER_PINS\n"
                f"  , inout VPWR\n  , inout VGND\n`endif\n);\n"
                f"  wire Y = {evaluated};\n  reg IQ;\n\n  always @(G or Y)\n    if (G) IQ = Y;\n\n"
                f"  assign Q = IQ;\nendmodule\n")
    return (f"// written by {COMMAND}\n`timescale 1ns / 1ps\n\n"
            f"// Y is f of the address while CLK is high and 0 while CLK is low; the address must hold while CLK is high\n"
            f"module {gate.name} (\n{inputs}  input CLK,\n  output Y\n`ifdef USE_POWER_PINS\n  , inout VPWR\n"
            f"  , inout VGND\n`endif\n);\n"
            f"  assign Y = {evaluated};\nendmodule\n")


def vectors(gate):
    """signoff's vectors. A gate: at every address CLK falls, the address moves, then CLK rises. A slice: at every
    access the address moves while CLK is low, CLK rises, G opens after the evaluation and closes, then CLK falls;
    Q is judged after every step from the first G opening on, so a Q that follows the precharge fails."""
    steps = []
    for address in range(1 << len(gate.names)):
        bits = format(address, f"0{len(gate.names)}b")
        moved = " ".join(f"{name.upper()}={bit}" for name, bit in zip(gate.names, bits))
        if gate.latch:
            unjudged = "? " if address == 0 else ""
            steps += [unjudged + moved, unjudged + "CLK=1", "G=1", "G=0", "CLK=0"]
        else:
            steps += ["CLK=0", moved, "CLK=1"]
    return steps


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("gates", nargs="*")
    parser.add_argument("--out", default="build")
    args = parser.parse_args(argv)
    names = args.gates or sorted(GATES)
    unknown = [name for name in names if name not in GATES]
    if unknown:
        parser.error(f"no gate called {', '.join(unknown)}")
    out = Path(args.out)
    for name in names:
        gate = GATES[name]
        files = [(out / "cells" / f"{name}.spice", schematic(gate)), (out / "verilog" / f"{name}.v", verilog(gate))]
        for path, text in files:
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(text)
            print(path)


if __name__ == "__main__":
    main()
