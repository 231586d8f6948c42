import dataclasses
import functools
import math
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest

from exlatt import cells, draw, layers, liberty, rules, template
from exlatt.characterize import cell as characterised, deck, three_state, writer
from exlatt.characterize.corners import Corner, corners
from exlatt.views import datasheet, verilog
from exlatt.views.verilog import VerilogError
from tests.samples import HEAD_SAMPLE as HEAD, edited
from tests import hand
from tests.geometry import region

UM = 1000
SPEC = cells.CELLS["xl_head_x1"]
TT = Corner("tt_025C_1v80", "tt", 1.8, 25)


@functools.cache
def built():
    layout = draw.new_layout()
    return layout, SPEC.generator()(layout)



# layout

def test_two_pfets_one_under_hvtp():
    cell = built()[1]
    gates = region(cell, layers.POLY) & region(cell, layers.DIFF)
    assert gates.count() == 2
    hvtp = region(cell, layers.HVTP)
    keeper = [box for box in gates.each() if not (db.Region(box) & hvtp).is_empty()]
    precharge = [box for box in gates.each() if (db.Region(box) & hvtp).is_empty()]
    assert len(keeper) == 1 and len(precharge) == 1
    keeper, precharge = keeper[0].bbox(), precharge[0].bbox()
    assert (keeper.width() / UM, keeper.height() / UM) == (1.0, 0.42)
    assert (precharge.width() / UM, precharge.height() / UM) == (0.15, 1.0)
    assert hvtp.bbox().contains(keeper.enlarged(round(rules.HVTP_GATE_ENCLOSURE * UM)).p1)
    assert hvtp.bbox().contains(keeper.enlarged(round(rules.HVTP_GATE_ENCLOSURE * UM)).p2)
    assert hvtp.bbox().left - precharge.right >= round(rules.HVTP_GATE_SPACE * UM)


def test_devices_inside_the_nwell():
    cell = built()[1]
    assert (region(cell, layers.DIFF) - region(cell, layers.NWELL)).is_empty()
    assert (region(cell, layers.HVTP) - region(cell, layers.NWELL)).is_empty()


def test_pins_on_li1_tracks():
    cell = built()[1]
    texts = {shape.text_string: shape.text_pos for shape in
             cell.shapes(cell.layout().find_layer(*layers.LI1_LABEL)).each() if shape.is_text()}
    assert sorted(texts) == sorted(SPEC.pins)
    for name, position in texts.items():
        assert template.on_pitch(position.x / UM, template.LI_TRACK_OFFSET, template.LI_TRACK_PITCH), name
        assert template.on_pitch(position.y / UM, template.H_TRACK_OFFSET, template.TRACK), name


def test_width_is_whole_sites():
    width = region(built()[1], layers.BOUNDARY).bbox().width() / UM
    assert math.isclose(width / template.SITE_WIDTH, round(width / template.SITE_WIDTH))


# enable arcs

def test_enables_of_the_head():
    found = three_state.enables(SPEC, "X")
    assert found == [three_state.Enable("X", "CLK", (("KB", 1),), 0, 1),
                     three_state.Enable("X", "KB", (("CLK", 1),), 0, 1)]


def test_enables_of_a_buffer_are_refused():
    buffer = dataclasses.replace(SPEC, pins={"A": "INPUT", "EN": "INPUT", "X": "OUTPUT"}, logic={"X": "A"},
                                 three_state={"X": "!EN"})
    with pytest.raises(characterised.CharacterizeError, match="follows A while driven"):
        three_state.enables(buffer, "X")


def test_an_output_never_released_is_refused():
    stuck = dataclasses.replace(SPEC, logic={"X": "CLK|!CLK"}, three_state={"X": "CLK&!CLK"})
    with pytest.raises(characterised.CharacterizeError, match="no input turns"):
        three_state.enables(stuck, "X")


def test_enable_run_starts_at_the_other_rail():
    item = three_state.enables(SPEC, "X")[0]
    run, (times, stop, slew, load) = three_state.enable_run(item, TT, 2, 1, characterised.SLEWS_NS,
                                                            characterised.LOADS_PF)
    assert run.params["ic_x"] == 0
    assert run.params["l0_clk"] == TT.vdd and run.params["l0_kb"] == TT.vdd
    assert [run.params[f"l{index}_clk"] for index in (1, 2, 3)] == [0, TT.vdd, 0]
    assert run.params["rforce_x"] == 1e20
    assert times[0] < times[1] < times[2] < stop


