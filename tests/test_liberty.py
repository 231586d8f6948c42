import os
import time
from pathlib import Path

import pytest

from exlatt import liberty
from exlatt.liberty import LibertyError
from tests.samples import LATCH_SAMPLE as LATCH, SAMPLE, edited, variant

KIT_TT = Path(__file__).parent / "fixtures" / "sky130_fd_sc_hd__tt_025C_1v80.inv_1.lib"
KIT_INV = "sky130_fd_sc_hd__inv_1"
KIT_LATCH_TT = Path(__file__).parent / "fixtures" / "sky130_fd_sc_hd__tt_025C_1v80.dlxtp_1.lib"
LATCH_GROUP = '    latch ("IQ", "IQN") {\n      enable : "G";\n      data_in : "D";\n    }\n'
INV_RISE = '''          values ("0.030, 0.050, 0.120", \\'''


def inverter_table(library, kind="cell_rise"):
    return library.table(library.timing("xl_inv_1", "Y", "A")[0], kind)


def setup_table(library, kind="rise_constraint"):
    group, = library.constraints("xl_latq_1", "D", "G", "setup_falling")
    return library.table(group, kind)


def latch_variant(tmp_path, new):
    return edited(LATCH, tmp_path, (LATCH_GROUP, new))


def line_of(path, needle):
    return next(number for number, line in enumerate(path.read_text().splitlines(), 1) if needle in line)


# lookup

def test_grid_points_are_exact():
    table = inverter_table(liberty.Library(SAMPLE))
    assert table.at(0.15, 0.008) == 0.062
    assert table.at(0.05, 0.002) == 0.030
    assert table.at(0.5, 0.032) == 0.180
    kit = liberty.Library(KIT_TT)
    rise = kit.table(kit.timing(KIT_INV, "Y", "A")[0], "cell_rise")
    assert rise.at(0.1224740, 0.0095206200) == 0.1211221


def test_midpoints_by_hand():
    table = inverter_table(liberty.Library(SAMPLE))
    # centre of the cell (0.05, 0.15) x (0.002, 0.008): (0.030 + 0.050 + 0.040 + 0.062) / 4
    assert table.at(0.1, 0.005) == pytest.approx(0.0455, abs=1e-12)
    # halfway in one index only: (0.050 + 0.062) / 2 and (0.040 + 0.062) / 2
    assert table.at(0.1, 0.008) == pytest.approx(0.056, abs=1e-12)
    assert table.at(0.15, 0.005) == pytest.approx(0.051, abs=1e-12)


def test_kit_table_between_points_by_hand():
    kit = liberty.Library(KIT_TT)
    rise = kit.table(kit.timing(KIT_INV, "Y", "A")[0], "cell_rise")
    # slew 0.06 between 0.0531329 and 0.122474 at the load point 0.00952062:
    # 0.0903158 + (0.06 - 0.0531329) / (0.122474 - 0.0531329) * (0.1211221 - 0.0903158) = 0.0933667
    assert rise.at(0.06, 0.00952062) == pytest.approx(0.0933667, abs=1e-7)


@pytest.mark.parametrize("slew, load, message", [
    (0.6, 0.008, "0.6 lies outside the range 0.05 to 0.5"),
    (0.049, 0.008, "0.049 lies outside the range 0.05 to 0.5"),
    (0.15, 0.033, "0.033 lies outside the range 0.002 to 0.032"),
    (0.15, 0.0019, "0.0019 lies outside the range 0.002 to 0.032"),
])
def test_outside_the_grid_is_refused(slew, load, message):
    table = inverter_table(liberty.Library(SAMPLE))
    with pytest.raises(LibertyError, match=message):
        table.at(slew, load)


def test_extrapolation_when_asked():
    table = inverter_table(liberty.Library(SAMPLE))
    # past the last slew, along the last segment: 0.095 + (0.6 - 0.5) / (0.5 - 0.15) * (0.095 - 0.062)
    assert table.at(0.6, 0.008, extrapolate=True) == pytest.approx(0.1044286, abs=1e-7)
    # below the first load: 0.040 + (0.001 - 0.002) / (0.008 - 0.002) * (0.062 - 0.040)
    assert table.at(0.15, 0.001, extrapolate=True) == pytest.approx(0.0363333, abs=1e-7)


