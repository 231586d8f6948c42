"""Tie cells of the 12-track row, whose output touches only a drain."""

import math

from exlatt import draw, layers, rules, template

HALF = draw.HALF
GATE_LENGTH = draw.GATE_LENGTH

# output device and diode-connected device
TIEHI = {"nmos": 0.42, "pmos": 1.0}
TIELO = {"nmos": 0.65, "pmos": 0.48}


def tie(layout, name, pin, widths, diode):
    """One gate across both devices: sources on the left column to the rails, drains on the right. The diode's
    drain runs up or down its column to the gate contact; the other drain is the output."""
    cell = layout.create_cell(name)
    source_x = template.snap(template.DIFF_SIDE_MARGIN + rules.LICON_DIFF_ENCLOSURE_END + HALF)
    gate = template.snap(source_x + HALF + rules.LICON_GATE_SPACE)
    drain_x = template.snap(gate + GATE_LENGTH + rules.LICON_GATE_SPACE + HALF)
    diff_right = template.snap(drain_x + HALF + rules.LICON_DIFF_ENCLOSURE_END)
    width = template.snap(template.SITE_WIDTH
                          * math.ceil((diff_right + template.DIFF_SIDE_MARGIN) / template.SITE_WIDTH - 1e-6))
    draw.row_frame(cell, width)
    draw.hvtp(cell, 0, width)

    nmos = (template.snap(draw.NMOS_TOP - widths["nmos"]), draw.NMOS_TOP)
    pmos = (draw.PMOS_BOTTOM, template.snap(draw.PMOS_BOTTOM + widths["pmos"]))
    if (nmos[0] - rules.POLY_ENDCAP < template.DIFF_SIDE_MARGIN
            or pmos[1] + rules.POLY_ENDCAP > template.HEIGHT - template.DIFF_SIDE_MARGIN):
        raise ValueError(f"devices of {widths['nmos']} and {widths['pmos']} um do not fit the row")
    for bottom, top in (nmos, pmos):
        draw.box(cell, layers.DIFF, template.DIFF_SIDE_MARGIN, bottom, diff_right, top)
    draw.box(cell, layers.POLY, gate, template.snap(nmos[0] - rules.POLY_ENDCAP), gate + GATE_LENGTH,
             template.snap(pmos[1] + rules.POLY_ENDCAP))

    # sources to the rails
    (_, source_top), (source_bottom, _) = (draw.column_contacts(cell, source_x, *nmos),
                                           draw.column_contacts(cell, source_x, *pmos))
    draw.box(cell, layers.LI1, source_x - HALF, template.VGND_Y, source_x + HALF, source_top)
    draw.box(cell, layers.LI1, source_x - HALF, source_bottom, source_x + HALF, template.VPWR_Y)

    # gate contact on the diode's drain column, as near the diode as licon.14, or licon.9 on the pmos, allows
    n_drain = draw.column_contacts(cell, drain_x, *nmos)
    p_drain = draw.column_contacts(cell, drain_x, *pmos)
    if diode == "nmos":
        gate_y = template.snap(nmos[1] + rules.POLY_LICON_DIFF_SPACE + HALF)
    else:
        gate_y = template.snap(pmos[0] - rules.POLY_LICON_PDIFF_SPACE - HALF)
    pad = draw.poly_contact(cell, drain_x, gate_y)
    draw.npc_over(cell, [(drain_x, gate_y)])
    if diode == "nmos":
        diode_column, output_column = (n_drain[0], pad[3]), p_drain
    else:
        diode_column, output_column = (pad[1], p_drain[1]), n_drain
    draw.box(cell, layers.LI1, drain_x - HALF, diode_column[0], drain_x + HALF, diode_column[1])
    output = (drain_x - HALF, output_column[0], drain_x + HALF, output_column[1])
    draw.box(cell, layers.LI1, *output)

    label = (draw.nearest_track(drain_x), draw.nearest_row((output[1] + output[3]) / 2))
    output_pin = draw.around((drain_x - HALF, label[1] - HALF, drain_x + HALF, label[1] + HALF), *label)
    draw.box(cell, layers.LI1, *output_pin)
    draw.pin_label(cell, pin, [output, output_pin], *label)
    return cell


def tiehi(layout):
    return tie(layout, "xl_tiehi", "HI", TIEHI, "nmos")


def tielo(layout):
    return tie(layout, "xl_tielo", "LO", TIELO, "pmos")