def ramp_waves(vdd, capacitance, times, stop, slew, output_rise=None):
    """Synthetic waveforms of an enable run: the input goes low, high, low; the output rises after the first
    edge; the supply gives capacitance * vdd while the output rises."""
    time = np.linspace(0, stop, 20001)
    edges = list(zip(times, (0, vdd, 0)))
    level = np.full_like(time, vdd)
    for start, target in edges:
        previous = np.interp(start, time, level)
        after = time >= start
        level[after] = np.clip(previous + (target - previous) * (time[after] - start) / slew,
                               min(previous, target), max(previous, target))
    rise_start = times[0] + slew / 2 + (output_rise or 0)
    output = np.clip((time - rise_start) / slew, 0, 1) * vdd
    supply = np.where((time >= rise_start) & (time < rise_start + slew), -capacitance * vdd / slew, 0.0)
    current = np.gradient(level, time) * -1e-15
    return {"time": time, "v(n_clk)": level, "v(n_x)": output, "i(vin_clk)": current, "i(vvpwr)": supply}


def test_enable_figures_against_a_known_ramp():
    item = three_state.enables(SPEC, "X")[0]
    slew, load = 0.1e-9, 10e-15
    times, stop = three_state.enable_times(slew, load)
    data = ramp_waves(1.8, 12e-15, times, stop, slew, output_rise=40e-12)
    leak = {(("CLK", 0), ("KB", 1)): 0.0, (("CLK", 1), ("KB", 1)): 0.0}
    figures = three_state.enable_figures(data, item, 1.8, times, stop, load, leak)
    # the output starts 40 ps after the input's midpoint and takes half a slew to its own
    assert figures["cell_rise"] == pytest.approx(0.090, abs=1e-3)
    assert figures["rise_transition"] == pytest.approx(0.1, rel=0.02)
    # 12 fF charged from the supply, less the load's 10 fF at vdd squared
    assert figures["rise_power"] == pytest.approx(2e-15 * 1.8 ** 2 * 1e12, rel=0.01)
    assert figures["hidden_rise"] == pytest.approx(0, abs=1e-9)
    assert figures["charge_fall"] == pytest.approx(1e-15 * 1.8 / 1.8 * 1e12, rel=0.01)


def test_enable_figures_need_every_vector():
    item = three_state.enables(SPEC, "X")[0]
    slew, load = 0.1e-9, 10e-15
    times, stop = three_state.enable_times(slew, load)
    data = ramp_waves(1.8, 12e-15, times, stop, slew)
    del data["i(vvpwr)"]
    with pytest.raises(KeyError):
        three_state.enable_figures(data, item, 1.8, times, stop, load, {})


def test_enable_figures_refuse_an_output_left_low():
    item = three_state.enables(SPEC, "X")[0]
    slew, load = 0.1e-9, 10e-15
    times, stop = three_state.enable_times(slew, load)
    data = ramp_waves(1.8, 12e-15, times, stop, slew)
    data["v(n_x)"] = np.zeros_like(data["time"])
    leak = {(("CLK", 0), ("KB", 1)): 0.0, (("CLK", 1), ("KB", 1)): 0.0}
    with pytest.raises(characterised.measure.MeasureError, match="not settled"):
        three_state.enable_figures(data, item, 1.8, times, stop, load, leak)


def test_force_figures_give_the_capacitance():
    vdd, capacitance = 1.8, 2e-15
    first, second, stop = 0.3e-9, 0.95e-9, 1.6e-9
    time = np.linspace(0, stop, 8001)
    level = (np.clip((time - first) / 0.15e-9, 0, 1) - np.clip((time - second) / 0.15e-9, 0, 1)) * vdd
    current = -(capacitance + three_state.FORCE_LOAD) * np.gradient(level, time)
    data = {"time": time, "v(n_x)": level, "i(vin_x_force)": current}
    figures = three_state.force_figures(data, "X", vdd, (first, second, stop))
    assert figures["rise"] == pytest.approx(2e-3, rel=0.01)
    assert figures["fall"] == pytest.approx(2e-3, rel=0.01)

    data["i(vin_x_force)"] = -current
    with pytest.raises(characterised.measure.MeasureError, match="wrong sign"):
        three_state.force_figures(data, "X", vdd, (first, second, stop))


