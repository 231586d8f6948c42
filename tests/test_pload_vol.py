import functools
import math
from pathlib import Path

import pytest

from exlatt.benches import head, run, vol
from exlatt.characterize.corners import corners
from exlatt.lattice import library, netlist, weakest

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build/extracted"
CORNERS = corners(ROOT / "signoff/exlatt.toml")
LOAD_FIGURES = ("x_low_v", "chain_kohm", "load_kohm", "static_ua", "rise_ns")


@functools.cache
def load_figures(corner_name, folder):
    corner = next(corner for corner in CORNERS if corner.name == corner_name)
    netlists = [EXTRACTED / f"{cell}.spice" for cell in ("xl_switch4", "xl_inv_1", head.LOAD)]
    return run.run((ROOT / "benches/pload.sp").read_text(), corner, netlists, folder, expected=LOAD_FIGURES)


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    base = tmp_path_factory.mktemp("pload")
    return {corner.name: load_figures(corner.name, base / corner.name) for corner in CORNERS}


# the worst-case resistance

def test_worst_in_both_orders():
    low, high = ("xl_lattice_a", 14.0), ("xl_lattice_b", 24.0)
    assert vol.worst([low, high]) == high
    assert vol.worst([high, low]) == high


def test_worst_counts_the_chain():
    result = vol.Corner("ss", 1.6, {"xl_lattice_paper": 24.0}, 26.2, 259.0, 0.17, 6.2, {"xl_lattice_paper": 0.16})
    assert result.worst() == (vol.CHAIN, 26.2)
    result = vol.Corner("ss", 1.6, {"xl_lattice_paper": 27.0}, 26.2, 259.0, 0.17, 6.2, {"xl_lattice_paper": 0.16})
    assert result.worst() == ("xl_lattice_paper", 27.0)


@pytest.mark.parametrize("resistances", [[], [("xl_lattice_paper", float("nan"))], [("chain", -1.0)],
                                         [("chain", "26")]])
def test_worst_refuses_bad_resistances(resistances):
    with pytest.raises(vol.VolError):
        vol.worst(resistances)


# the limit

def test_limit_just_above_and_below():
    assert vol.meets(0.299, 0.3)
    assert vol.meets(0.3, 0.3)
    assert not vol.meets(0.301, 0.3)


def test_limit_refuses_a_garbled_level():
    with pytest.raises(vol.VolError):
        vol.meets(float("nan"), 0.3)


def test_stated_vol_from_the_configuration(tmp_path):
    assert vol.stated_vol() == 0.3
    config = tmp_path / "exlatt.toml"
    config.write_text('[[spec]]\nname = "pload_vol"\nfigure = "pload.x_low_v"\nmin = 0.3\n')
    with pytest.raises(vol.VolError, match="no .* row pload_vol with a max"):
        vol.stated_vol(config)
    config.write_text('[[spec]\nname = "pload_vol"\n')
    with pytest.raises(vol.VolError):
        vol.stated_vol(config)
    with pytest.raises(vol.VolError):
        vol.stated_vol(tmp_path / "missing.toml")


# the bench's output

def test_bench_output_with_a_missing_figure_fails():
    log = "x_low_v = 0.17\nchain_kohm = 26.2\nload_kohm = 259\nstatic_ua = 6.2\n"
    with pytest.raises(run.BenchError, match="rise_ns"):
        run.figures(log, LOAD_FIGURES)


@pytest.mark.parametrize("value", ["nan", "0.17V0", "inf"])
def test_bench_output_with_a_garbled_figure_fails(value):
    log = f"x_low_v = {value}\nchain_kohm = 26.2\nload_kohm = 259\nstatic_ua = 6.2\nrise_ns = 2.7\n"
    with pytest.raises(run.BenchError, match="x_low_v"):
        run.figures(log, LOAD_FIGURES)


# the division against the bench

def test_division_of_the_simulated_resistances_against_the_bench(measured):
    for corner in CORNERS:
        figures = measured[corner.name]
        predicted = vol.division(corner.vdd, figures["chain_kohm"], figures["load_kohm"])
        assert vol.within_band(predicted, figures["x_low_v"]), (corner.name, predicted, figures["x_low_v"])


