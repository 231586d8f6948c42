"""Heads of the footed dynamic gate: the precharge pfet on CLK and the keeper on KB, both from VPWR to X."""

import math

from exlatt import draw, layers, rules, template

HALF = draw.HALF
GATE_LENGTH = draw.GATE_LENGTH

PRECHARGE_WIDTH = 1.0
KEEPER_WIDTH = 0.42
KEEPER_LENGTH = 1.0

ENDCAP = rules.POLY_ENDCAP

# the x2 head's precharge is two fingers of PRECHARGE_WIDTH on one drain column, and its keeper stands across the row
FINGERS_X2 = 2
KEEPER_LENGTH_X2 = 0.85


def head_x1(layout):
    cell = layout.create_cell("xl_head_x1")

    # one strip: VPWR, the precharge gate, X, the keeper gate, VPWR
    supply_left = template.snap(template.DIFF_SIDE_MARGIN + rules.LICON_DIFF_ENCLOSURE_END + HALF)
    clock_gate = template.snap(supply_left + HALF + rules.LICON_GATE_SPACE)
    x_column = template.snap(clock_gate + GATE_LENGTH + rules.LICON_GATE_SPACE + HALF)

    # hvtp keeps its spacing to the plain precharge gate as well as its enclosure of the keeper gate. Its left
    # edge sits on a site boundary, since the rows above and below put theirs on every boundary, and an edge
    # between them would come under the hvtp spacing there
    clear = (clock_gate + GATE_LENGTH + rules.HVTP_GATE_SPACE) / template.SITE_WIDTH
    hvtp_left = template.snap(template.SITE_WIDTH * math.ceil(clear - 1e-6))
    keeper_gate = template.snap(max(x_column + HALF + rules.LICON_GATE_SPACE, hvtp_left + rules.HVTP_GATE_ENCLOSURE))
    keeper_end = template.snap(keeper_gate + KEEPER_LENGTH)
    supply_right = template.snap(keeper_end + rules.LICON_GATE_SPACE + HALF)
    diff_right = template.snap(supply_right + HALF + rules.LICON_DIFF_ENCLOSURE_END)
    width = template.snap(template.SITE_WIDTH * math.ceil((diff_right + template.DIFF_SIDE_MARGIN) / template.SITE_WIDTH - 1e-6))
    draw.row_frame(cell, width)

    # the precharge device is wide and the keeper narrow; the step sits right of the X contacts, clear of the
    # keeper poly's endcap
    bottom = draw.PMOS_FLOOR
    precharge_top = template.snap(bottom + PRECHARGE_WIDTH)
    keeper_top = template.snap(bottom + KEEPER_WIDTH)
    step = template.snap(x_column + HALF + rules.LICON_DIFF_ENCLOSURE)
    if keeper_gate - step < rules.POLY_DIFF_SPACE:
        raise ValueError("the diffusion step crowds the keeper poly")
    if precharge_top + ENDCAP > template.HEIGHT - template.DIFF_SIDE_MARGIN:
        raise ValueError("the precharge device does not fit the row")
    draw.box(cell, layers.DIFF, template.DIFF_SIDE_MARGIN, bottom, step, precharge_top)
    draw.box(cell, layers.DIFF, step, bottom, diff_right, keeper_top)

    # the keeper's hvtp runs on to the right edge, where a neighbour's would otherwise start under the hvtp spacing
    draw.hvtp(cell, template.snap(keeper_gate - rules.HVTP_GATE_ENCLOSURE), width)

    # supplies up to the rail
    for x, top in ((supply_left, precharge_top), (supply_right, keeper_top)):
        low, _ = draw.column_contacts(cell, x, bottom, top)
        draw.box(cell, layers.LI1, x - HALF, low, x + HALF, template.VPWR_Y)

    # gate contacts below the nwell, on the pin rows
    pin_y = template.h_track(2)
    clock_contact = (template.snap(clock_gate + GATE_LENGTH / 2), pin_y)
    keeper_contact = (template.li_track(math.ceil((keeper_gate + HALF + rules.LICON_POLY_ENCLOSURE_END
                                                   - template.LI_TRACK_OFFSET) / template.LI_TRACK_PITCH)), pin_y)
    clock_pad = draw.poly_contact(cell, *clock_contact)
    keeper_pad = draw.poly_contact(cell, *keeper_contact)
    draw.npc_over(cell, [clock_contact, keeper_contact])
    draw.box(cell, layers.POLY, clock_gate, pin_y, clock_gate + GATE_LENGTH, precharge_top + ENDCAP)
    draw.box(cell, layers.POLY, keeper_gate, template.snap(pin_y - HALF - rules.LICON_POLY_ENCLOSURE), keeper_end,
             keeper_top + ENDCAP)

    # X: the drain column runs down to its pin row
    x_bottom, x_top = draw.column_contacts(cell, x_column, bottom, precharge_top)
    x_pin_y = template.h_track(4)
    x_box = (x_column - HALF, x_pin_y - HALF, x_column + HALF, x_top)
    draw.box(cell, layers.LI1, *x_box)

    # pins
    clock_label = (template.li_track(0), pin_y)
    clock_pin = draw.around(clock_pad, *clock_label)
    draw.box(cell, layers.LI1, *clock_pin)
    draw.pin_label(cell, "CLK", [clock_pin], *clock_label)
    draw.pin_label(cell, "KB", [keeper_pad], keeper_contact[0], pin_y)
    x_label = (template.li_track(round((x_column - template.LI_TRACK_OFFSET) / template.LI_TRACK_PITCH)), x_pin_y)
    draw.pin_label(cell, "X", [x_box], *x_label)
    return cell


