import klayout.db as db

from exlatt import layers


def region(cell, spec):
    """Every shape of one layer in the cell and below it, merged."""
    result = db.Region()
    index = cell.layout().find_layer(*spec)
    if index is not None:
        result.insert(cell.begin_shapes_rec(index))
    return result.merged()


def pad_literals(cell, column_x, row_y, pad=(0.485, 0.485)):
    """Port name of the li1 label on each switch's gate pad, rows from the top, as a lattice cell draws them.

    pad is where the label lies from the switch centre (the pad contact of a switch of W = 0.42 um by default).
    """
    layout = cell.layout()
    index = layout.find_layer(*layers.LI1_LABEL)
    texts = [(shape.text_pos.x * layout.dbu, shape.text_pos.y * layout.dbu, shape.text_string)
             for shape in cell.shapes(index).each() if shape.is_text()]
    found = [[None] * len(column_x) for _ in row_y]
    for x, y, text in texts:
        for row, centre_y in enumerate(row_y):
            for column, centre_x in enumerate(column_x):
                if abs(x - centre_x - pad[0]) < 0.01 and abs(y - centre_y - pad[1]) < 0.01:
                    if found[row][column] is not None:
                        raise AssertionError(f"two labels on the pad of switch ({row}, {column})")
                    found[row][column] = text
    if any(text is None for line in found for text in line):
        raise AssertionError(f"a switch without a pad label: {found}")
    return found
