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


NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
PFET_HVT = "sky130_fd_pr__pfet_01v8_hvt"


class GateError(ValueError):
    pass


def gates(cell):
    """Every gate of the cell, poly over diffusion, as (device, gate polygon); a gate inside the nwell is a pfet,
    of the high-threshold kind under hvtp. A gate that the nwell or hvtp covers in part raises."""
    polygons = region(cell, layers.POLY) & region(cell, layers.DIFF)
    nwell, hvtp = region(cell, layers.NWELL), region(cell, layers.HVTP)
    found = []
    for gate in polygons.each():
        area = db.Region(gate)
        in_nwell, in_hvtp = (area - nwell).is_empty(), (area - hvtp).is_empty()
        if not in_nwell and not (area & nwell).is_empty():
            raise GateError(f"{cell.name}: the nwell edge crosses the gate at {gate.bbox()}")
        if not in_hvtp and not (area & hvtp).is_empty():
            raise GateError(f"{cell.name}: the hvtp edge crosses the gate at {gate.bbox()}")
        if in_hvtp and not in_nwell:
            raise GateError(f"{cell.name}: hvtp over the nfet gate at {gate.bbox()}")
        found.append((PFET_HVT if in_hvtp else PFET if in_nwell else NFET, gate))
    return found


def devices(cell):
    """(device, W, L) in um of every gate, sorted. W is half the gate's edge against source and drain, so that
    it holds for a gate of any shape, and L its area over W."""
    dbu = cell.layout().dbu
    channel_ends = (region(cell, layers.DIFF) - region(cell, layers.POLY)).edges()
    found = []
    for device, gate in gates(cell):
        width = (db.Region(gate).edges() & channel_ends).length() / 2
        if width == 0:
            raise GateError(f"{cell.name}: the gate at {gate.bbox()} has no source or drain")
        found.append((device, round(width * dbu, 3), round(gate.area() / width * dbu, 3)))
    return sorted(found)


def pin_contacts(cell, name):
    """Licons under the li1 net of the pin labelled name, followed through mcon and met1, as (contacts on
    diffusion, contacts on poly). A pin with no li1 label, or a label off li1, raises."""
    layout = cell.layout()
    index = layout.find_layer(*layers.LI1_LABEL)
    spots = [] if index is None else [shape.text_pos for shape in cell.shapes(index).each()
                                      if shape.is_text() and shape.text_string == name]
    if len(spots) != 1:
        raise AssertionError(f"{cell.name}: {len(spots)} li1 labels {name}")
    li, mcon, met1 = region(cell, layers.LI1), region(cell, layers.MCON), region(cell, layers.MET1)
    net = li.interacting(db.Region(db.Box(spots[0], spots[0]).enlarged(1)))
    if net.is_empty():
        raise AssertionError(f"{cell.name}: the label {name} lies off li1")
    while True:
        grown = li.interacting(mcon.interacting(met1.interacting(mcon.interacting(net))))
        grown = (grown + net).merged()
        if grown.count() == net.count():
            break
        net = grown
    licon = region(cell, layers.LICON).interacting(net)
    return licon.overlapping(region(cell, layers.DIFF)).count(), licon.overlapping(region(cell, layers.POLY)).count()
