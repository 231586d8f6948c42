"""Shape helpers shared by the cell generators. Coordinates are in um; the database unit is 1 nm."""

import klayout.db as db

from exlatt import layers, rules, template

DBU = 0.001


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU
    return layout


def layer(cell, spec):
    return cell.layout().layer(*spec)


def box(cell, spec, x1, y1, x2, y2):
    if x2 <= x1 or y2 <= y1:
        raise ValueError(f"empty box on {spec[0]}/{spec[1]} in {cell.name}: ({x1}, {y1}) to ({x2}, {y2})")
    shape = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    cell.shapes(layer(cell, spec)).insert(shape)
    return shape


def polygon(cell, spec, points):
    cell.shapes(layer(cell, spec)).insert(db.DPolygon([db.DPoint(x, y) for x, y in points]))


def label(cell, spec, text, x, y):
    cell.shapes(layer(cell, layers.LABEL_OF[spec])).insert(db.DText(text, x, y))


def pin(cell, spec, text, x1, y1, x2, y2):
    """A drawn shape that carries a pin: the shape, the pin purpose over it and the label at its centre."""
    box(cell, spec, x1, y1, x2, y2)
    box(cell, layers.PIN_OF[spec], x1, y1, x2, y2)
    label(cell, spec, text, (x1 + x2) / 2, (y1 + y2) / 2)


def square(cell, spec, x, y, size):
    return box(cell, spec, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def row_frame(cell, width, implants=True):
    """Boundary, rails and nwell of a row cell of the given width, and its implants unless the cell draws its own."""
    height = template.HEIGHT
    box(cell, layers.BOUNDARY, 0, 0, width, height)
    box(cell, layers.AREAID_SC, 0, 0, width, height)

    # rails
    half = template.RAIL_WIDTH / 2
    li_half = template.LI_RAIL_WIDTH / 2
    for name, y in (("VGND", template.VGND_Y), ("VPWR", template.VPWR_Y)):
        pin(cell, layers.MET1, name, 0, y - half, width, y + half)
        box(cell, layers.LI1, 0, y - li_half, width, y + li_half)
        for index in range(round(width / template.SITE_WIDTH)):
            square(cell, layers.MCON, template.li_track(index), y, rules.MCON_SIZE)

    # wells and implants
    box(cell, layers.NWELL, -template.NWELL_OVERHANG, template.NWELL_Y, width + template.NWELL_OVERHANG,
        height + template.NWELL_OVERHANG)
    if implants:
        box(cell, layers.NSDM, 0, -template.IMPLANT_OVERHANG, width, template.IMPLANT_Y)
        box(cell, layers.PSDM, 0, template.IMPLANT_Y, width, height + template.IMPLANT_OVERHANG)


def write(cell, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.clear_cells()
    options.add_cell(cell.cell_index())
    cell.layout().write(str(path), options)
