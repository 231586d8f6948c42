"""Switching lattice: switch tiles on shared diffusion between a top and a bottom plate, with ptap strips outside."""

import dataclasses
import math

import klayout.db as db

from exlatt import draw, layers, rules, template
from exlatt.lattice import matrix as literal_matrix
from exlatt.pcells import switch4

TOP_PLATE = "X"
BOTTOM_PLATE = "F"

# plates and tap strips: one row of contacts each
PLATE_HEIGHT = rules.LICON_SIZE + 2 * rules.LICON_DIFF_ENCLOSURE_END
PLATE_ENCLOSURE = rules.LICON_DIFF_ENCLOSURE_END
TAP_HEIGHT = rules.LICON_SIZE + 2 * rules.LICON_DIFF_ENCLOSURE
EDGE_MARGIN = template.DIFF_SIDE_MARGIN


def snap_up(value):
    return round(math.ceil(round(value / template.GRID, 6)) * template.GRID, 3)


def round_up(value, step):
    return round(math.ceil(round(value / step, 6)) * step, 3)


@dataclasses.dataclass(frozen=True)
class Frame:
    """Where everything of one lattice cell lies, in um from its lower-left corner."""
    rows: int
    cols: int
    width: float
    height: float
    column_x: tuple
    row_y: tuple          # row 0 is the top row
    stub: float
    diff_left: float
    diff_right: float
    bottom_tap: tuple     # (bottom, top)
    bottom_plate: tuple
    top_plate: tuple
    top_tap: tuple


def plate_offset(width, pitch_y):
    """Lower edge of the top plate above the top row's centre.

    The gate pads of the top row point at the top plate, so the plate keeps licon.14 from their contacts and its
    li1 strip keeps li.3 from theirs. The bottom plate faces no pad and sits on the tile edge.
    """
    contact = switch4.pad_contact(width)
    pad_li_top = contact.top + rules.LICON_LI_PAD_ENCLOSURE_END
    return snap_up(max(pitch_y / 2, contact.top + rules.POLY_LICON_DIFF_SPACE,
                       pad_li_top + rules.LI_SPACE - PLATE_ENCLOSURE))


def stub_reach(width, length, pitch_x):
    """The outer west and east arms end as floating stubs that keep poly.7 beyond the ring."""
    return snap_up(max(pitch_x / 2, switch4.ring_outer(width, length) + rules.DIFF_POLY_EXTENSION))


def frame(rows, cols, width, length, pitch_x, pitch_y):
    if rows < 1 or cols < 1:
        raise ValueError(f"lattice: {rows} x {cols} has no switch")
    switch4.check_size(width, length)
    stub = stub_reach(width, length, pitch_x)

    # across: stubs, columns, stubs, then whole sites
    span = 2 * stub + (cols - 1) * pitch_x
    cell_width = round_up(span + 2 * EDGE_MARGIN, template.SITE_WIDTH)
    diff_left = template.snap((cell_width - span) / 2)
    column_x = tuple(round(diff_left + stub + index * pitch_x, 3) for index in range(cols))

    # up: tap, plate, rows, plate, tap, then whole tracks
    offset = plate_offset(width, pitch_y)
    stack = (2 * EDGE_MARGIN + 2 * TAP_HEIGHT + 2 * rules.DIFF_SPACE + 2 * PLATE_HEIGHT
             + (rows - 1) * pitch_y + pitch_y / 2 + offset)
    cell_height = round_up(stack, template.TRACK)
    bottom = template.snap((cell_height - stack) / 2 + EDGE_MARGIN)
    bottom_tap = (bottom, round(bottom + TAP_HEIGHT, 3))
    bottom_plate = (round(bottom_tap[1] + rules.DIFF_SPACE, 3), round(bottom_tap[1] + rules.DIFF_SPACE + PLATE_HEIGHT, 3))
    lowest_row = bottom_plate[1] + pitch_y / 2
    row_y = tuple(round(lowest_row + (rows - 1 - index) * pitch_y, 3) for index in range(rows))
    top_plate = (round(row_y[0] + offset, 3), round(row_y[0] + offset + PLATE_HEIGHT, 3))
    top_tap = (round(top_plate[1] + rules.DIFF_SPACE, 3), round(top_plate[1] + rules.DIFF_SPACE + TAP_HEIGHT, 3))
    return Frame(rows, cols, cell_width, cell_height, column_x, row_y, stub, diff_left,
                 round(diff_left + span, 3), bottom_tap, bottom_plate, top_plate, top_tap)


