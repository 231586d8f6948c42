"""Two-input AND of the 12-track row."""

import math

from exlatt import draw, layers, rules, template

HALF = draw.HALF
GATE_LENGTH = draw.GATE_LENGTH
ENDCAP = rules.POLY_ENDCAP

NAND_NMOS = 0.42
NAND_PMOS = 0.64
OUTPUT_NMOS = 0.65
OUTPUT_PMOS = 1.0

PIN_Y = template.h_track(5)

# reach of a poly contact's pads from its centre, as draw.poly_contact draws them
LONG_POLY = HALF + rules.LICON_POLY_ENCLOSURE_END
SHORT_POLY = HALF + rules.LICON_POLY_ENCLOSURE
LONG_LI = HALF + rules.LICON_LI_PAD_ENCLOSURE_END


def and2_1(layout):
    """A NAND2 and an output inverter on one strip: the NAND's nmos runs N | A | B | VGND and its pmos
    VPWR | A | N | B | VPWR, so that the inverter shares the supply column on the right."""
    cell = layout.create_cell("xl_and2_1")

    # columns, left to right
    n_x = template.snap(template.DIFF_SIDE_MARGIN + rules.LICON_DIFF_ENCLOSURE_END + HALF)
    a_gate = template.snap(n_x + HALF + rules.LICON_GATE_SPACE)
    middle_x = template.snap(a_gate + GATE_LENGTH + rules.LICON_GATE_SPACE + HALF)
    b_gate = template.snap(middle_x + HALF + rules.LICON_GATE_SPACE)
    supply_x = template.snap(b_gate + GATE_LENGTH + rules.LICON_GATE_SPACE + HALF)

    # B's flat pad sits over the supply column; the output gate's tall pad, almost level with it, keeps poly
    # spacing from it, and X keeps li1 spacing from that pad
    b_x = supply_x
    out_x = template.snap(b_x + LONG_POLY + rules.POLY_SPACE + SHORT_POLY)
    out_gate = template.snap(out_x - GATE_LENGTH / 2)
    x_x = template.snap(max(out_gate + GATE_LENGTH + rules.LICON_GATE_SPACE + HALF, out_x + 2 * HALF + rules.LI_SPACE))
    diff_right = template.snap(x_x + HALF + rules.LICON_DIFF_ENCLOSURE_END)
    width = template.snap(template.SITE_WIDTH
                          * math.ceil((diff_right + template.DIFF_SIDE_MARGIN) / template.SITE_WIDTH - 1e-6))
    draw.row_frame(cell, width)
    draw.hvtp(cell, 0, width)

    # rows, from the pmos down: B's contact as near the pin row as the pmos allows, its pad grown to hold the
    # label, N below it across to the output gate's contact, whose licon sets the top of the nmos
    pmos_bottom = draw.PMOS_FLOOR
    b_y = template.snap(min(PIN_Y, pmos_bottom - rules.POLY_LICON_PDIFF_SPACE - HALF))
    b_label = (draw.nearest_track(b_x), PIN_Y)
    b_pin = draw.around((template.snap(b_x - LONG_LI), b_y - HALF, template.snap(b_x + LONG_LI), b_y + HALF), *b_label)
    out_y = template.snap(b_pin[1] - rules.LI_SPACE - HALF)
    nmos_top = template.snap(out_y - HALF - rules.POLY_LICON_DIFF_SPACE)
    nand_nmos = (template.snap(nmos_top - NAND_NMOS), nmos_top)
    out_nmos = (template.snap(nmos_top - OUTPUT_NMOS), nmos_top)
    nand_pmos = (pmos_bottom, template.snap(pmos_bottom + NAND_PMOS))
    out_pmos = (pmos_bottom, template.snap(pmos_bottom + OUTPUT_PMOS))
    if (out_nmos[0] - ENDCAP < template.DIFF_SIDE_MARGIN
            or out_pmos[1] + ENDCAP > template.HEIGHT - template.DIFF_SIDE_MARGIN):
        raise ValueError("the output devices do not fit the row")

    # diffusion, stepping at the supply column from the NAND's widths to the inverter's
    for nand, out in ((nand_nmos, out_nmos), (nand_pmos, out_pmos)):
        draw.box(cell, layers.DIFF, template.DIFF_SIDE_MARGIN, nand[0], supply_x, nand[1])
        draw.box(cell, layers.DIFF, supply_x, out[0], diff_right, out[1])

    # source and drain contacts; the supply column's lie where both widths hold them
    n_nmos = draw.column_contacts(cell, n_x, *nand_nmos)
    n_pmos = draw.column_contacts(cell, n_x, *nand_pmos)
    middle_pmos = draw.column_contacts(cell, middle_x, *nand_pmos)
    supply_nmos = draw.column_contacts(cell, supply_x, *nand_nmos)
    supply_pmos = draw.column_contacts(cell, supply_x, *nand_pmos)
    x_nmos = draw.column_contacts(cell, x_x, *out_nmos)
    x_pmos = draw.column_contacts(cell, x_x, *out_pmos)
    if template.snap(out_y - HALF - supply_nmos[1]) < rules.LI_SPACE:
        raise ValueError("the NAND's VGND contacts reach up to N")

    # supplies
    draw.box(cell, layers.LI1, supply_x - HALF, template.VGND_Y, supply_x + HALF, supply_nmos[1])
    for x, (bottom, _) in ((n_x, n_pmos), (supply_x, supply_pmos)):
        draw.box(cell, layers.LI1, x - HALF, bottom, x + HALF, template.VPWR_Y)

    # gates
    for x, nmos, pmos in ((a_gate, nand_nmos, nand_pmos), (b_gate, nand_nmos, nand_pmos),
                          (out_gate, out_nmos, out_pmos)):
        draw.box(cell, layers.POLY, x, template.snap(nmos[0] - ENDCAP), x + GATE_LENGTH,
                 template.snap(pmos[1] + ENDCAP))

    # A: a tall pad left of the N column, clear of a neighbour's npc, below the VPWR contacts
    a_x = template.snap(draw.NPC_SIDE_MARGIN + rules.POLY_LICON_NPC_ENCLOSURE + HALF)
    a_y = template.snap(min(PIN_Y, n_pmos[0] - rules.LI_SPACE - LONG_LI))
    a_pad = draw.poly_contact(cell, a_x, a_y, flat=False)
    draw.box(cell, layers.POLY, a_x, template.snap(a_y - SHORT_POLY), a_gate + GATE_LENGTH,
             template.snap(a_y + SHORT_POLY))
    draw.npc_over(cell, [(a_x, a_y)])

    # B and the output gate, under one npc, since theirs would stand closer than npc.2
    b_pad = draw.poly_contact(cell, b_x, b_y)
    draw.box(cell, layers.LI1, *b_pin)
    draw.box(cell, layers.POLY, b_gate, template.snap(b_y - SHORT_POLY), b_x, template.snap(b_y + SHORT_POLY))
    draw.poly_contact(cell, out_x, out_y, flat=False)
    draw.npc_over(cell, [(b_x, b_y), (out_x, out_y)])

    # N: the NAND's nmos drain across gate A on its contact row, up the middle column to the pmos drain, and
    # below B's pad across to the output gate's contact
    row = draw.contact_rows(*nand_nmos)[0]
    draw.box(cell, layers.LI1, n_x - HALF, n_nmos[0], n_x + HALF, n_nmos[1])
    draw.box(cell, layers.LI1, n_x - HALF, row - HALF, middle_x + HALF, row + HALF)
    draw.box(cell, layers.LI1, middle_x - HALF, row - HALF, middle_x + HALF, middle_pmos[1])
    draw.box(cell, layers.LI1, middle_x - HALF, out_y - HALF, out_x, out_y + HALF)

    # X
    x_column = (x_x - HALF, x_nmos[0], x_x + HALF, x_pmos[1])
    draw.box(cell, layers.LI1, *x_column)

    # pins
    a_label = (template.li_track(0), PIN_Y)
    a_pin = draw.around(a_pad, *a_label)
    draw.box(cell, layers.LI1, *a_pin)
    draw.pin_label(cell, "A", [a_pin], *a_label)
    draw.pin_label(cell, "B", [b_pin], *b_label)
    x_label = (draw.nearest_track(x_x), PIN_Y)
    x_pin = draw.around((x_x - HALF, PIN_Y - HALF, x_x + HALF, PIN_Y + HALF), *x_label)
    draw.box(cell, layers.LI1, *x_pin)
    draw.pin_label(cell, "X", [x_column, x_pin], *x_label)
    return cell
