"""Numbers of the 12-track template, in um. Every generator reads them from here."""

GRID = 0.005

TRACKS = 12
TRACK = 0.34
HEIGHT = TRACKS * TRACK
SITE_NAME = "xl12"
SITE_WIDTH = 0.46

# routing grid
H_TRACK_OFFSET = 0.17
LI_TRACK_OFFSET = 0.23
LI_TRACK_PITCH = SITE_WIDTH
M1_V_TRACK_OFFSET = 0.17
M1_V_TRACK_PITCH = TRACK
M3_TRACK_OFFSET = 0.34
M3_TRACK_PITCH = 0.68

# rails on met1, centred on the cell edges, with an li1 strip under each
RAIL_WIDTH = 0.48
LI_RAIL_WIDTH = 0.17
VGND_Y = 0.0
VPWR_Y = HEIGHT

# wells and implants run across the full cell width
NWELL_Y = 2.0
NWELL_OVERHANG = 0.19
IMPLANT_Y = NWELL_Y
IMPLANT_OVERHANG = 0.19

# diffusion of a row cell keeps this far from its left and right edges
DIFF_SIDE_MARGIN = 0.135

# latch-up: every diffusion within TAP_REACH of a tap of its well
TAP_REACH = 14.0
TAP_SPACING = 2 * TAP_REACH


def h_track(index):
    return round(H_TRACK_OFFSET + index * TRACK, 3)


def li_track(index):
    return round(LI_TRACK_OFFSET + index * LI_TRACK_PITCH, 3)


def m1_v_track(index):
    return round(M1_V_TRACK_OFFSET + index * M1_V_TRACK_PITCH, 3)


def m3_track(index):
    return round(M3_TRACK_OFFSET + index * M3_TRACK_PITCH, 3)


def on_pitch(value, offset, pitch, tolerance=1e-6):
    steps = (value - offset) / pitch
    return abs(steps - round(steps)) * pitch < tolerance


def snap(value):
    return round(round(value / GRID) * GRID, 3)