def test_division_catches_a_factor_of_two(measured):
    for corner in CORNERS:
        figures = measured[corner.name]
        for chain, load in ((2, 1), (0.5, 1), (1, 2), (1, 0.5)):
            predicted = vol.division(corner.vdd, chain * figures["chain_kohm"], load * figures["load_kohm"])
            assert not vol.within_band(predicted, figures["x_low_v"]), (corner.name, chain, load)


def test_band_just_inside_and_outside():
    assert vol.within_band(1.0 + vol.DIVISION_BAND - 0.001, 1.0)
    assert not vol.within_band(1.0 + vol.DIVISION_BAND + 0.001, 1.0)
    assert vol.within_band(1.0 - vol.DIVISION_BAND + 0.001, 1.0)
    assert not vol.within_band(1.0 - vol.DIVISION_BAND - 0.001, 1.0)
    with pytest.raises(vol.VolError):
        vol.within_band(0.2, 0.0)


def test_static_current_is_the_chain_current(measured):
    """The load's supply current with X low, against X over the chain's resistance."""
    for corner in CORNERS:
        figures = measured[corner.name]
        hand = figures["x_low_v"] / figures["chain_kohm"] * 1000
        assert hand == pytest.approx(figures["static_ua"], rel=0.25), corner.name


def test_rise_time_against_a_constant_current(measured, tmp_path):
    """X rising from the low level to 90 % of VDD into 10 fF plus the load's and the inverter's own capacitance,
    charged by the load's current at X = 0 as a constant; the current falls as X rises, so the hand figure is a
    lower bound within a factor of 2 of the bench."""
    for corner in CORNERS:
        figures = measured[corner.name]
        current = corner.vdd / (figures["load_kohm"] * 1000)
        swing = 0.9 * corner.vdd - figures["x_low_v"]
        hand = head.RISE_LOAD_FF * 1e-15 * swing / current * 1e9
        assert hand < figures["rise_ns"] < 2 * hand, (corner.name, hand, figures["rise_ns"])


# the testbenches

def test_lattice_bench_at_the_weakest_vector():
    deck = vol.lattice_deck("xl_lattice_paper", library.PAPER)
    vector = weakest.weakest_vector(library.PAPER, ("a", "b", "c", "d"))
    assert f"the weakest vector {vector.bits} " in deck
    ports = netlist.ports(library.PAPER)
    assert f"Xlattice x 0 {' '.join(port.lower() for port in ports[2:-2])} vpwr 0 xl_lattice_paper" in deck
    for port in ports[2:-2]:
        bit = vector.assignment[port.removesuffix("_N").lower()]
        level = "vdd" if bit != port.endswith("_N") else "0"
        assert f"V{port.lower()} {port.lower()} 0 {{{level}}}" in deck


def test_load_bench_chain_is_the_rated_path():
    deck = head.pload_deck()
    assert sum(line.startswith("Xt") and line.endswith("xl_switch4") for line in deck.splitlines()) == head.LOAD_RATED
    assert "Rt3 s3 0 {tile_extra}" in deck
    assert "xl_foot_x1" not in deck


def test_chain_refuses_no_tiles():
    with pytest.raises(ValueError):
        head.chain(0, "x", "foot", "vpwr")


def test_record_names_the_slowest_corner_and_the_commit():
    results = [vol.Corner("tt", 1.8, {"xl_lattice_paper": 14.1}, 15.4, 161.0, 0.18, 11.2, {"xl_lattice_paper": 0.16}),
               vol.Corner("ss", 1.6, {"xl_lattice_paper": 24.0}, 26.2, 259.0, 0.17, 6.2, {"xl_lattice_paper": 0.16})]
    for order in (results, results[::-1]):
        text, met = vol.record(order, 0.3, "abc1234")
        assert met
        assert "at commit abc1234" in text
        assert "The slowest corner is ss" in text
        assert f"{vol.number(0.3 / 26.2 * 1000)} uA" in text
    high = [results[0], vol.Corner("ss", 1.6, {"xl_lattice_paper": 24.0}, 26.2, 259.0, 0.31, 6.2,
                                   {"xl_lattice_paper": 0.16})]
    assert not vol.record(high, 0.3, "abc1234")[1]


def test_committed_record_holds_the_stated_vol():
    text = vol.RECORD.read_text()
    assert text.startswith(f".. written by {vol.COMMAND} --derive --run ")
    assert f"a VOL of {vol.stated_vol():g} V" in text
    assert "Every X above is at or below the stated VOL." in text
    assert math.isfinite(vol.stated_vol())
