"""Feet of the footed dynamic gate: an nfet on CLK from F to VGND, and a pfet on CLK from VPWR to F that
precharges the bottom plate while CLK is low."""

from exlatt import draw, template

FOOT_WIDTH = 1.0
PRECHARGE_WIDTH = 1.0

PIN_Y = template.h_track(5)


def foot_x1(layout):
    cell = layout.create_cell("xl_foot_x1")

    # both devices on one gate, drawn as an inverter stage; the precharge device is a plain pfet_01v8, as in the
    # heads, so the cell has no hvtp
    stage = draw.inverter(cell, FOOT_WIDTH, PRECHARGE_WIDTH, 1)
    width = template.snap(3 * template.SITE_WIDTH)
    if stage.right + template.DIFF_SIDE_MARGIN > width + 1e-9:
        raise ValueError(f"a foot of {FOOT_WIDTH} and {PRECHARGE_WIDTH} um does not fit three sites")
    draw.row_frame(cell, width)

    draw.pin_label(cell, "CLK", [stage.input_box], template.li_track(0), PIN_Y)
    output = stage.output_boxes[0]
    draw.pin_label(cell, "F", stage.output_boxes, draw.nearest_track((output[0] + output[2]) / 2), PIN_Y)
    return cell
