import math

from exlatt import template


def test_height_is_twelve_tracks():
    assert math.isclose(template.HEIGHT, 4.08)
    assert math.isclose(template.HEIGHT, template.TRACKS * template.TRACK)


def test_tracks_inside_the_cell_and_on_grid():
    tracks = [template.h_track(index) for index in range(template.TRACKS)]
    assert tracks[0] > 0 and tracks[-1] < template.HEIGHT
    assert math.isclose(tracks[0] + tracks[-1], template.HEIGHT)
    assert all(template.on_pitch(y, 0.17, 0.34) for y in tracks)
    assert template.on_pitch(template.li_track(3), 0.23, 0.46)
    assert not template.on_pitch(template.li_track(3) + 0.005, 0.23, 0.46)
    assert not template.on_pitch(template.li_track(3) - 0.005, 0.23, 0.46)


def test_li_tracks_on_site_centres():
    assert math.isclose(template.li_track(0), template.SITE_WIDTH / 2)


def test_rails_on_the_edges():
    assert template.VGND_Y == 0
    assert math.isclose(template.VPWR_Y, template.HEIGHT)
    assert template.RAIL_WIDTH / 2 < template.h_track(1) - 0.07


def test_well_and_implant_edges_inside_the_cell():
    assert 0 < template.NWELL_Y < template.HEIGHT
    assert 0 < template.IMPLANT_Y < template.HEIGHT
    assert template.NWELL_Y - 0.34 > template.RAIL_WIDTH / 2
    assert template.IMPLANT_OVERHANG < template.RAIL_WIDTH


def test_tap_spacing_within_latch_up_reach():
    assert template.TAP_SPACING == 2 * template.TAP_REACH
    assert template.TAP_REACH < 15


def test_snap():
    assert template.snap(0.1234) == 0.125
    assert template.snap(-0.0026) == -0.005