def release_waves(enabled, start, stop, slew, lag, fall):
    time = np.linspace(0, stop, 40001)
    level = np.clip((time - start) / slew, 0, 1) * 1.8
    current = enabled * (1 - np.clip((time - start - lag) / fall, 0, 1))
    return {"time": time, "v(n_clk)": level, "i(vin_x_force)": current}


def test_disable_figures_against_a_known_release():
    item = three_state.enables(SPEC, "X")[0]
    start, stop = 0.3e-9, 1.2e-9
    data = release_waves(100e-6, start, stop, 0.1e-9, 20e-12, 100e-12)
    delay, ramp = three_state.disable_figures(data, item, 1.8, (start, stop))
    # input midpoint 50 ps into its edge, current at half 20 + 50 ps into it; 80 % to 20 % in 60 ps
    assert delay == pytest.approx(0.020, abs=5e-4)
    assert ramp == pytest.approx(0.060 / characterised.SLEW_DERATE, rel=0.01)


def test_disable_figures_refuse_a_current_of_the_wrong_sign():
    item = three_state.enables(SPEC, "X")[0]
    start, stop = 0.3e-9, 1.2e-9
    data = release_waves(-100e-6, start, stop, 0.1e-9, 20e-12, 100e-12)
    with pytest.raises(characterised.measure.MeasureError, match="wrong sign"):
        three_state.disable_figures(data, item, 1.8, (start, stop))


def test_disable_figures_refuse_a_driver_left_on():
    item = three_state.enables(SPEC, "X")[0]
    start, stop = 0.3e-9, 1.2e-9
    data = release_waves(100e-6, start, stop, 0.1e-9, 20e-12, 100e-12)
    data["i(vin_x_force)"] = np.maximum(data["i(vin_x_force)"], 30e-6)
    with pytest.raises(characterised.measure.MeasureError, match="no falling crossing|still flows"):
        three_state.disable_figures(data, item, 1.8, (start, stop))


def test_deck_holds_the_forcing_source(tmp_path):
    netlist = tmp_path / "xl_head_x1.spice"
    netlist.write_text(".subckt xl_head_x1 CLK KB X VPWR VGND\n.ends\n")
    text = deck.deck_text("xl_head_x1", TT, netlist, ["CLK", "KB", "X", "VPWR", "VGND"], ["CLK", "KB"], ["X"], [],
                          "", three_state=["X"])
    assert ".ic v(n_x)={ic_x}" in text
    assert "rforce_x n_x n_x_force {rforce_x}" in text
    assert "vin_x_force n_x_force 0 pwl(" in text
    with pytest.raises(deck.DeckError, match="not an output"):
        deck.deck_text("xl_head_x1", TT, netlist, ["CLK", "KB", "X", "VPWR", "VGND"], ["CLK", "KB"], ["X"], [], "",
                       three_state=["KB"])


# Liberty

def head_result():
    grid = [[0.1] * 5 for _ in range(5)]
    arcs = [characterised.Arc("X", pin, "negative_unate", {"cell_rise": grid, "rise_transition": grid,
                                                            "rise_power": grid}, "three_state_enable")
            for pin in ("CLK", "KB")]
    hidden = ([0.001] * 5, [0.002] * 5)
    return characterised.Result("xl_head_x1", TT.name, characterised.SLEWS_NS, characterised.LOADS_PF,
                                [("CLK&KB", 0.01)], {"CLK": (0.0015, 0.0016), "KB": (0.0026, 0.0027),
                                                     "X": (0.0008, 0.0009)}, arcs, 2,
                                pin_power={"CLK": hidden, "KB": hidden})


def test_writer_gives_the_three_state_pin():
    lines = writer.cell_group(SPEC, head_result(), 11.26)
    text = "\n".join(lines)
    block = text[text.index('pin ("X")'):]
    assert 'three_state : "CLK&KB";' in block
    assert "capacitance : 0.00085;" in block
    assert "timing_type : three_state_enable;" in block
    assert "cell_fall" not in block and "fall_power" not in block