def contact_row(left, right, enclosure):
    """Centres of a row of licons at the licon pitch, centred between left and right."""
    room = right - left - 2 * enclosure
    if room < rules.LICON_SIZE - 1e-9:
        raise ValueError(f"lattice: no room for a contact between {left:g} and {right:g} um")
    count = int((room - rules.LICON_SIZE) // rules.LICON_PITCH + 1e-9) + 1
    first = template.snap((left + right) / 2 - (count - 1) * rules.LICON_PITCH / 2)
    return [round(first + index * rules.LICON_PITCH, 3) for index in range(count)]


def contacted_strip(cell, spec, left, bottom, right, top, end_enclosure, name):
    """A diffusion or tap strip with one row of contacts under an li1 strip that carries the pin name."""
    draw.box(cell, spec, left, bottom, right, top)
    middle = round((bottom + top) / 2, 3)
    centres = contact_row(left, right, end_enclosure)
    for x in centres:
        draw.square(cell, layers.LICON, x, middle, rules.LICON_SIZE)
    half = rules.LICON_SIZE / 2
    li_left = centres[0] - half - rules.LICON_LI_ENCLOSURE_END
    li_right = centres[-1] + half + rules.LICON_LI_ENCLOSURE_END
    draw.pin(cell, layers.LI1, name, li_left, middle - half, li_right, middle + half)


def draw_lattice(cell, matrix, width=switch4.DEFAULT_WIDTH, length=switch4.DEFAULT_LENGTH,
                 pitch_x=switch4.DEFAULT_PITCH_X, pitch_y=switch4.DEFAULT_PITCH_Y):
    """Draws the lattice of a literal matrix (rows from the top) into cell and returns its frame."""
    rows, cols = len(matrix), len(matrix[0])
    if any(len(row) != cols for row in matrix):
        raise ValueError("lattice: the literal matrix is not rectangular")
    ports = [[literal_matrix.port_name(literal) for literal in row] for row in matrix]
    lattice = frame(rows, cols, width, length, pitch_x, pitch_y)
    draw.box(cell, layers.BOUNDARY, 0, 0, lattice.width, lattice.height)

    # switches, with arms into the plates
    half_x, half_y = pitch_x / 2, pitch_y / 2
    plate_middle = PLATE_HEIGHT / 2
    for row, y in enumerate(lattice.row_y):
        north = lattice.top_plate[0] + plate_middle - y if row == 0 else half_y
        south = y - lattice.bottom_plate[1] + plate_middle if row == rows - 1 else half_y
        for column, x in enumerate(lattice.column_x):
            west = lattice.stub if column == 0 else half_x
            east = lattice.stub if column == cols - 1 else half_x
            shapes = switch4.draw_switch4(cell, x, y, width, length, (west, south, east, north), implant_margin=0)
            pad = shapes[layers.LI1][0]
            draw.box(cell, layers.LI1_PIN, x + pad.left, y + pad.bottom, x + pad.right, y + pad.top)
            draw.label(cell, layers.LI1, ports[row][column], x + pad.center().x, y + pad.center().y)

    # plates
    left, right = lattice.diff_left, lattice.diff_right
    contacted_strip(cell, layers.DIFF, left, lattice.top_plate[0], right, lattice.top_plate[1], PLATE_ENCLOSURE,
                    TOP_PLATE)
    contacted_strip(cell, layers.DIFF, left, lattice.bottom_plate[0], right, lattice.bottom_plate[1], PLATE_ENCLOSURE,
                    BOTTOM_PLATE)

    # ptap strips on VGND
    tap_left, tap_right = EDGE_MARGIN, lattice.width - EDGE_MARGIN
    for bottom, top in (lattice.bottom_tap, lattice.top_tap):
        contacted_strip(cell, layers.TAP, tap_left, bottom, tap_right, top, rules.LICON_TAP_ENCLOSURE_END, "VGND")

    # implants meet halfway between each tap and its plate
    low = round((lattice.bottom_tap[1] + lattice.bottom_plate[0]) / 2, 3)
    high = round((lattice.top_plate[1] + lattice.top_tap[0]) / 2, 3)
    draw.box(cell, layers.PSDM, 0, 0, lattice.width, low)
    draw.box(cell, layers.NSDM, 0, low, lattice.width, high)
    draw.box(cell, layers.PSDM, 0, high, lattice.width, lattice.height)
    return lattice


class Lattice(db.PCellDeclarationHelper):
    """A lattice of switch4 tiles. Literals are given row by row from the top, rows separated by '/'."""

    def __init__(self):
        super().__init__()
        self.param("rows", self.TypeInt, "Rows", default=2)
        self.param("cols", self.TypeInt, "Columns", default=2)
        self.param("literals", self.TypeString, "Literals (rows separated by /)", default="a b / b' a'")
        self.param("W", self.TypeDouble, "Gate width W (um)", default=switch4.DEFAULT_WIDTH)
        self.param("L", self.TypeDouble, "Gate length L (um)", default=switch4.DEFAULT_LENGTH)
        self.param("pitch_x", self.TypeDouble, "Tile width (um)", default=switch4.DEFAULT_PITCH_X)
        self.param("pitch_y", self.TypeDouble, "Tile height (um)", default=switch4.DEFAULT_PITCH_Y)

    def display_text_impl(self):
        return f"lattice({self.rows} x {self.cols}: {self.literals})"

    def produce_impl(self):
        matrix = literal_matrix.parse(self.literals)
        if (len(matrix), len(matrix[0])) != (self.rows, self.cols):
            raise ValueError(f"lattice: {len(matrix)} x {len(matrix[0])} literals for a {self.rows} x {self.cols} lattice")
        draw_lattice(self.cell, matrix, self.W, self.L, self.pitch_x, self.pitch_y)
