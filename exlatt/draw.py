"""Shape helpers shared by the cell generators. Coordinates are in um; the database unit is 1 nm."""

import dataclasses
import math

import klayout.db as db

from exlatt import layers, rules, template

DBU = 0.001

# row-cell devices and contacts
GATE_LENGTH = rules.GATE_MIN_LENGTH
HALF = rules.LICON_SIZE / 2
PMOS_FLOOR = template.NWELL_Y + rules.PDIFF_NWELL_ENCLOSURE

# npc keeps half of its spacing from the side edges, since any cell may be placed alongside
NPC_SIDE_MARGIN = rules.NPC_SPACE / 2


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU
    return layout


def layer(cell, spec):
    return cell.layout().layer(*spec)


def box(cell, spec, x1, y1, x2, y2):
    if x2 <= x1 or y2 <= y1:
        raise ValueError(f"empty box on {spec[0]}/{spec[1]} in {cell.name}: ({x1}, {y1}) to ({x2}, {y2})")
    shape = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    cell.shapes(layer(cell, spec)).insert(shape)
    return shape


def polygon(cell, spec, points):
    cell.shapes(layer(cell, spec)).insert(db.DPolygon([db.DPoint(x, y) for x, y in points]))


def label(cell, spec, text, x, y):
    cell.shapes(layer(cell, layers.LABEL_OF[spec])).insert(db.DText(text, x, y))


def pin(cell, spec, text, x1, y1, x2, y2):
    """A drawn shape that carries a pin: the shape, the pin purpose over it and the label at its centre."""
    box(cell, spec, x1, y1, x2, y2)
    box(cell, layers.PIN_OF[spec], x1, y1, x2, y2)
    label(cell, spec, text, (x1 + x2) / 2, (y1 + y2) / 2)