@pytest.mark.parametrize("index", ["0.05, 0.05, 0.5", "0.15, 0.05, 0.5", "0.05, 0.5, 0.15"])
def test_index_not_increasing_fails(tmp_path, index):
    old = '          index_1 ("0.05, 0.15, 0.5");\n          index_2 ("0.002, 0.008, 0.032");\n' + INV_RISE
    path = variant(tmp_path, old, old.replace("0.05, 0.15, 0.5", index))
    library = liberty.Library(path)
    with pytest.raises(LibertyError, match=f"variant.lib:{line_of(path, index)}: index_1 .* not strictly increasing"):
        inverter_table(library)


def test_template_index_not_increasing_fails(tmp_path):
    old = '''  lu_table_template ("delay_3x3_32ff") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.15, 0.5");
    index_2 ("0.002, 0.008, 0.032");'''
    path = variant(tmp_path, old, old.replace('index_2 ("0.002, 0.008, 0.032")', 'index_2 ("0.002, 0.032, 0.008")'))
    library = liberty.Library(path)
    group = library.timing("xl_probe_xor2", "X", "B")[0]
    with pytest.raises(LibertyError, match="index_2 .* not strictly increasing"):
        library.table(group, "cell_rise")


def test_values_of_the_wrong_shape_fail(tmp_path):
    path = variant(tmp_path, INV_RISE, '''          values ("0.030, 0.050", \\''')
    with pytest.raises(LibertyError, match="do not form 3 x 3"):
        inverter_table(liberty.Library(path))


def test_value_that_is_no_number_fails(tmp_path):
    path = variant(tmp_path, INV_RISE, INV_RISE.replace("0.050", "0.05O"))
    with pytest.raises(LibertyError, match=f":{line_of(path, '0.05O')}: '0.05O' is not a number"):
        inverter_table(liberty.Library(path))


# constraint tables

def test_constraint_axes():
    table = setup_table(liberty.Library(LATCH))
    assert table.variables == ["related_pin_transition", "constrained_pin_transition"]
    # rows by the transition of G, columns by that of D
    assert table.at(related=0.15, constrained=0.015) == 0.050
    assert table.at(related=0.015, constrained=0.15) == 0.085
    assert table.at(0.15) == 0.075
    # halfway along D at the first G point: (0.060 + 0.085) / 2
    assert table.at(related=0.015, constrained=0.0825) == pytest.approx(0.0725, abs=1e-12)


def test_middle_of_a_constraint_table():
    library = liberty.Library(LATCH)
    assert setup_table(library).middle() == (0.075, [0.15, 0.15])
    group, = library.constraints("xl_latq_1", "D", "G", "hold_falling")
    assert library.table(group, "fall_constraint").middle() == (-0.060, [0.15, 0.15])


def test_constraint_table_has_no_single_slew():
    with pytest.raises(LibertyError, match="no single transition index"):
        setup_table(liberty.Library(LATCH)).slews()


def test_constraint_outside_the_grid_is_refused():
    with pytest.raises(LibertyError, match="related_pin_transition 2 lies outside the range 0.015 to 1.5"):
        setup_table(liberty.Library(LATCH)).at(related=2.0, constrained=0.15)


def test_kit_constraint_table():
    kit = liberty.Library(KIT_LATCH_TT)
    group, = kit.constraints("sky130_fd_sc_hd__dlxtp_1", "D", "GATE", "hold_falling")
    table = kit.table(group, "fall_constraint")
    assert table.variables == ["related_pin_transition", "constrained_pin_transition"]
    assert table.at(related=0.5, constrained=0.01) == 0.1478659
    assert table.middle() == (-0.0126484, [0.5, 0.5])


# latch groups

def test_latch_groups():
    assert liberty.Library(LATCH).latch("xl_latq_1") == ("IQ", "IQN", "G", "D")
    assert liberty.Library(LATCH).latch("xl_inv_1") is None
    assert liberty.Library(KIT_LATCH_TT).latch("sky130_fd_sc_hd__dlxtp_1") == ("IQ", "IQ_N", "GATE", "D")