def test_writer_refuses_a_combinational_arc_without_its_fall():
    result = head_result()
    result.arcs[0].timing_type = "combinational"
    with pytest.raises(writer.WriterError, match="lacks a table"):
        writer.cell_group(SPEC, result, 11.26)


# Verilog

def model(path=HEAD):
    return verilog.verilog_text(liberty.Library(path, whole=True), "xl_head_x1", SPEC)


def test_head_model():
    text = model()
    assert "  assign X = (CLK & KB) ? 1'bz : ~(CLK & KB);\n" in text
    # middle slew 0.15 ns, load 0.008 pF
    assert "    (CLK => X) = 0.060;\n" in text
    assert "    (KB => X) = 0.970;\n" in text


def test_model_needs_the_three_state_condition(tmp_path):
    with pytest.raises(VerilogError, match="three-state when none in the Liberty"):
        model(edited(HEAD, tmp_path, ('      three_state : "CLK&KB";\n', "")))


def test_model_refuses_another_condition(tmp_path):
    with pytest.raises(VerilogError, match="three-state when CLK in the Liberty"):
        model(edited(HEAD, tmp_path, ('three_state : "CLK&KB";', 'three_state : "CLK";')))


def test_model_refuses_an_enable_arc_with_no_delay(tmp_path):
    text = HEAD.read_text()
    start = text.index('        cell_rise ("delay_3x3_32ff")', text.index('related_pin : "KB";'))
    end = text.index("        }\n", start) + len("        }\n")
    path = tmp_path / "variant.lib"
    path.write_text(text[:start] + text[end:])
    with pytest.raises(VerilogError, match="no delay table|has no cell_rise"):
        model(path)


# datasheet

def test_datasheet_rows_of_the_enable_arcs():
    library = liberty.Library(HEAD, whole=True)
    rows = datasheet.figures(library, "xl_head_x1", [("CLK", "X"), ("KB", "X")], ["CLK", "KB"],
                             hidden=["CLK", "KB"])
    labels = [label for label, _ in rows]
    assert "CLK to X, rise delay" in labels and "KB to X, rise transition" in labels
    assert "CLK to X, internal energy, rise" in labels
    assert not any("fall delay" in label for label in labels)
    assert rows[("CLK to X, disable delay", "ps")] == pytest.approx(-23.5, rel=1e-3)
    # 0.1 ns ramp and 10 fF, between the sample's points: 0.055 + 0.13 * 2 / 24 ns
    assert rows[("CLK to X, rise delay", "ps")] == pytest.approx(65.83, rel=1e-3)


def test_model_takes_the_disable_arcs():
    assert "three_state_disable" in HEAD.read_text()
    assert "(CLK => X) = 0.060;" in model()


def test_datasheet_spec_rows(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[[spec]]\nname = "contention_margin"\ncell = "xl_head_x1"\nfigure = "contention.margin_v"\n'
                      'min = 0.4\nunit = "V"\nabout = "margin"\n\n[[spec]]\nname = "other"\nfigure = "a.b"\nmax = 1\n')
    assert datasheet.spec_rows(config, "xl_head_x1") == [("contention_margin", "margin", "min 0.4 V")]
    assert datasheet.spec_rows(config, "xl_inv_1") == []


# X capacitance against a small-signal run

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted" / "xl_head_x1.spice"
BUILT_TT = ROOT / "build" / "lib" / "xl12_tt_025C_1v80.lib"


def small_signal_capacitance(folder, corner, netlist, level):
    """Capacitance of X with both devices off, from an AC run at one bias level (F)."""
    vdd = corner.vdd
    frequency = 1e6
    lines = ["* X alone", *corner.model_lines(), f".include {netlist}", "xdut clk kb x vpwr 0 xl_head_x1",
             f"vpwr vpwr 0 {vdd}", f"vclk clk 0 {vdd}", f"vkb kb 0 {vdd}", f"vx x 0 dc {level} ac 1",
             ".control", f"ac lin 1 {frequency} {frequency}", "let current = imag(i(vx))",
             f'echo "{deck.MARK} current $&current"', "quit", ".endc", ".end"]
    figures = deck.echoed(characterised.run_ngspice(Path(folder), "\n".join(lines) + "\n"))
    return abs(figures["current"]) / (2 * math.pi * frequency)


