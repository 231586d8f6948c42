"""Feet of the footed dynamic gate: one nfet on CLK from F to VGND."""

from exlatt import draw, layers, rules, template

HALF = draw.HALF
GATE_LENGTH = draw.GATE_LENGTH

FOOT_WIDTH = 1.0

# top of the diffusion as in xl_inv_1, so that the gate contact fits on the pin row below the nwell
DIFF_TOP = 1.43


def foot_x1(layout):
    cell = layout.create_cell("xl_foot_x1")
    width = 3 * template.SITE_WIDTH
    draw.row_frame(cell, width)

    # one strip: VGND, the CLK gate, F
    source_x = template.snap(template.DIFF_SIDE_MARGIN + rules.LICON_DIFF_ENCLOSURE_END + HALF)
    gate_left = template.snap(source_x + HALF + rules.LICON_GATE_SPACE)
    drain_x = template.snap(gate_left + GATE_LENGTH + rules.LICON_GATE_SPACE + HALF)
    diff_right = template.snap(drain_x + HALF + rules.LICON_DIFF_ENCLOSURE_END)
    bottom = template.snap(DIFF_TOP - FOOT_WIDTH)
    if bottom - rules.POLY_ENDCAP < template.DIFF_SIDE_MARGIN:
        raise ValueError(f"a foot of {FOOT_WIDTH} um does not fit below the gate contact")
    draw.box(cell, layers.DIFF, template.DIFF_SIDE_MARGIN, bottom, diff_right, DIFF_TOP)

    # source down to the rail
    _, source_top = draw.column_contacts(cell, source_x, bottom, DIFF_TOP)
    draw.box(cell, layers.LI1, source_x - HALF, template.VGND_Y, source_x + HALF, source_top)

    # gate contact on the pin row, its pad tall so that it keeps the li1 spacing to F
    pin_y = template.h_track(5)
    contact = (template.snap(draw.NPC_SIDE_MARGIN + rules.POLY_LICON_NPC_ENCLOSURE + HALF), pin_y)
    pad = draw.poly_contact(cell, *contact, flat=False)
    draw.npc_over(cell, [contact])
    draw.box(cell, layers.POLY, gate_left, template.snap(bottom - rules.POLY_ENDCAP), gate_left + GATE_LENGTH, pin_y)
    if pad[1] - source_top < rules.LI_SPACE:
        raise ValueError("the gate contact crowds the source column")

    # F: the drain column runs up past its pin row
    drain_bottom, _ = draw.column_contacts(cell, drain_x, bottom, DIFF_TOP)
    drain = (drain_x - HALF, drain_bottom, drain_x + HALF, pad[3])
    draw.box(cell, layers.LI1, *drain)
    if drain[0] - pad[2] < rules.LI_SPACE:
        raise ValueError("the gate contact crowds the drain column")

    # pins
    clock_label = (template.li_track(0), pin_y)
    clock_pin = draw.around(pad, *clock_label)
    draw.box(cell, layers.LI1, *clock_pin)
    draw.pin_label(cell, "CLK", [clock_pin], *clock_label)
    draw.pin_label(cell, "F", [drain], draw.nearest_track(drain_x), pin_y)
    return cell
