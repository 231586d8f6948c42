"""xl_switch4: one switch with its arms brought out to metal pins, and a ptap strip on VGND."""

import klayout.db as db

from exlatt import draw, layers, template
from exlatt.pcells import switch4

NAME = "xl_switch4"
WIDTH = 0.42
LENGTH = 0.15

CONTACT = 0.17
CONTACT_TO_GATE = 0.055
DIFF_ENCLOSURE = 0.04
LI_ENCLOSURE_END = 0.085
M1_ENCLOSURE = 0.03
M1_ENCLOSURE_END = 0.06
TAP_ENCLOSURE_END = 0.12

# the switch centre sits on a met1 track crossing, so every arm pin lands on one
CENTRE_X = template.m1_v_track(2)
CENTRE_Y = template.h_track(4)
CELL_WIDTH = 5 * template.TRACK
CELL_HEIGHT = 7 * template.TRACK

TAP_BOTTOM = switch4.IMPLANT_ENCLOSURE
TAP_HEIGHT = CONTACT + 2 * DIFF_ENCLOSURE
# mcon spacing (ct.2, 0.19 um) sets the contact pitch along the strip
TAP_CONTACT_PITCH = 0.36
TAP_CONTACTS_X = [CENTRE_X + index * TAP_CONTACT_PITCH for index in (-1, 0, 1)]


def arm_reach():
    """Arm length from the centre: the ring, licon.11 to the gate, the contact and licon.5a at the end."""
    return template.snap(switch4.ring_outer(WIDTH, LENGTH) + CONTACT_TO_GATE + CONTACT + DIFF_ENCLOSURE)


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
    offset = reach - DIFF_ENCLOSURE - CONTACT / 2
    half = CONTACT / 2
    for name, (dx, dy) in (("N", (0, 1)), ("E", (1, 0)), ("S", (0, -1)), ("W", (-1, 0))):
        x, y = CENTRE_X + dx * offset, CENTRE_Y + dy * offset
        draw.square(cell, layers.LICON, x, y, CONTACT)
        draw.square(cell, layers.MCON, x, y, CONTACT)
        if dx:
            draw.box(cell, layers.LI1, x - half - LI_ENCLOSURE_END, y - half, x + half + LI_ENCLOSURE_END, y + half)
            inner = x - dx * (half + M1_ENCLOSURE_END)
            outer = 0 if dx < 0 else CELL_WIDTH
            metal = (min(inner, outer), y - half - M1_ENCLOSURE, max(inner, outer), y + half + M1_ENCLOSURE)
            at = (CENTRE_X + dx * 2 * template.TRACK, y)
        else:
            draw.box(cell, layers.LI1, x - half, y - half - LI_ENCLOSURE_END, x + half, y + half + LI_ENCLOSURE_END)
            track_y = CENTRE_Y + dy * 2 * template.TRACK
            inner = y - dy * (half + M1_ENCLOSURE_END)
            outer = CELL_HEIGHT if dy > 0 else track_y - 2 * M1_ENCLOSURE_END
            metal = (x - half - M1_ENCLOSURE, min(inner, outer), x + half + M1_ENCLOSURE, max(inner, outer))
            at = (x, track_y)
        pin_box(cell, layers.MET1, name, metal, at)

    # gate pin on the corner pad
    contact = shapes[layers.LICON][0].moved(db.DVector(CENTRE_X, CENTRE_Y))
    draw.box(cell, layers.MCON, contact.left, contact.bottom, contact.right, contact.top)
    gate_at = (CENTRE_X + template.TRACK, CENTRE_Y + template.TRACK)
    metal = (min(contact.left - M1_ENCLOSURE, gate_at[0] - M1_ENCLOSURE_END),
             min(contact.bottom - M1_ENCLOSURE, gate_at[1] - M1_ENCLOSURE_END),
             contact.right + M1_ENCLOSURE_END, contact.top + M1_ENCLOSURE)
    pin_box(cell, layers.MET1, "G", metal, gate_at)

    # ptap strip on VGND
    left = TAP_CONTACTS_X[0] - half - TAP_ENCLOSURE_END
    right = TAP_CONTACTS_X[-1] + half + TAP_ENCLOSURE_END
    top = TAP_BOTTOM + TAP_HEIGHT
    middle = (TAP_BOTTOM + top) / 2
    draw.box(cell, layers.TAP, left, TAP_BOTTOM, right, top)
    draw.box(cell, layers.PSDM, 0, 0, CELL_WIDTH, top + switch4.IMPLANT_ENCLOSURE)
    for x in TAP_CONTACTS_X:
        draw.square(cell, layers.LICON, x, middle, CONTACT)
        draw.square(cell, layers.MCON, x, middle, CONTACT)
    draw.box(cell, layers.LI1, TAP_CONTACTS_X[0] - half - LI_ENCLOSURE_END, middle - half,
             TAP_CONTACTS_X[-1] + half + LI_ENCLOSURE_END, middle + half)
    rail = (0, middle - half - M1_ENCLOSURE_END, CELL_WIDTH, middle + half + M1_ENCLOSURE_END)
    pin_box(cell, layers.MET1, "VGND", rail, (CENTRE_X, template.h_track(0)))
    return cell
