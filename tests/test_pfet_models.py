import pytest

from exlatt import pfet_models
from exlatt.pfet_models import PfetModelError, monotonic_fault

HVT = "sky130_fd_pr__pfet_01v8_hvt"
SVT = "sky130_fd_pr__pfet_01v8"
CORNERS = {corner.name: corner for corner in pfet_models.SIGNOFF_CORNERS + pfet_models.SPREAD_CORNERS}
SIZES = pfet_models.project_sizes()

KNOWN_MISSES = {
    ("ff_025C_1v80", (SVT, 1.0, 0.15)):
        "the kit's ff model of pfet_01v8 at W 1 um gives 198.8 uA at L 0.1575 um against 194.3 uA at L 0.15 um",
    ("ff_025C_1v80", (HVT, 1.0, 0.15)):
        "the kit's ff model of pfet_01v8_hvt at W 1 um gives 152.4 uA at L 0.1575 um against 142.4 uA at L 0.15 um",
    ("ff_025C_1v80", (HVT, 1.3, 0.15)):
        "the kit's ff model of pfet_01v8_hvt at W 1.3 um gives 196.5 uA at L 0.1575 um against 185.1 uA at L 0.15 um",
    ("ff_025C_1v80", (HVT, 1.6, 0.15)):
        "the kit's ff model of pfet_01v8_hvt at W 1.6 um gives 240.6 uA at L 0.1575 um against 227.4 uA at L 0.15 um",
}


def drawn_cases():
    cases = []
    for corner in CORNERS:
        for size in SIZES:
            reason = KNOWN_MISSES.get((corner, size))
            marks = [pytest.mark.xfail(strict=True, reason=reason)] if reason else []
            cases.append(pytest.param(corner, size, marks=marks, id=f"{corner}-{size[0]}-{size[1]:g}x{size[2]:g}"))
    return cases


@pytest.fixture(scope="module")
def project(tmp_path_factory):
    return pfet_models.failures(SIZES, CORNERS.values(), tmp_path_factory.mktemp("pfet_models"))


def test_corners():
    assert [corner.name for corner in pfet_models.SIGNOFF_CORNERS] == ["tt_025C_1v80", "ss_100C_1v60"]
    assert {name: (corner.process, corner.vdd, corner.temp) for name, corner in CORNERS.items()
            if corner not in pfet_models.SIGNOFF_CORNERS} == {
        "ff_025C_1v80": ("ff", 1.8, 25), "sf_025C_1v80": ("sf", 1.8, 25), "fs_025C_1v80": ("fs", 1.8, 25),
        "tt_n40C_1v80": ("tt", 1.8, -40), "tt_125C_1v80": ("tt", 1.8, 125)}


def test_project_sizes():
    assert {(SVT, 1.0, 0.15), (HVT, 1.0, 0.15), (HVT, 0.64, 0.15), (HVT, 0.42, 1.0)} <= set(SIZES)
    assert {(HVT, 0.42, length) for length in (0.7, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0)} <= set(SIZES)


@pytest.mark.parametrize("corner, size", drawn_cases())
def test_drawn_and_swept_sizes_hold(project, corner, size):
    assert size not in project[corner], project[corner].get(size)


def test_broken_ss_hvt_at_minimum_width(tmp_path):
    sizes = [(HVT, width, length) for width in (0.42, 0.48) for length in (0.4, 0.5, 8.0)]
    found = pfet_models.failures(sizes, [CORNERS["ss_100C_1v60"]], tmp_path)["ss_100C_1v60"]
    assert set(found) == {(HVT, 0.42, 0.4), (HVT, 0.42, 0.5), (HVT, 0.42, 8.0)}
    assert "L 0.38 to 0.4 um" in found[(HVT, 0.42, 0.4)]
    assert "Dsub" in found[(HVT, 0.42, 0.5)] and "negative" in found[(HVT, 0.42, 0.5)]
    assert "Pclm" in found[(HVT, 0.42, 8.0)]


def test_unknown_device_and_sizes_outside_the_kit(tmp_path):
    sizes = [("nokit_pfet", 0.42, 0.5), ("sky130_fd_pr__nfet_01v8", 0.42, 0.5), (HVT, 0.41, 0.5), (HVT, 0.48, 0.5)]
    found = pfet_models.failures(sizes, [CORNERS["tt_025C_1v80"]], tmp_path)["tt_025C_1v80"]
    assert set(found) == set(sizes[:3])
    assert "nokit_pfet" in found[sizes[0]]
    assert "not a pmos" in found[sizes[1]]
    assert "outside every bin" in found[sizes[2]]


def test_nothing_to_check(tmp_path):
    with pytest.raises(PfetModelError):
        pfet_models.failures([], pfet_models.SIGNOFF_CORNERS, tmp_path)
    with pytest.raises(PfetModelError):
        pfet_models.failures(SIZES, [], tmp_path)


