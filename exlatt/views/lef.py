"""LEF abstracts generated from the layout."""

import re
from pathlib import Path

import klayout.db as db

from exlatt import layers, template

HEADER = "# written by python3 -m exlatt.build\nVERSION 5.7 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n"
SUPPLIES = {"VPWR": "POWER", "VGND": "GROUND"}

# signal pin label: x grid and y grid of its layer, as (offset, pitch)
PIN_GRID = {
    layers.LI1: ((template.LI_TRACK_OFFSET, template.LI_TRACK_PITCH), (template.H_TRACK_OFFSET, template.TRACK)),
    layers.MET1: ((template.M1_V_TRACK_OFFSET, template.M1_V_TRACK_PITCH), (template.H_TRACK_OFFSET, template.TRACK)),
    layers.MET2: ((template.LI_TRACK_OFFSET, template.LI_TRACK_PITCH), (template.H_TRACK_OFFSET, template.TRACK)),
}


class LefError(Exception):
    pass


def number(value):
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def write_site(path):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(HEADER + f"SITE {template.SITE_NAME}\n  CLASS CORE ;\n  SYMMETRY Y ;\n"
                    f"  SIZE {number(template.SITE_WIDTH)} BY {number(template.HEIGHT)} ;\n"
                    f"END {template.SITE_NAME}\n\nEND LIBRARY\n")


def read_cell(gds, name):
    gds = Path(gds)
    if not gds.is_file():
        raise LefError(f"{gds}: no such layout")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise LefError(f"{gds}: not a readable GDS file ({str(error).splitlines()[0]})") from None
    if not layout.has_cell(name):
        raise LefError(f"{gds}: no cell {name}")
    return layout, layout.cell(name)


def flat_region(cell, spec):
    layout = cell.layout()
    index = layout.find_layer(*spec)
    region = db.Region()
    if index is not None:
        region.insert(cell.begin_shapes_rec(index))
    return region.merged()


def rects(region):
    boxes = [polygon.bbox() for polygon in region.decompose_trapezoids(db.Polygon.TD_htrapezoids).each()]
    return sorted((box.left, box.bottom, box.right, box.top) for box in boxes)


def labels(cell, spec):
    layout = cell.layout()
    index = layout.find_layer(*spec)
    if index is None:
        return []
    return [(shape.text_string, shape.text_pos) for shape in cell.shapes(index).each() if shape.is_text()]


def abstract(gds, name, directions, row=True):
    """Size, pins and obstructions of the cell, in database units."""
    layout, cell = read_cell(gds, name)
    boundary = flat_region(cell, layers.BOUNDARY)
    if boundary.count() != 1 or not boundary.is_box():
        raise LefError(f"{name}: the layout needs exactly one rectangle on the boundary layer {layers.BOUNDARY}")
    outline = boundary.bbox()
    if outline.left != 0 or outline.bottom != 0:
        raise LefError(f"{name}: the boundary must start at the origin, not at {outline.p1}")

    dbu = layout.dbu
    pins, taken = {}, {spec: db.Region() for spec in layers.LEF_NAME}
    for spec in layers.LEF_NAME:
        drawn = flat_region(cell, spec)
        for text, position in labels(cell, layers.LABEL_OF[spec]):
            piece = drawn.interacting(db.Region(db.Box(position, position).enlarged(1)))
            if piece.is_empty():
                raise LefError(f"{name}: the label {text} at ({position.x * dbu:g}, {position.y * dbu:g}) lies on no {layers.LEF_NAME[spec]} shape")
            if text not in SUPPLIES and text not in directions:
                raise LefError(f"{name}: the label {text} names no pin of the cell")
            if text not in SUPPLIES and row:
                check_grid(name, text, spec, position.x * dbu, position.y * dbu)
            # a line labelled at both ends, as a slice's strap is, is one piece of its pin
            if any(known == spec and (other ^ piece).is_empty() for known, other in pins.get(text, [])):
                continue
            pins.setdefault(text, []).append((spec, piece))
            taken[spec] += piece
    missing = [pin for pin in directions if pin not in pins]
    if missing:
        raise LefError(f"{name}: no label for the pins {', '.join(missing)}")

    obstructions = {spec: flat_region(cell, spec) - taken[spec] for spec in layers.LEF_NAME}
    return outline, pins, obstructions, dbu


