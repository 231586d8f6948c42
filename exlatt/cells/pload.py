"""Always-on pull-up of a pseudo-NMOS gate: one high-threshold pfet from VPWR to X, its gate on VGND."""

import math

from exlatt import draw, layers, rules, template

HALF = draw.HALF
GATE_LENGTH = draw.GATE_LENGTH

WIDTH = 0.42
LENGTH = 0.85


def pload_1(layout):
    cell = layout.create_cell("xl_pload_1")

    # the pfet stands across the row, so that its long gate costs height rather than width; the drain column
    # sits on an li1 track, and the gate's tail on the left leaves room for its contact's npc
    tail_offset = rules.POLY_DIFF_SPACE + GATE_LENGTH / 2
    least_left = max(draw.NPC_SIDE_MARGIN + rules.POLY_LICON_NPC_ENCLOSURE + HALF + tail_offset,
                     draw.POLY_SIDE_MARGIN + rules.POLY_DIFF_SPACE + GATE_LENGTH,
                     template.DIFF_SIDE_MARGIN)
    track = math.ceil((least_left + WIDTH / 2 - template.LI_TRACK_OFFSET) / template.LI_TRACK_PITCH - 1e-6)
    left = template.snap(template.li_track(track) - WIDTH / 2)
    pin_y = template.h_track(4)
    contact = (template.snap(left - tail_offset), pin_y)
    device = draw.pfet_across(cell, left, WIDTH, LENGTH, contact, flat=False)
    width = template.snap(template.SITE_WIDTH * math.ceil(
        max(device.poly_right + draw.POLY_SIDE_MARGIN, device.diff_right + template.DIFF_SIDE_MARGIN)
        / template.SITE_WIDTH - 1e-6))
    draw.row_frame(cell, width)
    draw.hvtp(cell, 0, width)
    draw.npc_over(cell, [contact])

    # gate down to VGND
    draw.box(cell, layers.LI1, device.pad[0], template.VGND_Y, device.pad[2], device.pad[3])

    # X: the drain down to the pin row
    x_box = (device.x - HALF, pin_y - HALF, device.x + HALF, device.drain_top)
    draw.box(cell, layers.LI1, *x_box)
    draw.pin_label(cell, "X", [x_box], draw.nearest_track(device.x), pin_y)
    return cell