def test_x_capacitance_against_small_signal(tmp_path):
    assert EXTRACTED.is_file(), f"no {EXTRACTED.relative_to(ROOT)}: run make extract first"
    assert BUILT_TT.is_file(), f"no {BUILT_TT.relative_to(ROOT)}: run make liberty first"
    library = liberty.Library(BUILT_TT, whole=True)
    charged = library.pin("xl_head_x1", "X").number("capacitance") * library.capacitance_scale() * 1e-12
    # the junctions' capacitance falls with reverse bias, so the charge over the full swing lies between
    # the small-signal figures at the rails
    low = small_signal_capacitance(tmp_path / "low", TT, EXTRACTED, 0.0)
    high = small_signal_capacitance(tmp_path / "high", TT, EXTRACTED, TT.vdd)
    assert min(low, high) * 0.95 <= charged <= max(low, high) * 1.05, (charged, low, high)


def test_liberty_does_not_follow_the_order_of_the_pool():
    from exlatt.characterize import latch
    grid = [[0.1] * 5 for _ in range(5)]
    tables = {name: grid for name in writer.TABLES + writer.POWER}
    constraint = latch.Constraint("A", "A", "setup_falling", {"rise_constraint": [[0.1] * 3] * 3,
                                                             "fall_constraint": [[0.1] * 3] * 3},
                                  (0.015, 0.15, 1.5), (0.015, 0.15, 1.5))
    inverter = characterised.Result("xl_inv_1", TT.name, characterised.SLEWS_NS, characterised.LOADS_PF,
                                    [("A", 0.2)], {"A": (0.002, 0.002)},
                                    [characterised.Arc("Y", "A", "negative_unate", tables)], 2, [constraint])
    lef_folder = ROOT / "lef"
    first = writer.liberty(TT, [head_result(), inverter], cells.CELLS, lef_folder)
    second = writer.liberty(TT, [inverter, head_result()], cells.CELLS, lef_folder)
    assert first == second


# disable delay and enable energy against decks written apart, with ngspice's own measurements

def built_table(related, timing_type, kind, slew_index, load_index):
    assert BUILT_TT.is_file(), f"no {BUILT_TT.relative_to(ROOT)}: run make liberty first"
    library = liberty.Library(BUILT_TT, whole=True)
    if kind.endswith("_power"):
        groups = library.internal_power("xl_head_x1", "X", related)
    else:
        groups = [group for group in library.timing("xl_head_x1", "X", related) if group.timing_type() == timing_type]
    assert len(groups) == 1
    table = library.table(groups[0], kind)
    return table.at(table.slews()[slew_index], table.loads()[load_index])


def separate_run(folder, lines):
    assert EXTRACTED.is_file(), f"no {EXTRACTED.relative_to(ROOT)}: run make extract first"
    deck_lines = ["* xl_head_x1 alone", *TT.model_lines(), f".include {EXTRACTED}", "xdut clk kb x vpwr 0 xl_head_x1",
                  f"vpwr vpwr 0 {TT.vdd}", f"vkb kb 0 {TT.vdd}", *lines, ".end"]
    return deck.echoed(characterised.run_ngspice(Path(folder), "\n".join(deck_lines) + "\n"))


def test_disable_delay_against_a_separate_run(tmp_path):
    slew = characterised.SLEWS_NS[2]
    vdd = TT.vdd
    figures = separate_run(tmp_path, [
        f"vclk clk 0 pwl(0 0 1n 0 {1 + slew}n {vdd})", f"vx x 0 {vdd / 2}", ".control", "tran 1p 2n 0 2p",
        "meas tran enabled find i(vx) at=1n", "let half = enabled / 2",
        f"meas tran input when v(clk)={vdd / 2} rise=1", "meas tran released when i(vx)=$&half fall=1 td=1n",
        "let delay = released - input", f'echo "{deck.MARK} delay $&delay"', "quit", ".endc"])
    assert built_table("CLK", "three_state_disable", "cell_fall", 2, 0) == pytest.approx(figures["delay"] * 1e9,
                                                                                          abs=0.002)