def square(cell, spec, x, y, size):
    return box(cell, spec, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def row_frame(cell, width, implants=True):
    """Boundary, rails and nwell of a row cell of the given width, and its implants unless the cell draws its own."""
    height = template.HEIGHT
    box(cell, layers.BOUNDARY, 0, 0, width, height)
    box(cell, layers.AREAID_SC, 0, 0, width, height)

    # rails
    half = template.RAIL_WIDTH / 2
    li_half = template.LI_RAIL_WIDTH / 2
    for name, y in (("VGND", template.VGND_Y), ("VPWR", template.VPWR_Y)):
        pin(cell, layers.MET1, name, 0, y - half, width, y + half)
        box(cell, layers.LI1, 0, y - li_half, width, y + li_half)
        for index in range(round(width / template.SITE_WIDTH)):
            square(cell, layers.MCON, template.li_track(index), y, rules.MCON_SIZE)

    # wells and implants
    box(cell, layers.NWELL, -template.NWELL_OVERHANG, template.NWELL_Y, width + template.NWELL_OVERHANG,
        height + template.NWELL_OVERHANG)
    if implants:
        box(cell, layers.NSDM, 0, -template.IMPLANT_OVERHANG, width, template.IMPLANT_Y)
        box(cell, layers.PSDM, 0, template.IMPLANT_Y, width, height + template.IMPLANT_OVERHANG)


def hvtp(cell, left, right):
    """High-threshold implant over the pfet half of a row cell, from left to right. It runs up past the top
    edge as the implants do, so that cells abutted side by side or across VPWR join theirs."""
    box(cell, layers.HVTP, left, template.IMPLANT_Y, right, template.HEIGHT + template.IMPLANT_OVERHANG)


# the input contact sits in the gap between the two devices, which must fit it at any contact count
NMOS_TOP = 1.43
PMOS_BOTTOM = PMOS_FLOOR

COLUMN_PITCH = rules.LICON_SIZE + 2 * rules.LICON_GATE_SPACE + GATE_LENGTH


@dataclasses.dataclass
class Stage:
    input_x: float
    input_box: tuple
    output_boxes: list
    gates: list
    right: float


def inverter(cell, nmos_width, pmos_width, fingers=1, left=template.DIFF_SIDE_MARGIN):
    """One stage of fingers between diffusion columns: sources on the even columns run to the rails, drains on
    the odd ones are joined on li1, and the input contact sits in the gap on the left."""
    nmos = (template.snap(NMOS_TOP - nmos_width), NMOS_TOP)
    pmos = (PMOS_BOTTOM, template.snap(PMOS_BOTTOM + pmos_width))
    endcap = rules.POLY_ENDCAP
    if nmos[0] - endcap < template.DIFF_SIDE_MARGIN or pmos[1] + endcap > template.HEIGHT - template.DIFF_SIDE_MARGIN:
        raise ValueError(f"devices of {nmos_width} and {pmos_width} um do not fit the row")

    # input contact, clear of the neighbour's npc
    half = rules.LICON_SIZE / 2
    npc = rules.POLY_LICON_NPC_ENCLOSURE
    contact_left = max(left + npc, NPC_SIDE_MARGIN + npc)
    input_x = template.snap(contact_left + half)

    # diffusion columns
    diff_left = left
    columns = [template.snap(diff_left + rules.LICON_DIFF_ENCLOSURE_END + half + index * COLUMN_PITCH)
               for index in range(fingers + 1)]
    diff_right = template.snap(columns[-1] + half + rules.LICON_DIFF_ENCLOSURE_END)
    for bottom, top in (nmos, pmos):
        box(cell, layers.DIFF, diff_left, bottom, diff_right, top)

    # source and drain contacts
    contacts = [(column_contacts(cell, x, *nmos), column_contacts(cell, x, *pmos)) for x in columns]
    source_top = max(n[1] for n, p in contacts[::2])
    source_bottom = min(p[0] for n, p in contacts[::2])
    input_y = template.snap((source_top + source_bottom) / 2)
    pad_bottom = template.snap(input_y - half - rules.LICON_LI_ENCLOSURE_END)
    pad_top = template.snap(input_y + half + rules.LICON_LI_ENCLOSURE_END)
    if pad_bottom - source_top < rules.LI_SPACE or source_bottom - pad_top < rules.LI_SPACE:
        raise ValueError("the input contact does not fit between the sources")

    # gates and the poly bar to the input contact
    gates = []
    for index in range(fingers):
        gate_left = template.snap(columns[index] + half + rules.LICON_GATE_SPACE)
        gates.append(gate_left)
        box(cell, layers.POLY, gate_left, nmos[0] - endcap, gate_left + GATE_LENGTH, pmos[1] + endcap)
    box(cell, layers.POLY, input_x - half - rules.LICON_POLY_ENCLOSURE_END, input_y - half - rules.LICON_POLY_ENCLOSURE,
             gates[-1] + GATE_LENGTH, input_y + half + rules.LICON_POLY_ENCLOSURE)
    square(cell, layers.LICON, input_x, input_y, rules.LICON_SIZE)
    box(cell, layers.NPC, input_x - half - npc, input_y - half - npc, input_x + half + npc, input_y + half + npc)
    track = template.li_track(math.floor((input_x - template.LI_TRACK_OFFSET) / template.LI_TRACK_PITCH + 1e-9))
    input_box = (template.snap(min(input_x, track) - half), pad_bottom, template.snap(input_x + half), pad_top)
    box(cell, layers.LI1, *input_box)

    # sources to the rails, drains joined across the gap
    output_boxes = []
    for index, (x, ((n_bottom, n_top), (p_bottom, p_top))) in enumerate(zip(columns, contacts)):
        low, high = x - half, x + half
        if index % 2 == 0:
            box(cell, layers.LI1, low, template.VGND_Y, high, n_top)
            box(cell, layers.LI1, low, p_bottom, high, template.VPWR_Y)
        else:
            output_boxes.append((low, n_bottom, high, p_top))
    if len(output_boxes) > 1:
        output_boxes.append((output_boxes[0][0], pad_bottom, output_boxes[-1][2], pad_top))
    for shape in output_boxes:
        box(cell, layers.LI1, *shape)

    return Stage(input_x, input_box, output_boxes, gates, diff_right)


def contact_rows(bottom, top):
    """Centres of the contacts that fit in a column of diffusion from bottom to top."""
    usable = top - bottom - 2 * rules.LICON_DIFF_ENCLOSURE
    count = math.floor((usable - rules.LICON_SIZE) / rules.LICON_PITCH + 1e-9) + 1
    if count < 1:
        raise ValueError(f"no contact fits in diffusion {top - bottom:.3f} um wide")
    first = (bottom + top) / 2 - (count - 1) * rules.LICON_PITCH / 2
    return [template.snap(first + index * rules.LICON_PITCH) for index in range(count)]


def column_contacts(cell, x, bottom, top):
    centres = contact_rows(bottom, top)
    for y in centres:
        square(cell, layers.LICON, x, y, rules.LICON_SIZE)
    half = rules.LICON_SIZE / 2
    return centres[0] - half - rules.LICON_LI_ENCLOSURE_END, centres[-1] + half + rules.LICON_LI_ENCLOSURE_END


def pin_label(cell, name, boxes, x, y):
    if not any(box[0] <= x <= box[2] and box[1] <= y <= box[3] for box in boxes):
        raise ValueError(f"the {name} label at ({x}, {y}) misses its li1 shape")
    for shape in boxes:
        box(cell, layers.LI1_PIN, *shape)
    label(cell, layers.LI1, name, x, y)


def nearest_track(x):
    return template.li_track(round((x - template.LI_TRACK_OFFSET) / template.LI_TRACK_PITCH))


def poly_contact(cell, x, y, flat=True):
    """A licon on its poly and li1 pads; a flat pad takes the long enclosures left and right, a tall one above
    and below. Returns the li1 pad."""
    square(cell, layers.LICON, x, y, rules.LICON_SIZE)
    long_poly = HALF + rules.LICON_POLY_ENCLOSURE_END
    short_poly = HALF + rules.LICON_POLY_ENCLOSURE
    long_li = HALF + rules.LICON_LI_PAD_ENCLOSURE_END
    if flat:
        box(cell, layers.POLY, x - long_poly, y - short_poly, x + long_poly, y + short_poly)
        pad = (x - long_li, y - HALF, x + long_li, y + HALF)
    else:
        box(cell, layers.POLY, x - short_poly, y - long_poly, x + short_poly, y + long_poly)
        pad = (x - HALF, y - long_li, x + HALF, y + long_li)
    pad = tuple(template.snap(value) for value in pad)
    box(cell, layers.LI1, *pad)
    return pad


def npc_over(cell, centres):
    reach = HALF + rules.POLY_LICON_NPC_ENCLOSURE
    xs = [x for x, _ in centres]
    ys = [y for _, y in centres]
    box(cell, layers.NPC, min(xs) - reach, min(ys) - reach, max(xs) + reach, max(ys) + reach)


def mcon(cell, x, y):
    square(cell, layers.MCON, x, y, rules.MCON_SIZE)


def around(box, x, y):
    """The box grown to hold a label's li1 strip at (x, y)."""
    return (template.snap(min(box[0], x - HALF)), template.snap(min(box[1], y - HALF)),
            template.snap(max(box[2], x + HALF)), template.snap(max(box[3], y + HALF)))


def nearest_row(y):
    return template.h_track(round((y - template.H_TRACK_OFFSET) / template.TRACK))


def write(cell, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.clear_cells()
    options.add_cell(cell.cell_index())
    cell.layout().write(str(path), options)


# poly keeps half of its spacing from the side edges, as npc does
POLY_SIDE_MARGIN = rules.POLY_SPACE / 2


@dataclasses.dataclass
class CrossDevice:
    x: float
    drain_top: float
    pad: tuple
    diff_right: float
    poly_right: float


def pfet_across(cell, left, width, length, contact, flat=True):
    """A pfet whose gate lies across the row: diffusion from left, width wide, from the pmos floor up, with the
    drain contact at the bottom and the source contact at the top, which runs on li1 to VPWR. The gate poly turns
    down on the left, clear of the diffusion, to the poly contact at contact (below the nwell). The caller runs
    the drain's li1 down from drain_top."""
    if width < rules.LICON_SIZE + 2 * rules.LICON_DIFF_ENCLOSURE:
        raise ValueError(f"no contact fits across a pfet {width} um wide")
    bottom = PMOS_FLOOR
    drain_y = template.snap(bottom + rules.LICON_DIFF_ENCLOSURE_END + HALF)
    gate_bottom = template.snap(drain_y + HALF + rules.LICON_GATE_SPACE)
    gate_top = template.snap(gate_bottom + length)
    source_y = template.snap(gate_top + rules.LICON_GATE_SPACE + HALF)
    top = template.snap(source_y + HALF + rules.LICON_DIFF_ENCLOSURE_END)
    if top > template.HEIGHT - template.DIFF_SIDE_MARGIN:
        raise ValueError(f"a pfet of L {length} um across the row does not fit it")
    if gate_bottom - bottom < rules.DIFF_POLY_EXTENSION:
        raise ValueError("the drain is shorter than poly.7")
    right = template.snap(left + width)
    x = template.snap(left + width / 2)
    box(cell, layers.DIFF, left, bottom, right, top)

    # gate, and its tail down the left side to the contact
    tail_right = template.snap(left - rules.POLY_DIFF_SPACE)
    tail_left = template.snap(tail_right - GATE_LENGTH)
    poly_right = template.snap(right + rules.POLY_ENDCAP)
    contact_x, contact_y = contact
    if contact_y + HALF + rules.POLY_LICON_PDIFF_SPACE > bottom:
        raise ValueError("the gate contact is nearer the pfet's diffusion than licon.9")

    # the tail runs to the bottom of the contact's poly, since a corner of the poly pad beside the tail's end
    # would leave a diagonal neck under poly.1a
    across = HALF + (rules.LICON_POLY_ENCLOSURE_END if flat else rules.LICON_POLY_ENCLOSURE)
    down = HALF + (rules.LICON_POLY_ENCLOSURE if flat else rules.LICON_POLY_ENCLOSURE_END)
    if contact_x - across > tail_right or contact_x + across < tail_left:
        raise ValueError("the gate contact's poly misses the gate's tail")
    box(cell, layers.POLY, tail_left, gate_bottom, poly_right, gate_top)
    box(cell, layers.POLY, tail_left, template.snap(contact_y - down), tail_right, gate_bottom)
    pad = poly_contact(cell, contact_x, contact_y, flat)

    # source up to VPWR
    for y in (drain_y, source_y):
        square(cell, layers.LICON, x, y, rules.LICON_SIZE)
    box(cell, layers.LI1, x - HALF, template.snap(source_y - HALF - rules.LICON_LI_ENCLOSURE_END), x + HALF,
        template.VPWR_Y)
    drain_top = template.snap(drain_y + HALF + rules.LICON_LI_ENCLOSURE_END)
    return CrossDevice(x, drain_top, pad, right, poly_right)


# vias and met1 landings of the slices' routing

LANDING_WIDTH = round(rules.VIA_SIZE + 2 * rules.VIA_MET1_ENCLOSURE_END, 3)
LANDING_HEIGHT = round(rules.VIA_SIZE + 2 * rules.VIA_MET1_ENCLOSURE, 3)

STRAP_WIDTH = round(max(rules.VIA2_SIZE + 2 * rules.VIA2_MET2_ENCLOSURE, rules.VIA_SIZE + 2 * rules.VIA_MET2_ENCLOSURE), 3)
M3_LINE = round(rules.VIA2_SIZE + 2 * rules.VIA2_MET3_ENCLOSURE, 3)


def mcon_pad(cell, x, y):
    square(cell, layers.MCON, x, y, rules.MCON_SIZE)
    return box(cell, layers.MET1, x - LANDING_WIDTH / 2, y - LANDING_HEIGHT / 2, x + LANDING_WIDTH / 2,
                    y + LANDING_HEIGHT / 2)

def via1(cell, x, y):
    square(cell, layers.VIA, x, y, rules.VIA_SIZE)
    box(cell, layers.MET1, x - LANDING_WIDTH / 2, y - LANDING_HEIGHT / 2, x + LANDING_WIDTH / 2,
             y + LANDING_HEIGHT / 2)

def via2(cell, x, y):
    square(cell, layers.VIA2, x, y, rules.VIA2_SIZE)
    reach = rules.VIA2_SIZE / 2 + rules.VIA2_MET2_ENCLOSURE_END
    box(cell, layers.MET2, x - STRAP_WIDTH / 2, y - reach, x + STRAP_WIDTH / 2, y + reach)
    square(cell, layers.MET3, x, y, M3_LINE)

def met2_column(cell, x, low, high):
    reach = rules.VIA2_SIZE / 2 + rules.VIA2_MET2_ENCLOSURE_END
    box(cell, layers.MET2, x - STRAP_WIDTH / 2, low - reach, x + STRAP_WIDTH / 2, high + reach)

def wire(cell, points):
    """One met1 box over the landings at points."""
    xs = [x for x, _ in points]
    ys = [y for _, y in points]
    return box(cell, layers.MET1, min(xs) - LANDING_WIDTH / 2, min(ys) - LANDING_HEIGHT / 2,
                    max(xs) + LANDING_WIDTH / 2, max(ys) + LANDING_HEIGHT / 2)