def test_latch_with_a_clear_fails(tmp_path):
    path = latch_variant(tmp_path, LATCH_GROUP.replace("    }\n", '      clear : "!R";\n    }\n'))
    with pytest.raises(LibertyError, match="the latch of xl_latq_1 has clear, which this reader does not take"):
        liberty.Library(path).latch("xl_latq_1")


def test_latch_without_enable_fails(tmp_path):
    path = latch_variant(tmp_path, LATCH_GROUP.replace('      enable : "G";\n', ""))
    with pytest.raises(LibertyError, match="latch .* has no attribute enable"):
        liberty.Library(path).latch("xl_latq_1")


# garbled and truncated files

def test_unbalanced_brace_fails(tmp_path):
    old = '      fall_capacitance : 0.0024;\n    }\n'
    path = variant(tmp_path, old, '      fall_capacitance : 0.0024;\n')
    last = len(path.read_text().splitlines())
    with pytest.raises(LibertyError, match=f"variant.lib:{last}: the file ends inside a group opened at line 2"):
        liberty.Library(path)


def test_extra_closing_brace_fails(tmp_path):
    path = variant(tmp_path, "    area : 5.6304;\n", "    area : 5.6304;\n  }\n")
    with pytest.raises(LibertyError, match=f"variant.lib:{line_of(path, 'xl_probe_xor2')}: text after the end"):
        liberty.Library(path)


@pytest.mark.parametrize("whole", [True, False])
def test_unparsed_line_fails(tmp_path, whole):
    path = variant(tmp_path, "    area : 5.6304;\n", "    area : 5.6304;\n    this is not liberty\n")
    with pytest.raises(LibertyError, match=f"variant.lib:{line_of(path, 'this is not')}: cannot parse"):
        liberty.Library(path, whole=whole).cell("xl_inv_1")


def test_unparsed_line_in_the_header_fails(tmp_path):
    path = variant(tmp_path, '  delay_model : "table_lookup";\n', '  delay_model : "table_lookup";\n  garbage here;\n')
    with pytest.raises(LibertyError, match=f"variant.lib:{line_of(path, 'garbage')}: cannot parse"):
        liberty.Library(path)


def test_missing_semicolon_fails(tmp_path):
    path = variant(tmp_path, "    area : 8.4456;", "    area : 8.4456")
    with pytest.raises(LibertyError, match="expected ';'"):
        liberty.Library(path, whole=True)


def test_unclosed_string_fails(tmp_path):
    path = variant(tmp_path, '      function : "A^B";', '      function : "A^B;')
    with pytest.raises(LibertyError, match=f"variant.lib:{line_of(path, 'A^B;')}: string not closed"):
        liberty.Library(path, whole=True)


def test_truncated_file_fails(tmp_path):
    text = SAMPLE.read_text()
    cut = text[:text.index("0.06, 0.075, 0.10")]
    path = tmp_path / "truncated.lib"
    path.write_text(cut)
    last = len(cut.splitlines())
    with pytest.raises(LibertyError, match=f"truncated.lib:{last}: the file ends inside"):
        liberty.Library(path)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.lib"
    path.write_text("")
    with pytest.raises(LibertyError, match="no library group"):
        liberty.Library(path)


def test_duplicate_attribute_fails(tmp_path):
    path = variant(tmp_path, "    area : 8.4456;", "    area : 8.4456;\n    area : 8.4;")
    with pytest.raises(LibertyError, match="attribute area given twice"):
        liberty.Library(path, whole=True)


# missing parts

def test_missing_file_fails(tmp_path):
    with pytest.raises(LibertyError, match="none.lib: no such Liberty file"):
        liberty.Library(tmp_path / "none.lib")


@pytest.mark.parametrize("whole", [True, False])
def test_missing_cell_fails(whole):
    library = liberty.Library(SAMPLE, whole=whole)
    with pytest.raises(LibertyError, match="xl12_sample.lib: no cell xl_nand2_1"):
        library.cell("xl_nand2_1")


def test_missing_table_fails():
    library = liberty.Library(SAMPLE)
    group = library.timing("xl_inv_1", "Y", "A")[0]
    with pytest.raises(LibertyError, match=f"xl12_sample.lib:{group.line}: .* has no rise_constraint table"):
        library.table(group, "rise_constraint")


