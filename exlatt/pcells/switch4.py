"""The four-terminal switch: a centre diffusion, four arms and one poly ring that gates all of them."""

import klayout.db as db

from exlatt import draw, layers, rules, template

# the ring keeps off the centre by the poly.4 spacing, so that each gate is a plain rectangle (poly.11)
STANDOFF = rules.POLY_DIFF_SPACE

DEFAULT_WIDTH = 0.42
DEFAULT_LENGTH = 0.15
DEFAULT_PITCH_X = round(3 * template.SITE_WIDTH, 3)
DEFAULT_PITCH_Y = round(4 * template.TRACK, 3)


def _on_grid(value, step):
    return abs(value / step - round(value / step)) < 1e-6


def check_size(width, length):
    if width < rules.GATE_MIN_WIDTH - 1e-9:
        raise ValueError(f"switch4: W = {width:g} um is below the {rules.GATE_MIN_WIDTH:g} um minimum gate width")
    if length < rules.GATE_MIN_LENGTH - 1e-9:
        raise ValueError(f"switch4: L = {length:g} um is below the {rules.GATE_MIN_LENGTH:g} um minimum gate length")
    if not _on_grid(width, 2 * template.GRID):
        raise ValueError(f"switch4: W = {width:g} um must be a multiple of {2 * template.GRID:g} um to centre the arms")
    if not _on_grid(length, template.GRID):
        raise ValueError(f"switch4: L = {length:g} um is off the {template.GRID:g} um grid")


def ring_inner(width):
    return width / 2 + STANDOFF


def ring_outer(width, length):
    return ring_inner(width) + length


def pad_contact(width):
    """The licon on the gate pad, relative to the centre: clear of both arms by licon.14."""
    low = width / 2 + rules.POLY_LICON_DIFF_SPACE
    return db.DBox(low, low, low + rules.LICON_SIZE, low + rules.LICON_SIZE)


def switch4_shapes(width, length, reach):
    """Shapes of one switch around its centre, by layer, in um.

    reach gives how far the west, south, east and north arms run from the centre.
    """
    check_size(width, length)
    west, south, east, north = reach
    outer = ring_outer(width, length)
    for name, value in zip(("west", "south", "east", "north"), reach):
        if value <= outer:
            raise ValueError(f"switch4: the {name} arm ends at {value:g} um, inside the ring (outer edge {outer:g} um)")

    half = width / 2
    shapes = {}

    # diffusion cross
    diffusion = db.Region()
    diffusion.insert(_box(-west, -half, east, half))
    diffusion.insert(_box(-half, -south, half, north))
    shapes[layers.DIFF] = [item.to_dtype(draw.DBU) for item in diffusion.merged().each()]

    # ring and gate pad
    inner = ring_inner(width)
    contact = pad_contact(width)
    # the pad fills the ring's corner to its inner edge, so that no neck under poly.1a is left between them
    side, end = rules.LICON_POLY_ENCLOSURE, rules.LICON_POLY_ENCLOSURE_END
    pad = db.DBox(min(contact.left - side, inner), min(contact.bottom - end, inner), contact.right + side, contact.top + end)
    poly = db.Region(_box(-outer, -outer, outer, outer)) - db.Region(_box(-inner, -inner, inner, inner))
    poly.insert(pad.to_itype(draw.DBU))
    shapes[layers.POLY] = [item.to_dtype(draw.DBU) for item in poly.merged().each()]

    shapes[layers.LICON] = [contact]
    shapes[layers.NPC] = [contact.enlarged(rules.POLY_LICON_NPC_ENCLOSURE, rules.POLY_LICON_NPC_ENCLOSURE)]
    shapes[layers.LI1] = [db.DBox(contact.left, contact.bottom - rules.LICON_LI_PAD_ENCLOSURE_END,
                                  contact.right, contact.top + rules.LICON_LI_PAD_ENCLOSURE_END)]
    return shapes


def draw_switch4(cell, x, y, width, length, reach, implant_margin=rules.DIFF_IMPLANT_ENCLOSURE):
    """Draws one switch centred at (x, y) into cell, with nsdm over its diffusion grown by implant_margin."""
    shapes = switch4_shapes(width, length, reach)
    layout = cell.layout()
    shift = db.DTrans(x, y)
    for spec, items in shapes.items():
        target = cell.shapes(layout.layer(*spec))
        for item in items:
            target.insert(item.transformed(shift))

    west, south, east, north = reach
    cover = db.DBox(x - west, y - south, x + east, y + north).enlarged(implant_margin, implant_margin)
    cell.shapes(layout.layer(*layers.NSDM)).insert(cover)
    return shapes


def _box(left, bottom, right, top):
    return db.DBox(left, bottom, right, top).to_itype(draw.DBU)


class Switch4(db.PCellDeclarationHelper):
    """One pitch-matched lattice tile: the switch at its centre, arms out to the tile edges."""

    def __init__(self):
        super().__init__()
        self.param("W", self.TypeDouble, "Gate width W (um)", default=DEFAULT_WIDTH)
        self.param("L", self.TypeDouble, "Gate length L (um)", default=DEFAULT_LENGTH)
        self.param("pitch_x", self.TypeDouble, "Tile width (um)", default=DEFAULT_PITCH_X)
        self.param("pitch_y", self.TypeDouble, "Tile height (um)", default=DEFAULT_PITCH_Y)

    def display_text_impl(self):
        return f"switch4(W={self.W:g}, L={self.L:g}, {self.pitch_x:g} x {self.pitch_y:g})"

    def produce_impl(self):
        draw_tile(self.cell, self.W, self.L, self.pitch_x, self.pitch_y)


def draw_tile(cell, width, length, pitch_x, pitch_y):
    """One tile from (0, 0) to (pitch_x, pitch_y); nsdm fills the tile so that abutted tiles share it."""
    for name, value in (("pitch_x", pitch_x), ("pitch_y", pitch_y)):
        if not _on_grid(value, 2 * template.GRID):
            raise ValueError(f"switch4: {name} = {value:g} um must be a multiple of {2 * template.GRID:g} um")
    half_x, half_y = pitch_x / 2, pitch_y / 2
    return draw_switch4(cell, half_x, half_y, width, length, (half_x, half_y, half_x, half_y), implant_margin=0)