def head_x2(layout):
    cell = layout.create_cell("xl_head_x2")

    # the precharge strip VPWR, CLK, X, CLK, VPWR; its one drain column keeps X's junction small
    supply_left = template.snap(template.DIFF_SIDE_MARGIN + rules.LICON_DIFF_ENCLOSURE_END + HALF)
    columns = [template.snap(supply_left + index * draw.COLUMN_PITCH) for index in range(FINGERS_X2 + 1)]
    clock_gates = [template.snap(x + HALF + rules.LICON_GATE_SPACE) for x in columns[:-1]]
    precharge_right = template.snap(columns[-1] + HALF + rules.LICON_DIFF_ENCLOSURE_END)

    # the keeper stands across the row on its own diffusion, under hvtp from the first site boundary clear of
    # the plain gates, with its gate's tail between the two diffusions
    clear = (clock_gates[-1] + GATE_LENGTH + rules.HVTP_GATE_SPACE) / template.SITE_WIDTH
    hvtp_left = template.snap(template.SITE_WIDTH * math.ceil(clear - 1e-6))
    keeper_left = template.snap(max(precharge_right + rules.DIFF_SPACE,
                                    precharge_right + 2 * rules.POLY_DIFF_SPACE + GATE_LENGTH,
                                    hvtp_left + rules.HVTP_GATE_ENCLOSURE))

    bottom = draw.PMOS_FLOOR
    precharge_top = template.snap(bottom + PRECHARGE_WIDTH)
    if precharge_top + ENDCAP > template.HEIGHT - template.DIFF_SIDE_MARGIN:
        raise ValueError("the precharge device does not fit the row")
    pin_y = template.h_track(2)
    tail_centre = keeper_left - rules.POLY_DIFF_SPACE - GATE_LENGTH / 2
    keeper_contact = (draw.nearest_track(tail_centre), pin_y)
    keeper = draw.pfet_across(cell, keeper_left, KEEPER_WIDTH, KEEPER_LENGTH_X2, keeper_contact)
    width = template.snap(template.SITE_WIDTH * math.ceil(
        max(keeper.poly_right + draw.POLY_SIDE_MARGIN, keeper.diff_right + template.DIFF_SIDE_MARGIN)
        / template.SITE_WIDTH - 1e-6))
    draw.row_frame(cell, width)
    draw.hvtp(cell, hvtp_left, width)
    draw.box(cell, layers.DIFF, template.DIFF_SIDE_MARGIN, bottom, precharge_right, precharge_top)

    # sources up to the rail
    contacts = [draw.column_contacts(cell, x, bottom, precharge_top) for x in columns]
    for x, (low, _) in list(zip(columns, contacts))[::2]:
        draw.box(cell, layers.LI1, x - HALF, low, x + HALF, template.VPWR_Y)

    # clock gates joined by poly on the CLK contact row
    clock_contact = (template.snap(clock_gates[0] + GATE_LENGTH / 2), pin_y)
    clock_pad = draw.poly_contact(cell, *clock_contact)
    draw.npc_over(cell, [clock_contact, keeper_contact])
    for gate in clock_gates:
        draw.box(cell, layers.POLY, gate, pin_y, gate + GATE_LENGTH, precharge_top + ENDCAP)
    bar = HALF + rules.LICON_POLY_ENCLOSURE
    draw.box(cell, layers.POLY, clock_gates[0], pin_y - bar, clock_gates[-1] + GATE_LENGTH, pin_y + bar)

    # X: the precharge drain and the keeper drain down to the pin row, joined along it
    x_pin_y = template.h_track(4)
    x_column = columns[1]
    x_boxes = [(x_column - HALF, x_pin_y - HALF, x_column + HALF, contacts[1][1]),
               (keeper.x - HALF, x_pin_y - HALF, keeper.x + HALF, keeper.drain_top),
               (x_column - HALF, x_pin_y - HALF, keeper.x + HALF, x_pin_y + HALF)]
    for shape in x_boxes:
        draw.box(cell, layers.LI1, *shape)

    # pins
    clock_label = (template.li_track(0), pin_y)
    clock_pin = draw.around(clock_pad, *clock_label)
    draw.box(cell, layers.LI1, *clock_pin)
    draw.pin_label(cell, "CLK", [clock_pin], *clock_label)
    draw.pin_label(cell, "KB", [keeper.pad], *keeper_contact)
    draw.pin_label(cell, "X", x_boxes, draw.nearest_track(x_column), x_pin_y)
    return cell
