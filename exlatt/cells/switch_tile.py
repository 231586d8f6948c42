"""xl_switch4: one switch with its arms brought out to metal pins, and a ptap strip on VGND."""

import klayout.db as db

from exlatt import draw, layers, rules, template
from exlatt.pcells import switch4

NAME = "xl_switch4"
WIDTH = 0.42
LENGTH = 0.15

# the switch centre sits on a met1 track crossing, so every arm pin lands on one
CENTRE_X = template.m1_v_track(2)
CENTRE_Y = template.h_track(4)
CELL_WIDTH = 5 * template.TRACK
CELL_HEIGHT = 7 * template.TRACK

TAP_BOTTOM = rules.DIFF_IMPLANT_ENCLOSURE
TAP_HEIGHT = rules.LICON_SIZE + 2 * rules.LICON_DIFF_ENCLOSURE
# mcon spacing (ct.2) sets the contact pitch along the strip
TAP_CONTACT_PITCH = rules.MCON_SIZE + rules.MCON_SPACE
TAP_CONTACTS_X = [CENTRE_X + index * TAP_CONTACT_PITCH for index in (-1, 0, 1)]


def arm_reach():
    """Arm length from the centre: the ring, licon.11 to the gate, the contact and licon.5a at the end."""
    return template.snap(switch4.ring_outer(WIDTH, LENGTH) + rules.LICON_GATE_SPACE + rules.LICON_SIZE
                         + rules.LICON_DIFF_ENCLOSURE)


def pin_box(cell, spec, name, box, at):
    draw.box(cell, spec, *box)
    draw.box(cell, layers.PIN_OF[spec], *box)
    draw.label(cell, spec, name, *at)


def build(layout):
    cell = layout.create_cell(NAME)
    reach = arm_reach()
    draw.box(cell, layers.BOUNDARY, 0, 0, CELL_WIDTH, CELL_HEIGHT)

    # switch
    shapes = switch4.draw_switch4(cell, CENTRE_X, CENTRE_Y, WIDTH, LENGTH, (reach,) * 4)

    # arm contacts and pins
    offset = reach - rules.LICON_DIFF_ENCLOSURE - rules.LICON_SIZE / 2
    half = rules.LICON_SIZE / 2
    li_end = rules.LICON_LI_PAD_ENCLOSURE_END
    m1_side, m1_end = rules.MCON_MET1_ENCLOSURE, rules.MCON_MET1_ENCLOSURE_END
    for name, (dx, dy) in (("N", (0, 1)), ("E", (1, 0)), ("S", (0, -1)), ("W", (-1, 0))):
        x, y = CENTRE_X + dx * offset, CENTRE_Y + dy * offset
        draw.square(cell, layers.LICON, x, y, rules.LICON_SIZE)
        draw.square(cell, layers.MCON, x, y, rules.MCON_SIZE)
        if dx:
            draw.box(cell, layers.LI1, x - half - li_end, y - half, x + half + li_end, y + half)
            inner = x - dx * (half + m1_end)
            outer = 0 if dx < 0 else CELL_WIDTH
            metal = (min(inner, outer), y - half - m1_side, max(inner, outer), y + half + m1_side)
            at = (CENTRE_X + dx * 2 * template.TRACK, y)
        else:
            draw.box(cell, layers.LI1, x - half, y - half - li_end, x + half, y + half + li_end)
            track_y = CENTRE_Y + dy * 2 * template.TRACK
            inner = y - dy * (half + m1_end)
            outer = CELL_HEIGHT if dy > 0 else track_y - 2 * m1_end
            metal = (x - half - m1_side, min(inner, outer), x + half + m1_side, max(inner, outer))
            at = (x, track_y)
        pin_box(cell, layers.MET1, name, metal, at)

    # gate pin on the corner pad
    contact = shapes[layers.LICON][0].moved(db.DVector(CENTRE_X, CENTRE_Y))
    draw.box(cell, layers.MCON, contact.left, contact.bottom, contact.right, contact.top)
    gate_at = (CENTRE_X + template.TRACK, CENTRE_Y + template.TRACK)
    metal = (min(contact.left - m1_side, gate_at[0] - m1_end),
             min(contact.bottom - m1_side, gate_at[1] - m1_end),
             contact.right + m1_end, contact.top + m1_side)
    pin_box(cell, layers.MET1, "G", metal, gate_at)

    # ptap strip on VGND
    left = TAP_CONTACTS_X[0] - half - rules.LICON_TAP_ENCLOSURE_END
    right = TAP_CONTACTS_X[-1] + half + rules.LICON_TAP_ENCLOSURE_END
    top = TAP_BOTTOM + TAP_HEIGHT
    middle = (TAP_BOTTOM + top) / 2
    draw.box(cell, layers.TAP, left, TAP_BOTTOM, right, top)
    draw.box(cell, layers.PSDM, 0, 0, CELL_WIDTH, top + rules.DIFF_IMPLANT_ENCLOSURE)
    for x in TAP_CONTACTS_X:
        draw.square(cell, layers.LICON, x, middle, rules.LICON_SIZE)
        draw.square(cell, layers.MCON, x, middle, rules.MCON_SIZE)
    draw.box(cell, layers.LI1, TAP_CONTACTS_X[0] - half - li_end, middle - half,
             TAP_CONTACTS_X[-1] + half + li_end, middle + half)
    rail = (0, middle - half - m1_end, CELL_WIDTH, middle + half + m1_end)
    pin_box(cell, layers.MET1, "VGND", rail, (CENTRE_X, template.h_track(0)))
    return cell
