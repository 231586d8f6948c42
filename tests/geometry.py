import klayout.db as db


def region(cell, spec):
    """Every shape of one layer in the cell and below it, merged."""
    result = db.Region()
    index = cell.layout().find_layer(*spec)
    if index is not None:
        result.insert(cell.begin_shapes_rec(index))
    return result.merged()
