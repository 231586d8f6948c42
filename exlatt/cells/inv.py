"""Inverters and buffers of the 12-track row."""

import math

from exlatt import draw, layers, rules, template

PIN_Y = template.h_track(5)

BUFFER_INPUT = (0.65, 1.0)
BUFFER_OUTPUT = (0.65, 1.0)

# sized on the schematic for rise and fall delays that agree at tt and ss, from 0.5 to 128 fF
CLOCK_INPUT = (0.48, 1.6)
CLOCK_OUTPUT = (0.42, 1.3)


def sites(right):
    count = math.ceil((right + template.DIFF_SIDE_MARGIN) / template.SITE_WIDTH - 1e-6)
    return template.snap(count * template.SITE_WIDTH)


def track_on(boxes, y):
    """The leftmost li1 track that crosses one of the boxes at height y, or None."""
    found = []
    for x1, y1, x2, y2 in boxes:
        index = math.ceil((x1 - template.LI_TRACK_OFFSET) / template.LI_TRACK_PITCH - 1e-9)
        if y1 <= y <= y2 and template.li_track(index) <= x2:
            found.append(template.li_track(index))
    return min(found, default=None)


def inverter_cell(layout, name, nmos_width, pmos_width, fingers):
    cell = layout.create_cell(name)
    stage = draw.inverter(cell, nmos_width, pmos_width, fingers)
    width = sites(stage.right)
    draw.row_frame(cell, width)
    draw.hvtp(cell, 0, width)
    draw.pin_label(cell, "A", [stage.input_box], template.li_track(0), PIN_Y)
    output = stage.output_boxes[0]
    draw.pin_label(cell, "Y", stage.output_boxes, draw.nearest_track((output[0] + output[2]) / 2), PIN_Y)
    return cell


def inv_1(layout):
    return inverter_cell(layout, "xl_inv_1", 0.65, 1.0, 1)


def inv_4(layout):
    return inverter_cell(layout, "xl_inv_4", 0.65, 1.0, 4)


def two_stages(layout, name, first, second, fingers):
    """An input stage of one finger driving an output stage on its own diffusion, the internal net on li1 across
    the gap between them."""
    cell = layout.create_cell(name)
    input_stage = draw.inverter(cell, *first)

    # the output stage sits against the right margin of the sites it needs, which brings its drain onto a track
    nearest = template.snap(input_stage.right + rules.DIFF_SPACE)
    scratch = draw.new_layout()
    trial = draw.inverter(scratch.create_cell(name), *second, fingers=fingers, left=nearest)
    width = sites(trial.right)
    left = template.snap(nearest + width - template.DIFF_SIDE_MARGIN - trial.right)
    output_stage = draw.inverter(cell, *second, fingers=fingers, left=left)
    draw.row_frame(cell, width)
    draw.hvtp(cell, 0, width)
    output_x = track_on(output_stage.output_boxes, PIN_Y)
    if output_x is None:
        raise ValueError(f"no li1 track crosses the output of {name} at y = {PIN_Y}")

    # internal net, from the input stage's drain to the output stage's input contact
    drain = input_stage.output_boxes[0]
    pad = output_stage.input_box
    draw.box(cell, layers.LI1, drain[0], pad[1], pad[0], pad[3])

    draw.pin_label(cell, "A", [input_stage.input_box], template.li_track(0), PIN_Y)
    draw.pin_label(cell, "X", output_stage.output_boxes, output_x, PIN_Y)
    return cell


def buf_4(layout):
    return two_stages(layout, "xl_buf_4", BUFFER_INPUT, BUFFER_OUTPUT, 4)


def clkbuf_2(layout):
    return two_stages(layout, "xl_clkbuf_2", CLOCK_INPUT, CLOCK_OUTPUT, 2)
