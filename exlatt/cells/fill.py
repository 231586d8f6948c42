"""Fill cell of the row."""

from exlatt import draw, template


def build(layout):
    cell = layout.create_cell("xl_fill")
    draw.row_frame(cell, template.SITE_WIDTH)
    return cell
