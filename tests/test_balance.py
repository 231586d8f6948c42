import pytest

from exlatt.characterize import balance
from tests.samples import SAMPLE

INDEX_1 = "0.05, 0.15, 0.5"
SLEWS = (0.05, 0.15, 0.5)
INDEX_2 = "0.002, 0.008, 0.032"
BASE = [[0.040, 0.060, 0.120], [0.050, 0.070, 0.130], [0.080, 0.100, 0.160]]


def grid(values):
    return ", \\\n            ".join('"' + ", ".join(f"{value:.6g}" for value in row) + '"' for row in values)


def library(tmp_path, rise, fall, cell=balance.CELL):
    """The sample's header with one buffer whose rise and fall tables are given."""
    header = SAMPLE.read_text().split('  cell ("')[0]
    tables = "".join(f"""
        {kind} ("delay_3x3_32ff") {{
          index_1 ("{INDEX_1}");
          index_2 ("{INDEX_2}");
          values ({grid(values)});
        }}""" for kind, values in (("cell_rise", rise), ("cell_fall", fall)))
    text = f"""{header}  cell ("{cell}") {{
    area : 5.0;
    pin ("A") {{
      direction : "input";
      capacitance : 0.002;
    }}
    pin ("X") {{
      direction : "output";
      function : "A";
      timing () {{
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;{tables}
      }}
    }}
  }}
}}
"""
    path = tmp_path / "buffer.lib"
    path.write_text(text)
    return path


def scaled(factor, row=None, column=None):
    return [[value * (factor if (row in (None, i) and column in (None, j)) else 1) for j, value in enumerate(line)]
            for i, line in enumerate(BASE)]


def config(tmp_path, limit):
    path = tmp_path / "spec.toml"
    path.write_text(f'[[spec]]\nname = "{balance.ROW}"\nfigure = "clkbuf.ratio"\nmax = {limit}\n')
    return path


def test_stated_ratio_is_read_from_the_row(tmp_path):
    assert balance.stated_ratio(config(tmp_path, 1.2)) == 1.2


@pytest.mark.parametrize("text", ['[[spec]]\nname = "other"\nmax = 1.2\n', f'[[spec]]\nname = "{balance.ROW}"\nmin = 1\n',
                                  "[[spec]\n"])
def test_a_missing_or_garbled_row_fails(tmp_path, text):
    path = tmp_path / "spec.toml"
    path.write_text(text)
    with pytest.raises(balance.BalanceError):
        balance.stated_ratio(path)


def test_a_limit_below_one_is_refused(tmp_path):
    with pytest.raises(balance.BalanceError, match="below 1"):
        balance.stated_ratio(config(tmp_path, 0.9))


@pytest.mark.parametrize("slower", ["rise", "fall"])
def test_just_past_the_ratio_fails_in_both_orders(tmp_path, slower):
    limit = 1.2
    past = scaled(limit * 1.01, row=1, column=2)
    rise, fall = (past, BASE) if slower == "rise" else (BASE, past)
    point, holds = balance.check(library(tmp_path, rise, fall), limit)
    assert not holds
    assert point.slower == slower
    assert (point.slew, point.load) == (0.15, 0.032)
    assert point.ratio == pytest.approx(limit * 1.01)


@pytest.mark.parametrize("slower", ["rise", "fall"])
def test_just_inside_the_ratio_holds_in_both_orders(tmp_path, slower):
    limit = 1.2
    inside = scaled(limit * 0.99, row=1, column=0)
    rise, fall = (inside, BASE) if slower == "rise" else (BASE, inside)
    point, holds = balance.check(library(tmp_path, rise, fall), limit)
    assert holds
    assert point.slower == slower
    assert (point.slew, point.load) == (0.15, 0.002)


def test_transitions_past_the_bound_are_left_out(tmp_path):
    rise = scaled(3, row=2)
    point, holds = balance.check(library(tmp_path, rise, BASE), 1.2)
    assert holds and point.slew <= balance.MAX_TRANSITION
    found = balance.points(balance.liberty.Library(library(tmp_path, rise, BASE)), max_transition=0.5)
    assert max(found, key=lambda item: item.ratio).ratio == pytest.approx(3)


def test_the_bound_itself_is_judged(tmp_path):
    assert SLEWS[1] == balance.MAX_TRANSITION
    point, holds = balance.check(library(tmp_path, scaled(1.3, row=1), BASE), 1.2)
    assert not holds and point.slew == balance.MAX_TRANSITION


def test_the_worst_point_is_taken_whichever_edge_is_slower(tmp_path):
    rise = scaled(1.3, row=0, column=0)
    fall = scaled(1.1, row=2, column=2)
    point, _ = balance.check(library(tmp_path, rise, fall), 2)
    assert (point.slower, point.slew, point.load) == ("rise", 0.05, 0.002)
    point, _ = balance.check(library(tmp_path, fall, rise), 2)
    assert (point.slower, point.slew, point.load) == ("fall", 0.05, 0.002)


def test_a_missing_cell_or_file_fails(tmp_path):
    with pytest.raises(balance.BalanceError, match="no cell xl_clkbuf_2"):
        balance.check(library(tmp_path, BASE, BASE, cell="xl_buf_4"), 1.2)
    with pytest.raises(balance.BalanceError, match="no such Liberty file"):
        balance.check(tmp_path / "absent.lib", 1.2)


def test_a_zero_delay_fails(tmp_path):
    with pytest.raises(balance.BalanceError, match="not both positive"):
        balance.check(library(tmp_path, scaled(0, row=0, column=0), BASE), 1.2)


def test_the_command_fails_past_the_ratio(tmp_path, capsys):
    path = library(tmp_path, scaled(1.5), BASE)
    assert balance.main([str(path), "--config", str(config(tmp_path, 1.2))]) == 1
    assert "FAILS" in capsys.readouterr().out
    assert balance.main([str(path), "--config", str(config(tmp_path, 1.6))]) == 0
