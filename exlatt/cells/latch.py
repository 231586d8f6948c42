"""Latches of the 12-track row."""

import math

from exlatt import draw, layers, rules, template

HALF = draw.HALF
GATE_LENGTH = draw.GATE_LENGTH

INNER_NMOS = 0.42
INNER_PMOS = 0.64
OUTPUT_NMOS = 0.65
OUTPUT_PMOS = 1.0

ENDCAP = rules.POLY_ENDCAP

# poly pads of the contacts between the devices are wide and flat, with the long enclosure left and right
PAD_WIDTH = rules.LICON_SIZE + 2 * rules.LICON_POLY_ENCLOSURE_END
PAD_HEIGHT = rules.LICON_SIZE + 2 * rules.LICON_POLY_ENCLOSURE

NMOS_CEILING = template.NWELL_Y - rules.NDIFF_NWELL_SPACE


def strip(left, pattern):
    """Contact centres (c) and gate left edges (g) along a strip of diffusion from left, and the strip's right end.
    A strip starts and ends on a contact."""
    places = []
    edge = left
    previous = None
    for token in pattern:
        if token == "c":
            gap = rules.LICON_DIFF_ENCLOSURE_END if previous is None else rules.LICON_GATE_SPACE
            places.append(template.snap(edge + gap + HALF))
            edge = places[-1] + HALF
        else:
            gap = rules.LICON_GATE_SPACE if previous == "c" else rules.POLY_SPACE
            places.append(template.snap(edge + gap))
            edge = places[-1] + GATE_LENGTH
        previous = token
    return places, template.snap(edge + rules.LICON_DIFF_ENCLOSURE_END)