def check_grid(name, text, spec, x, y):
    if spec not in PIN_GRID:
        raise LefError(f"{name}: the pin {text} is on {layers.LEF_NAME[spec]}; a row cell's pins lie on li1, met1 or met2")
    (x_offset, x_pitch), (y_offset, y_pitch) = PIN_GRID[spec]
    if not (template.on_pitch(x, x_offset, x_pitch) and template.on_pitch(y, y_offset, y_pitch)):
        raise LefError(f"{name}: the pin {text} at ({x:g}, {y:g}) is off the routing grid of {layers.LEF_NAME[spec]} "
                       f"(x = {x_offset:g} + {x_pitch:g}k, y = {y_offset:g} + {y_pitch:g}k)")


def lef_text(name, outline, pins, obstructions, dbu, directions, row=True, lef_class="CORE"):
    lines = [f"MACRO {name}", f"  CLASS {lef_class if row else 'BLOCK'} ;", f"  FOREIGN {name} ;", "  ORIGIN 0 0 ;",
             f"  SIZE {number(outline.width() * dbu)} BY {number(outline.height() * dbu)} ;", "  SYMMETRY X Y ;"]
    if row:
        lines.append(f"  SITE {template.SITE_NAME} ;")
    # signal pins in the order given, then the supplies, which is the schematics' port order
    for pin in [*directions, *(supply for supply in SUPPLIES if supply in pins)]:
        use = SUPPLIES.get(pin, "SIGNAL")
        direction = "INOUT" if pin in SUPPLIES else directions[pin]
        lines += [f"  PIN {pin}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for spec, piece in pins[pin]:
            lines.append(f"      LAYER {layers.LEF_NAME[spec]} ;")
            lines += [f"        RECT {' '.join(number(value * dbu) for value in box)} ;" for box in rects(piece)]
        lines += ["    END", f"  END {pin}"]
    kept = [(spec, region) for spec, region in obstructions.items() if not region.is_empty()]
    if kept:
        lines.append("  OBS")
        for spec, region in kept:
            lines.append(f"    LAYER {layers.LEF_NAME[spec]} ;")
            lines += [f"      RECT {' '.join(number(value * dbu) for value in box)} ;" for box in rects(region)]
        lines.append("  END")
    lines.append(f"END {name}")
    return HEADER + "\n".join(lines) + "\n\nEND LIBRARY\n"


def write_lef(gds, name, path, directions, row=True, lef_class="CORE"):
    outline, pins, obstructions, dbu = abstract(gds, name, directions, row)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(lef_text(name, outline, pins, obstructions, dbu, directions, row, lef_class))
    return path


def read_macro(path, name):
    """Width, height and the metal layers of each pin of one MACRO of a LEF file, in um."""
    path = Path(path)
    if not path.is_file():
        raise LefError(f"{path}: no LEF")
    macro = re.search(rf"^MACRO {re.escape(name)}\n(.*?)^END {re.escape(name)}\s*$", path.read_text(), re.M | re.S)
    if not macro:
        raise LefError(f"{path}: no MACRO {name}")
    body = macro.group(1)
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", body, re.M)
    if not size:
        raise LefError(f"{path}: MACRO {name} has no SIZE")
    pins = {}
    for pin in re.finditer(r"^\s*PIN (\S+)\n(.*?)^\s*END \1\s*$", body, re.M | re.S):
        found = []
        for layer in re.findall(r"^\s*LAYER (\S+) ;", pin.group(2), re.M):
            if layer not in found:
                found.append(layer)
        if not found:
            raise LefError(f"{path}: pin {pin.group(1)} of {name} has no layer")
        pins[pin.group(1)] = ", ".join(found)
    return float(size.group(1)), float(size.group(2)), pins