def test_enable_energy_against_a_separate_run(tmp_path):
    slew, load = characterised.SLEWS_NS[2], characterised.LOADS_PF[1]
    vdd = TT.vdd
    figures = separate_run(tmp_path, [
        f"vclk clk 0 pwl(0 {vdd} 1n {vdd} {1 + slew}n 0)", f"cx x 0 {load}p", ".ic v(x)=0", ".control",
        "tran 1p 4n 0 2p", "meas tran charge integ i(vpwr) from=1n to=4n", f'echo "{deck.MARK} charge $&charge"',
        "quit", ".endc"])
    energy = -vdd * figures["charge"] - load * 1e-12 * vdd ** 2
    assert built_table("CLK", "three_state_enable", "rise_power", 2, 1) == pytest.approx(energy * 1e12, rel=0.05)


# leakage: signoff's comparison meets roundoff here, so the Liberty's states are bounded instead

LEAKAGE_BOUND_PW = 1e-3


def leaking_states(path, name, bound_pw):
    """The leakage states of a cell that lie above the bound, and the number of states read."""
    library = liberty.Library(path, whole=True)
    states = library.cell(name).subgroups("leakage_power")
    if not states:
        raise liberty.LibertyError(f"{path}: {name} has no leakage states")
    scale = library.leakage_scale() * 1000
    return [group.text("when") for group in states if group.number("value") * scale > bound_pw], len(states)


@pytest.mark.parametrize("name", ["xl_head_x1", "xl_head_x2"])
def test_head_leakage_is_below_the_bound(name):
    assert BUILT_TT.is_file(), f"no {BUILT_TT.relative_to(ROOT)}: run make liberty first"
    for path in (BUILT_TT, BUILT_TT.with_name("xl12_ss_100C_1v60.lib")):
        above, count = leaking_states(path, name, LEAKAGE_BOUND_PW)
        assert count == 4 and above == [], path


def test_leakage_just_past_the_bound_is_found(tmp_path):
    # the sample's 0.005 nW states are 5 pW; one moved to just past 1 fW, the others below it
    path = edited(HEAD, tmp_path, ('      when : "CLK&!KB";\n      value : 0.005;', '      when : "CLK&!KB";\n      value : 1.001e-6;'),
                  ('      when : "CLK&KB";\n      value : 0.005;', '      when : "CLK&KB";\n      value : 0.999e-6;'),
                  ('      when : "!CLK&KB";\n      value : 0.01;', '      when : "!CLK&KB";\n      value : 0.5e-6;'),
                  ('      when : "!CLK&!KB";\n      value : 0.03;', '      when : "!CLK&!KB";\n      value : 0.2e-6;'))
    assert leaking_states(path, "xl_head_x1", LEAKAGE_BOUND_PW) == (["CLK&!KB"], 4)


def test_leakage_bound_needs_states(tmp_path):
    text = HEAD.read_text()
    start = text.index("    leakage_power () {", text.index('cell ("xl_head_x1")'))
    end = text.index("    pg_pin", start)
    path = tmp_path / "variant.lib"
    path.write_text(text[:start] + text[end:])
    with pytest.raises(liberty.LibertyError, match="no leakage states"):
        leaking_states(path, "xl_head_x1", LEAKAGE_BOUND_PW)


# the head's supply current simulated apart from the characteriser, whose Liberty writes it as no leakage

@pytest.mark.parametrize("corner", corners(ROOT / "signoff" / "exlatt.limits.toml"), ids=lambda corner: corner.name)
@pytest.mark.parametrize("clk, kb", [(0, 0), (0, 1), (1, 0), (1, 1)])
@pytest.mark.parametrize("name", ["xl_head_x1", "xl_head_x2"])
def test_head_supply_current_is_under_the_characteriser_floor(tmp_path, name, corner, clk, kb):
    netlist = ROOT / "build" / "extracted" / f"{name}.spice"
    current = hand.supply_current(f"{name} supply current at its operating point, CLK = {clk} and KB = {kb}",
                                  [f"Xhead clk kb x vpwr 0 {name}", f"Vclk clk 0 {{{clk} * vdd}}",
                                   f"Vkb kb 0 {{{kb} * vdd}}"], corner, [netlist], tmp_path)
    assert abs(current) < characterised.LEAKAGE_FLOOR