def latq_1(layout):
    cell = layout.create_cell("xl_latq_1")

    # columns: the GB inverter, both clocked inverters and the storage inverter share one strip, and the output
    # inverter has its own
    left_places, left_end = strip(template.DIFF_SIDE_MARGIN, "cgcggcggcgc")
    (gb_x, g_gate, supply_x, data_gate, data_clock, m_x, hold_clock, hold_gate, store_supply_x, store_gate,
     n_x) = left_places
    right_start = template.snap(left_end + rules.DIFF_SPACE)
    (out_supply_x, out_gate, q_x), right_end = strip(right_start, "cgc")
    width = template.SITE_WIDTH * math.ceil((right_end + template.DIFF_SIDE_MARGIN) / template.SITE_WIDTH - 1e-6)
    width = template.snap(width)
    draw.row_frame(cell, width)
    draw.hvtp(cell, 0, width)

    # G contact below the nmos, clear of a neighbour's npc
    g_x = template.snap(draw.NPC_SIDE_MARGIN + rules.POLY_LICON_NPC_ENCLOSURE + HALF)
    g_y = template.h_track(1)
    g_pad = draw.poly_contact(cell, g_x, g_y, flat=False)
    g_pin = draw.around(g_pad, template.li_track(0), g_y)
    draw.box(cell, layers.LI1, *g_pin)

    # rows, from the bottom up
    gb_li_bottom = g_pin[3] + rules.LI_SPACE
    nmos_bottom = max(gb_li_bottom + rules.LICON_LI_ENCLOSURE_END + HALF - INNER_NMOS / 2,
                      g_y + HALF + rules.POLY_LICON_DIFF_SPACE)
    nmos_bottom = template.snap(math.ceil(nmos_bottom / template.GRID - 1e-6) * template.GRID)
    nmos_top = template.snap(nmos_bottom + INNER_NMOS)
    low_row = template.snap(nmos_top + ENDCAP + rules.POLY_SPACE + PAD_HEIGHT / 2)
    high_row = template.snap(low_row + PAD_HEIGHT + rules.POLY_SPACE)
    pmos_bottom = template.snap(max(high_row + PAD_HEIGHT / 2 + rules.POLY_SPACE + ENDCAP, draw.PMOS_FLOOR))
    pmos_top = template.snap(pmos_bottom + INNER_PMOS)
    low_bar = template.snap(nmos_bottom - ENDCAP - rules.POLY_SPACE - GATE_LENGTH)
    high_bar = template.snap(pmos_top + ENDCAP + rules.POLY_SPACE)
    out_nmos_top = template.snap(nmos_bottom + OUTPUT_NMOS)
    out_pmos_bottom = template.snap(pmos_top - OUTPUT_PMOS)
    if low_bar < template.DIFF_SIDE_MARGIN or high_bar + GATE_LENGTH > template.HEIGHT - template.DIFF_SIDE_MARGIN:
        raise ValueError("the G poly does not fit around the devices")
    if out_nmos_top > NMOS_CEILING or out_pmos_bottom < draw.PMOS_FLOOR:
        raise ValueError("the output devices do not fit the row")

    # diffusion
    for start, end, nmos, pmos in ((template.DIFF_SIDE_MARGIN, left_end, nmos_top, pmos_bottom),
                                   (right_start, right_end, out_nmos_top, out_pmos_bottom)):
        draw.box(cell, layers.DIFF, start, nmos_bottom, end, nmos)
        draw.box(cell, layers.DIFF, start, pmos, end, pmos_top)

    # source and drain contacts
    def contacts(x, out=False):
        return (draw.column_contacts(cell, x, nmos_bottom, out_nmos_top if out else nmos_top),
                draw.column_contacts(cell, x, out_pmos_bottom if out else pmos_bottom, pmos_top))

    for x, out in ((supply_x, False), (store_supply_x, False), (out_supply_x, True)):
        (_, n_top), (p_bottom, _) = contacts(x, out)
        draw.box(cell, layers.LI1, x - HALF, template.VGND_Y, x + HALF, n_top)
        draw.box(cell, layers.LI1, x - HALF, p_bottom, x + HALF, template.VPWR_Y)
    columns = {}
    for name, x, out in (("GB", gb_x, False), ("N", n_x, False), ("Q", q_x, True)):
        (n_bottom, _), (_, p_top) = contacts(x, out)
        columns[name] = (x - HALF, n_bottom, x + HALF, p_top)
        draw.box(cell, layers.LI1, *columns[name])
    m_nmos, m_pmos = contacts(m_x)
    for bottom, top in (m_nmos, m_pmos):
        draw.box(cell, layers.LI1, m_x - HALF, bottom, m_x + HALF, top)

    # gates; G reaches the data clock below the nmos and the hold clock above the pmos
    gate_bottom = nmos_bottom - ENDCAP
    gate_top = pmos_top + ENDCAP
    low_pad_top = low_row + PAD_HEIGHT / 2
    high_pad_bottom = high_row - PAD_HEIGHT / 2
    for x, bottom, top in ((g_gate, low_bar, high_bar + GATE_LENGTH),
                           (data_gate, gate_bottom, gate_top),
                           (data_clock, low_bar, nmos_top + ENDCAP),
                           (data_clock, high_pad_bottom, gate_top),
                           (hold_clock, gate_bottom, low_pad_top),
                           (hold_clock, pmos_bottom - ENDCAP, high_bar + GATE_LENGTH),
                           (hold_gate, gate_bottom, gate_top),
                           (store_gate, gate_bottom, gate_top),
                           (out_gate, gate_bottom, gate_top)):
        draw.box(cell, layers.POLY, x, template.snap(bottom), x + GATE_LENGTH, template.snap(top))
    draw.box(cell, layers.POLY, g_x - HALF - rules.LICON_POLY_ENCLOSURE, low_bar, data_clock + GATE_LENGTH,
             low_bar + GATE_LENGTH)
    draw.box(cell, layers.POLY, g_gate, high_bar, hold_clock + GATE_LENGTH, high_bar + GATE_LENGTH)

    # contacts between the devices: each pad reaches into the gap where its neighbour column is cut
    reach = PAD_WIDTH / 2
    d_contact = (template.snap(data_gate + reach), low_row)
    gb_low_contact = (template.snap(hold_clock + GATE_LENGTH - reach), low_row)
    gb_high_contact = (template.snap(data_clock + reach), high_row)
    n_contact = (template.snap(hold_gate + GATE_LENGTH - reach), high_row)
    d_pad = draw.poly_contact(cell, *d_contact)
    gb_low_pad = draw.poly_contact(cell, *gb_low_contact)
    gb_high_pad = draw.poly_contact(cell, *gb_high_contact)
    n_pad = draw.poly_contact(cell, *n_contact)
    draw.npc_over(cell, [d_contact, gb_low_contact, gb_high_contact, n_contact])
    draw.npc_over(cell, [(g_x, g_y)])

    # GB: both clock pads, up the middle of the M column, and across to the inverter's drain
    draw.box(cell, layers.LI1, m_x - HALF, gb_low_pad[1], m_x + HALF, gb_high_pad[3])
    draw.box(cell, layers.LI1, gb_x - HALF, gb_high_pad[1], gb_high_pad[0], gb_high_pad[3])

    # N: feedback pad across to the storage drain
    draw.box(cell, layers.LI1, n_pad[2], n_pad[1], n_x + HALF, n_pad[3])

    # M: both gates share a poly bar over the diffusion break, with the contact where the storage drain leaves room
    m_y = draw.nearest_row((out_nmos_top + out_pmos_bottom) / 2)
    m_contact_x = template.snap(n_x + HALF + rules.LI_SPACE + HALF)
    if not (out_nmos_top + rules.POLY_LICON_DIFF_SPACE <= m_y - HALF
            and m_y + HALF + rules.POLY_LICON_DIFF_SPACE <= out_pmos_bottom):
        raise ValueError("the M contact does not fit between the output devices")
    draw.box(cell, layers.POLY, store_gate, m_y - GATE_LENGTH / 2, out_gate + GATE_LENGTH, m_y + GATE_LENGTH / 2)
    draw.poly_contact(cell, m_contact_x, m_y, flat=False)
    draw.npc_over(cell, [(m_contact_x, m_y)])

    # M on met1, from the drain contacts to the gate contact
    m_low = m_nmos[0] + rules.LICON_LI_ENCLOSURE_END + HALF
    m_high = m_pmos[0] + rules.LICON_LI_ENCLOSURE_END + HALF
    for x, y in ((m_x, m_low), (m_x, m_high), (m_contact_x, m_y)):
        draw.mcon(cell, x, y)
    side = HALF + rules.MCON_MET1_ENCLOSURE
    end = HALF + rules.MCON_MET1_ENCLOSURE_END
    draw.box(cell, layers.MET1, m_x - side, m_low - end, m_x + side, m_high + end)
    draw.box(cell, layers.MET1, m_x - side, m_y - side, m_contact_x + end, m_y + side)

    # pins
    draw.pin_label(cell, "G", [g_pin], template.li_track(0), g_y)
    # D takes the track left of its contact, since a via on the next one would crowd the met1 of M
    d_track = math.floor((d_contact[0] - template.LI_TRACK_OFFSET) / template.LI_TRACK_PITCH)
    d_label = (template.li_track(d_track), draw.nearest_row(low_row))
    d_pin = draw.around(d_pad, *d_label)
    draw.box(cell, layers.LI1, *d_pin)
    draw.pin_label(cell, "D", [d_pin], *d_label)
    q_label = (draw.nearest_track(q_x), m_y)
    q_pin = draw.around((q_x - HALF, m_y - HALF, q_x + HALF, m_y + HALF), *q_label)
    draw.box(cell, layers.LI1, *q_pin)
    draw.pin_label(cell, "Q", [columns["Q"], q_pin], *q_label)
    return cell
