"""Inverters of the 12-track row."""

from exlatt import draw, template


def inv_1(layout):
    cell = layout.create_cell("xl_inv_1")
    width = 3 * template.SITE_WIDTH
    draw.row_frame(cell, width)
    stage = draw.inverter(cell, 0.65, 1.0)
    pin_y = template.h_track(5)
    draw.pin_label(cell, "A", [stage.input_box], template.li_track(0), pin_y)
    output = stage.output_boxes[0]
    draw.pin_label(cell, "Y", stage.output_boxes, draw.nearest_track((output[0] + output[2]) / 2), pin_y)
    return cell
