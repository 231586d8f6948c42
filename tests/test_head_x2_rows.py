import re
from pathlib import Path

import pytest

from exlatt.benches import head, run
from exlatt.characterize.corners import corners

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build/extracted"
CORNERS = corners(ROOT / "signoff/exlatt.toml")
X1, X2 = head.HEADS

# the x2 head into twice the load against the x1 head into its own: its precharge is twice as wide, and the
# drain of the second finger adds its own capacitance to X
PRECHARGE_BAND = (0.8, 1.25)

PRECHARGE = re.compile(r"^(x\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__pfet_01v8\s(.*)$", re.I)


def precharge_ratio(x1_ns, x2_ns):
    if x1_ns <= 0 or x2_ns <= 0:
        raise ValueError(f"precharge times of {x1_ns} and {x2_ns} ns")
    return x2_ns / x1_ns


def within(ratio, band=PRECHARGE_BAND):
    return band[0] <= ratio <= band[1]


def halved_precharge(text):
    """The netlist with every plain pfet (the precharge fingers) at half its width, the x1 head's total."""
    lines, count = [], 0
    for line in text.splitlines():
        if PRECHARGE.match(line.strip()):
            line, found = re.subn(r"(\bw\s*=\s*)([0-9.eE+-]+)",
                                  lambda match: f"{match[1]}{float(match[2]) / 2:g}", line, flags=re.I)
            count += found
        lines.append(line)
    if not count:
        raise ValueError("no precharge device in the netlist")
    return "\n".join(lines) + "\n"


def bench(name, corner, folder, netlists, expected):
    return run.run((ROOT / "benches" / f"{name}.sp").read_text(), corner, netlists, folder, expected=expected)


def precharge_time(head_cell, corner, folder, netlist=None):
    bench_name = "precharge" + (X2.suffix if head_cell == X2.cell else "")
    return bench(bench_name, corner, folder, [netlist or EXTRACTED / f"{head_cell}.spice"],
                 ("precharge_ns",))["precharge_ns"]


def test_ratio_just_inside_and_outside():
    assert within(PRECHARGE_BAND[1] - 0.001) and not within(PRECHARGE_BAND[1] + 0.001)
    assert within(PRECHARGE_BAND[0] + 0.001) and not within(PRECHARGE_BAND[0] - 0.001)
    assert precharge_ratio(0.2, 0.3) == pytest.approx(1.5)
    assert precharge_ratio(0.3, 0.2) == pytest.approx(2 / 3)
    with pytest.raises(ValueError):
        precharge_ratio(0, 0.2)


def test_benches_of_the_x2_head():
    assert X2.rated == 4 and X2.load_ff == 2 * X1.load_ff
    contention = head.contention_deck(X2)
    assert sum(line.startswith("Xt") and line.endswith("xl_switch4") for line in contention.splitlines()) == 4
    assert "Rt4 s4 foot {tile_extra}" in contention
    assert "Cload x 0 20f" in head.precharge_deck(X2)
    assert sum(line.startswith("Xt") and " 0 0 xl_switch4" in line for line in head.hold_deck(X2).splitlines()) == 4


def test_precharge_into_twice_the_load_within_the_band(tmp_path):
    for corner in CORNERS:
        x1 = precharge_time(X1.cell, corner, tmp_path / corner.name / "x1")
        x2 = precharge_time(X2.cell, corner, tmp_path / corner.name / "x2")
        assert within(precharge_ratio(x1, x2)), (corner.name, x1, x2)


def test_precharge_of_half_the_width_fails_the_band(tmp_path):
    netlist = tmp_path / "xl_head_x2.spice"
    netlist.write_text(halved_precharge((EXTRACTED / "xl_head_x2.spice").read_text()))
    for corner in CORNERS:
        x1 = precharge_time(X1.cell, corner, tmp_path / corner.name / "x1")
        x2 = precharge_time(X2.cell, corner, tmp_path / corner.name / "x2", netlist)
        assert not within(precharge_ratio(x1, x2)), (corner.name, x1, x2)


def test_halved_precharge_refuses_a_netlist_without_one():
    with pytest.raises(ValueError):
        halved_precharge("XM2 X KB VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.85\n")


def test_contention_of_the_x2_head_beside_the_x1_head(tmp_path):
    """The x2 keeper is the stronger one, and the path one switch longer, so X sits higher than under the x1 head."""
    for corner in CORNERS:
        figures = {}
        for rated in (X1, X2):
            netlists = [EXTRACTED / f"{cell}.spice" for cell in (rated.cell, "xl_switch4", "xl_foot_x1", "xl_inv_1")]
            figures[rated.cell] = bench(f"contention{rated.suffix}", corner, tmp_path / corner.name / rated.cell,
                                        netlists, ("x_v", "keeper_kohm", "margin_v"))
        assert figures[X2.cell]["keeper_kohm"] < figures[X1.cell]["keeper_kohm"], corner.name
        assert figures[X2.cell]["x_v"] > figures[X1.cell]["x_v"], corner.name