def test_missing_template_fails(tmp_path):
    path = variant(tmp_path, '  lu_table_template ("delay_3x3_32ff") {', '  lu_table_template ("delay_other") {')
    library = liberty.Library(path)
    with pytest.raises(LibertyError, match="no lu_table_template delay_3x3_32ff"):
        inverter_table(library)


def test_missing_pin_fails():
    library = liberty.Library(SAMPLE)
    with pytest.raises(LibertyError, match="has no pin \\(Z\\)"):
        library.pin("xl_inv_1", "Z")


# the kit's whole library

def test_cell_of_the_kit_library():
    path = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
    start = time.monotonic()
    library = liberty.Library(path)
    rise = library.table(library.timing(KIT_INV, "Y", "A")[0], "cell_rise")
    assert time.monotonic() - start < 10
    fixture = liberty.Library(KIT_TT)
    assert rise.values == fixture.table(fixture.timing(KIT_INV, "Y", "A")[0], "cell_rise").values
    assert len(library.cell_names()) > 400


# slew measurement

def test_slew_conversion_by_hand():
    ours, kit = liberty.Library(SAMPLE), liberty.Library(KIT_TT)
    # a 60 ps edge from 20 % to 80 % is 0.06 / 0.6 = 0.1 ns of full swing in ours, and 0.06 ns in the kit's
    assert ours.index_of_slew(0.06) == pytest.approx(0.1, rel=1e-9)
    assert kit.index_of_slew(0.06) == pytest.approx(0.06, rel=1e-9)
    assert ours.slew_of_index(0.1) == pytest.approx(0.06, rel=1e-9)
    assert kit.slew_of_index(0.1) == pytest.approx(0.1, rel=1e-9)


def test_missing_slew_derate_fails(tmp_path):
    path = variant(tmp_path, "  slew_derate_from_library : 0.6;\n", "")
    with pytest.raises(LibertyError, match="no attribute slew_derate_from_library"):
        liberty.Library(path).index_of_slew(0.06)


def test_unequal_slew_thresholds_fail(tmp_path):
    path = variant(tmp_path, "slew_lower_threshold_pct_fall : 20;", "slew_lower_threshold_pct_fall : 10;")
    with pytest.raises(LibertyError, match="thresholds differ"):
        liberty.Library(path).index_of_slew(0.06)


def test_units():
    library = liberty.Library(SAMPLE)
    assert library.time_scale() == 1.0
    assert library.capacitance_scale() == 1.0
    assert library.leakage_scale() == 1.0
    assert library.energy_scale() == 1.0


def test_unknown_unit_fails(tmp_path):
    path = variant(tmp_path, 'time_unit : "1ns";', 'time_unit : "1fortnight";')
    with pytest.raises(LibertyError, match="unknown time_unit 1fortnight"):
        liberty.Library(path).time_scale()


# functions

@pytest.mark.parametrize("text, vectors", [
    ("!A", {(0,): 1, (1,): 0}),
    ("A'", {(0,): 1, (1,): 0}),
    ("A^B", {(0, 0): 0, (0, 1): 1, (1, 0): 1, (1, 1): 0}),
    ("A B", {(0, 1): 0, (1, 1): 1}),
    ("A+B*!A", {(0, 0): 0, (0, 1): 1, (1, 0): 1}),
    ("!(A&B)|0", {(1, 1): 0, (0, 1): 1}),
])
def test_functions(text, vectors):
    tree = liberty.parse_function(text)
    names = sorted(liberty.support(tree))
    for values, result in vectors.items():
        assert liberty.evaluate(tree, dict(zip(names, values))) == result


def test_xor_binds_tighter_than_and():
    assert liberty.same_function(liberty.parse_function("A&B^C"), liberty.parse_function("A&(B^C)"))
    assert not liberty.same_function(liberty.parse_function("A&B^C"), liberty.parse_function("(A&B)^C"))


@pytest.mark.parametrize("text", ["A&", "(A", "A)", "", "A$B"])
def test_garbled_function_fails(text):
    with pytest.raises(LibertyError):
        liberty.parse_function(text)
