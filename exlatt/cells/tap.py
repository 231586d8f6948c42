"""Well and substrate tap of the row."""

from exlatt import draw, layers, rules, template

# rail strips keep the row's own implant, so that rows sharing a rail never overlap nsdm and psdm
STRIP = 0.19
CONTACTS = 2


def tap_column(cell, x, bottom):
    enclosure = rules.LICON_TAP_ENCLOSURE_END
    height = 2 * enclosure + CONTACTS * rules.LICON_SIZE + (CONTACTS - 1) * rules.LICON_SPACE
    top = template.snap(bottom + height)
    draw.box(cell, layers.TAP, template.DIFF_SIDE_MARGIN, bottom, template.SITE_WIDTH - template.DIFF_SIDE_MARGIN, top)
    half = rules.LICON_SIZE / 2
    centres = [template.snap(bottom + enclosure + half + index * rules.LICON_PITCH) for index in range(CONTACTS)]
    for y in centres:
        draw.square(cell, layers.LICON, x, y, rules.LICON_SIZE)
    return top, centres[0] - half - rules.LICON_LI_ENCLOSURE_END, centres[-1] + half + rules.LICON_LI_ENCLOSURE_END


def build(layout):
    cell = layout.create_cell("xl_tap")
    width = template.SITE_WIDTH
    height = template.HEIGHT
    draw.row_frame(cell, width, implants=False)
    x = template.li_track(0)
    low, high = x - rules.LICON_SIZE / 2, x + rules.LICON_SIZE / 2

    # ptap on VGND
    ptap_bottom = template.snap(template.VGND_Y + STRIP + rules.DIFF_IMPLANT_ENCLOSURE)
    ptap_top, _, li_top = tap_column(cell, x, ptap_bottom)
    draw.box(cell, layers.LI1, low, template.VGND_Y, high, li_top)

    # ntap on VPWR
    ntap_bottom = template.snap(height - STRIP - rules.DIFF_IMPLANT_ENCLOSURE - (ptap_top - ptap_bottom))
    if ntap_bottom < template.NWELL_Y + rules.NTAP_NWELL_ENCLOSURE:
        raise ValueError("the ntap leaves the nwell")
    _, li_bottom, _ = tap_column(cell, x, ntap_bottom)
    draw.box(cell, layers.LI1, low, li_bottom, high, template.VPWR_Y)

    # implants: the ntap's nsdm runs down to meet the row's nsdm beside the cell
    psdm_top = template.snap(ptap_top + rules.DIFF_IMPLANT_ENCLOSURE)
    draw.box(cell, layers.NSDM, 0, template.VGND_Y - template.IMPLANT_OVERHANG, width, template.VGND_Y + STRIP)
    draw.box(cell, layers.PSDM, 0, template.VGND_Y + STRIP, width, psdm_top)
    draw.box(cell, layers.NSDM, 0, psdm_top, width, height - STRIP)
    draw.box(cell, layers.PSDM, 0, height - STRIP, width, height + template.IMPLANT_OVERHANG)
    return cell
