import pytest

from exlatt.views import clocking

HEADER = "row,where,value,unit,netlist\n"
ROWS = ("slice_paper_clk_high,tt_025C_1v80,1.1,ns,layout\n"
        "slice_paper_clk_low,tt_025C_1v80,0.4,ns,layout\n"
        "slice_paper_clk_high,ss_100C_1v60,2.2,ns,layout\n"
        "slice_paper_clk_low,ss_100C_1v60,0.7,ns,layout\n")


def values(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return clocking.read_values(path)


def test_a_record_reads_back_by_corner(tmp_path):
    text = clocking.record("xl_slice_paper", values(tmp_path, HEADER + ROWS), "abc1234")
    (tmp_path / "xl_slice_paper_clock.toml").write_text(text)
    run, phases = clocking.read_record("xl_slice_paper", tmp_path)
    assert run == "abc1234"
    assert phases["ss_100C_1v60"] == {"least_clk_high_ns": 2.2, "least_clk_low_ns": 0.7}
    assert phases["tt_025C_1v80"]["least_clk_low_ns"] == 0.4


def test_schematic_runs_are_not_taken(tmp_path):
    text = HEADER + ROWS.replace("2.2,ns,layout", "2.2,ns,schematic")
    with pytest.raises(clocking.ClockingError, match="no slice_paper_clk_high at ss_100C_1v60"):
        clocking.record("xl_slice_paper", values(tmp_path, text), "abc1234")


def test_a_garbled_value_fails(tmp_path):
    with pytest.raises(clocking.ClockingError, match=r"values.csv:3: slice_paper_clk_low .* '0\.4x'"):
        values(tmp_path, HEADER + ROWS.replace("0.4,", "0.4x,"))


def test_a_missing_file_or_column_fails(tmp_path):
    with pytest.raises(clocking.ClockingError, match="no such file"):
        clocking.read_values(tmp_path / "none.csv")
    with pytest.raises(clocking.ClockingError, match="no column netlist"):
        values(tmp_path, "row,where,value,unit\nslice_paper_clk_high,tt_025C_1v80,1.1,ns\n")


def test_a_run_must_name_a_commit(tmp_path):
    with pytest.raises(clocking.ClockingError, match="not a commit"):
        clocking.record("xl_slice_paper", values(tmp_path, HEADER + ROWS), "latest")


def test_a_record_without_a_corner_fails(tmp_path):
    (tmp_path / "xl_slice_paper_clock.toml").write_text(
        'run = "abc1234"\n[tt_025C_1v80]\nleast_clk_high_ns = 1.1\nleast_clk_low_ns = 0.4\n')
    with pytest.raises(clocking.ClockingError, match=r"no \[ss_100C_1v60\]"):
        clocking.read_record("xl_slice_paper", tmp_path)
    with pytest.raises(clocking.ClockingError, match="no record"):
        clocking.read_record("xl_slice_paper", tmp_path / "elsewhere")


def test_the_datasheet_gives_the_phases_with_the_run(tmp_path):
    from exlatt.views import datasheet
    (tmp_path / "xl_slice_paper_clock.toml").write_text(clocking.record(
        "xl_slice_paper", values(tmp_path, HEADER + ROWS), "abc1234"))
    text = "\n".join(datasheet.clock_section("xl_slice_paper", tmp_path))
    assert "run of commit abc1234" in text
    assert "least CLK low time (ns)   0.400         0.700" in text
    with pytest.raises(datasheet.DatasheetError, match="no record"):
        datasheet.clock_section("xl_slice_paper", tmp_path / "elsewhere")
