"""Inverters of the 12-track row."""

import dataclasses
import math

from exlatt import draw, layers, rules, template

GATE_LENGTH = draw.GATE_LENGTH

# the input contact sits in the gap between the two devices, which must fit it at any contact count
NMOS_TOP = 1.43
PMOS_BOTTOM = draw.PMOS_FLOOR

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
    contact_left = max(left + npc, draw.NPC_SIDE_MARGIN + npc)
    input_x = template.snap(contact_left + half)

    # diffusion columns
    diff_left = left
    columns = [template.snap(diff_left + rules.LICON_DIFF_ENCLOSURE_END + half + index * COLUMN_PITCH)
               for index in range(fingers + 1)]
    diff_right = template.snap(columns[-1] + half + rules.LICON_DIFF_ENCLOSURE_END)
    for bottom, top in (nmos, pmos):
        draw.box(cell, layers.DIFF, diff_left, bottom, diff_right, top)

    # source and drain contacts
    contacts = [(draw.column_contacts(cell, x, *nmos), draw.column_contacts(cell, x, *pmos)) for x in columns]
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
        draw.box(cell, layers.POLY, gate_left, nmos[0] - endcap, gate_left + GATE_LENGTH, pmos[1] + endcap)
    draw.box(cell, layers.POLY, input_x - half - rules.LICON_POLY_ENCLOSURE_END, input_y - half - rules.LICON_POLY_ENCLOSURE,
             gates[-1] + GATE_LENGTH, input_y + half + rules.LICON_POLY_ENCLOSURE)
    draw.square(cell, layers.LICON, input_x, input_y, rules.LICON_SIZE)
    draw.box(cell, layers.NPC, input_x - half - npc, input_y - half - npc, input_x + half + npc, input_y + half + npc)
    track = template.li_track(math.floor((input_x - template.LI_TRACK_OFFSET) / template.LI_TRACK_PITCH + 1e-9))
    input_box = (template.snap(min(input_x, track) - half), pad_bottom, template.snap(input_x + half), pad_top)
    draw.box(cell, layers.LI1, *input_box)

    # sources to the rails, drains joined across the gap
    output_boxes = []
    for index, (x, ((n_bottom, n_top), (p_bottom, p_top))) in enumerate(zip(columns, contacts)):
        low, high = x - half, x + half
        if index % 2 == 0:
            draw.box(cell, layers.LI1, low, template.VGND_Y, high, n_top)
            draw.box(cell, layers.LI1, low, p_bottom, high, template.VPWR_Y)
        else:
            output_boxes.append((low, n_bottom, high, p_top))
    if len(output_boxes) > 1:
        output_boxes.append((output_boxes[0][0], pad_bottom, output_boxes[-1][2], pad_top))
    for shape in output_boxes:
        draw.box(cell, layers.LI1, *shape)

    return Stage(input_x, input_box, output_boxes, gates, diff_right)


def inv_1(layout):
    cell = layout.create_cell("xl_inv_1")
    width = 3 * template.SITE_WIDTH
    draw.row_frame(cell, width)
    stage = inverter(cell, 0.65, 1.0)
    pin_y = template.h_track(5)
    draw.pin_label(cell, "A", [stage.input_box], template.li_track(0), pin_y)
    output = stage.output_boxes[0]
    draw.pin_label(cell, "Y", stage.output_boxes, draw.nearest_track((output[0] + output[2]) / 2), pin_y)
    return cell