def test_steps_stay_inside_the_kit():
    limits = pfet_models.kit_bins(pfet_models.fet_models(CORNERS["tt_025C_1v80"]))[SVT][1]
    along_length, along_width = pfet_models.neighbours(limits, (SVT, 0.42, 0.15))
    assert along_length == [(SVT, 0.42, 0.15), (SVT, 0.42, 0.1575)]
    assert along_width == [(SVT, 0.42, 0.15), (SVT, 0.441, 0.15)]
    along_length, along_width = pfet_models.neighbours(limits, (SVT, 0.443, 0.158))
    assert [point[2] for point in along_length] == [0.1501, 0.158, 0.1659]
    assert [point[1] for point in along_width] == [0.42085, 0.443, 0.46515]


def test_missing_fet_models(tmp_path):
    with pytest.raises(PfetModelError):
        pfet_models.kit_bins(tmp_path / "models_fet.spice")


CURRENT = 10e-6
JUST = 1e-9


@pytest.mark.parametrize("shorter, longer, holds", [
    (CURRENT * (1 + JUST), CURRENT * (1 - JUST), True),
    (CURRENT, CURRENT * (1 - JUST), False),
    (CURRENT * (1 + JUST), CURRENT, False),
    (CURRENT * (1 - JUST), CURRENT * (1 + JUST), False),
    (CURRENT * (1 - JUST), CURRENT * (1 - 2 * JUST), False),
    (CURRENT * (1 + 2 * JUST), CURRENT * (1 + JUST), False),
])
def test_current_falls_with_length(shorter, longer, holds):
    widths = [(0.4, CURRENT * 0.9), (0.42, CURRENT)]
    for lengths in ([(0.95, shorter), (1.0, CURRENT), (1.05, longer)],
                    [(1.05, longer), (0.95, shorter), (1.0, CURRENT)]):
        fault = monotonic_fault(lengths, widths)
        assert (fault is None) == holds, fault
        assert holds or "must fall" in fault


@pytest.mark.parametrize("narrower, wider, holds", [
    (CURRENT * (1 - JUST), CURRENT * (1 + JUST), True),
    (CURRENT, CURRENT * (1 + JUST), False),
    (CURRENT * (1 - JUST), CURRENT, False),
    (CURRENT * (1 + JUST), CURRENT * (1 - JUST), False),
    (CURRENT * (1 + JUST), CURRENT * (1 + 2 * JUST), False),
    (CURRENT * (1 - 2 * JUST), CURRENT * (1 - JUST), False),
])
def test_current_rises_with_width(narrower, wider, holds):
    lengths = [(0.15, CURRENT), (0.1575, CURRENT * 0.9)]
    for widths in ([(0.399, narrower), (0.42, CURRENT), (0.441, wider)],
                   [(0.441, wider), (0.42, CURRENT), (0.399, narrower)]):
        fault = monotonic_fault(lengths, widths)
        assert (fault is None) == holds, fault
        assert holds or "must rise" in fault


def test_one_point_along_an_axis_fails():
    assert "no second L" in monotonic_fault([(1.0, CURRENT)], [(0.42, CURRENT), (0.441, CURRENT * 1.1)])
    assert "no second W" in monotonic_fault([(1.0, CURRENT), (1.05, CURRENT * 0.9)], [(0.42, CURRENT)])


@pytest.mark.parametrize("current", [None, float("nan"), float("inf"), 0.0, -CURRENT])
def test_no_current_fails(current):
    assert pfet_models.current_fault(current)


def test_some_current_holds():
    assert pfet_models.current_fault(1e-12) is None


def write_schematic(folder, *lines):
    folder.mkdir(exist_ok=True)
    (folder / "xl_cell.spice").write_text("\n".join(["* xl_cell", ".subckt xl_cell A Y VPWR VGND", *lines, ".ends"]) + "\n")
    return folder


def test_schematic_sizes(tmp_path):
    folder = write_schematic(tmp_path / "cells",
                             f"XM1 Y A VPWR VPWR {SVT} w=1.0 l=0.15",
                             f"XM2 Y A VPWR VPWR {HVT} w=0.42 l=1.0",
                             f"XM3 Y A VPWR VPWR {SVT} w=1.0 l=0.15",
                             "XM4 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15",
                             f"* {SVT} w=garbled")
    assert pfet_models.schematic_sizes(folder) == [(SVT, 1.0, 0.15), (HVT, 0.42, 1.0)]


@pytest.mark.parametrize("line", [
    f"XM1 Y A VPWR VPWR {SVT} w=1.0 l=",
    f"XM1 Y A VPWR VPWR {SVT} w=1.0u l=0.15",
    f"XM1 Y A VPWR VPWR {SVT} w=1.0",
    f"XM1 Y A VPWR VPWR {SVT} W = 1.0 l=0.15",
    f"XM1 Y A VPWR VPWR {SVT} w=nan l=0.15",
    f"XM1 Y A VPWR VPWR {HVT} w=0 l=1.0",
    f"XM1 Y A VPWR VPWR {SVT}",
])
def test_garbled_schematic_line_fails(tmp_path, line):
    with pytest.raises(PfetModelError):
        pfet_models.schematic_sizes(write_schematic(tmp_path / "cells", line))


def test_missing_or_empty_cells_folder_fails(tmp_path):
    with pytest.raises(PfetModelError):
        pfet_models.schematic_sizes(tmp_path / "none")
    (tmp_path / "empty").mkdir()
    with pytest.raises(PfetModelError):
        pfet_models.project_sizes(tmp_path / "empty")
