import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from exlatt.slice import gates
from exlatt.benches import capture
from exlatt.benches.capture import CaptureError
from exlatt.lattice import evaluate

ROOT = Path(__file__).resolve().parents[1]
GATE = gates.GATES["xl_slice_paper"]
VDD = 1.8
STEP = 0.005

LIBERTY = """library ("capture_stand_in") {{
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, "pf");
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 0.6;
  lu_table_template ("constraint_2x2") {{
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("{index}");
    index_2 ("{index}");
  }}
  cell ("xl_latq_1") {{
    pin ("D") {{
      direction : "input";
      timing () {{
        related_pin : "G";
        timing_type : setup_falling;
        rise_constraint ("constraint_2x2") {{
          values ({setup_rise});
        }}
        fall_constraint ("constraint_2x2") {{
          values ({setup_fall});
        }}
      }}
      timing () {{
        related_pin : "G";
        timing_type : hold_falling;
        rise_constraint ("constraint_2x2") {{
          values ({hold_rise});
        }}
        fall_constraint ("constraint_2x2") {{
          values ({hold_fall});
        }}
      }}
    }}
  }}
}}
"""


def table(value, index=(0.01, 3.0)):
    """2 x 2 values of a constant, or of a function of the related and the constrained transition."""
    rows = [", ".join(f"{value(related, constrained) if callable(value) else value:g}" for constrained in index)
            for related in index]
    return ", ".join(f'"{row}"' for row in rows)


def write_liberty(path, setup=(0.1, 0.2), hold=(-0.1, 0.05), index=(0.01, 3.0)):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(LIBERTY.format(index=", ".join(f"{value:g}" for value in index),
                                   setup_rise=table(setup[0], index), setup_fall=table(setup[1], index),
                                   hold_rise=table(hold[0], index), hold_fall=table(hold[1], index)))
    return path


# synthetic runs

def level(edges, time, ramp=0.1):
    """A signal from 0 through (50 % time, level) edges, each a linear ramp of the given full-swing time."""
    value = 0.0
    for middle, target in edges:
        start, stop = middle - ramp / 2, middle + ramp / 2
        if time >= stop:
            value = target
        elif time > start:
            value += (target - value) * (time - start) / (stop - start)
            break
        else:
            break
    return value


def write_run(folder, sequence=capture.SEQUENCE, valid=0.5, reset=0.2, y_ramp=0.1, q_edges=None, g_delay=None,
              idle=None):
    """capture.dat and run.log of a run with the deck's own CLK and G, Y rising valid after CLK rises and falling
    reset after CLK falls in every access with f = 1, and Q taking f 0.1 ns after G opens unless q_edges says."""
    folder.mkdir(parents=True, exist_ok=True)
    rises, falls, _ = capture.access_times()
    g_delay = capture.G_DELAY_NS if g_delay is None else g_delay
    clk = [edge for rise, fall in zip(rises, falls) for edge in ((rise, VDD), (fall, 0.0))]
    enable = [edge for rise, fall in zip(rises, falls) for edge in ((rise + g_delay, VDD), (fall, 0.0))]
    y = [edge for f, rise, fall in zip(sequence, rises, falls) if f
         for edge in ((rise + valid, VDD), (fall + reset, 0.0))]
    if q_edges is None:
        q_edges, before = [], 0
        for f, rise in zip(sequence, rises):
            if f != before:
                q_edges.append((rise + max(g_delay, valid) + 0.1, f * VDD))
            before = f
    end = capture.FIRST_RISE_NS + len(sequence) * capture.period_ns()
    lines = [" ".join(capture.COLUMNS)]
    for step in range(round(end / STEP) + 1):
        time = step * STEP
        values = (level(clk, time), level(enable, time), level(y, time, y_ramp), level(q_edges, time))
        lines.append(f"{time * 1e-9:.8e} " + " ".join(f"{value:.6f}" for value in values))
    (folder / capture.WAVEFORM).write_text("\n".join(lines) + "\n")
    idle = valid if idle is None else idle
    (folder / "run.log").write_text(f"clk_to_y_ns = {idle}\ncapture accesses f: {' '.join(str(f) for f in sequence)}\n")
    return folder


def figures(tmp_path, liberty=None, **run):
    folder = write_run(tmp_path / "run", **run)
    return capture.post(folder, VDD, liberty or write_liberty(tmp_path / "stand_in.lib"))


def test_figures_of_a_clean_run(tmp_path):
    found = figures(tmp_path)
    assert found["capture_setup_ns"] == pytest.approx(4.0 - 0.5 - 0.2, abs=1e-3)
    assert found["capture_hold_ns"] == pytest.approx(0.2 - 0.05, abs=1e-3)
    assert found["capture_window_ns"] == pytest.approx(0.15, abs=1e-3)
    assert found["least_clk_high_ns"] == pytest.approx(0.5 + 0.2, abs=1e-3)
    assert found["capture_q_changes"] == 1
    assert found["capture_q_errors"] == 0


@pytest.mark.parametrize("idle, valid", [(0.8, 0.5), (0.5, 0.8)])
def test_the_later_of_the_idle_and_the_run_valid_is_taken(tmp_path, idle, valid):
    found = figures(tmp_path, valid=valid, idle=idle)
    assert found["capture_setup_ns"] == pytest.approx(4.0 - 0.8 - 0.2, abs=1e-3)
    assert found["least_clk_high_ns"] == pytest.approx(0.8 + 0.2, abs=1e-3)


def test_a_log_without_the_idle_delay_fails(tmp_path):
    folder = write_run(tmp_path / "run")
    log = folder / "run.log"
    log.write_text(log.read_text().replace("clk_to_y_ns = 0.5\n", ""))
    with pytest.raises(CaptureError, match="one line 'clk_to_y_ns"):
        capture.post(folder, VDD, write_liberty(tmp_path / "stand_in.lib"))
    log.write_text("clk_to_y_ns = 0.5x\n" + log.read_text())
    with pytest.raises(CaptureError, match="'0.5x' is not a number"):
        capture.post(folder, VDD, write_liberty(tmp_path / "stand_in.lib"))


# failures

def test_a_missing_y_edge_fails(tmp_path):
    folder = write_run(tmp_path / "run")
    text = (folder / capture.WAVEFORM).read_text().splitlines()
    flat = [text[0]] + [" ".join(line.split()[:3] + ["0", line.split()[4]]) for line in text[1:]]
    (folder / capture.WAVEFORM).write_text("\n".join(flat) + "\n")
    with pytest.raises(CaptureError, match="access 2: Y rising is missing"):
        capture.post(folder, VDD, write_liberty(tmp_path / "stand_in.lib"))


def test_a_missing_access_fails(tmp_path):
    folder = write_run(tmp_path / "run")
    (folder / "run.log").write_text("clk_to_y_ns = 0.5\ncapture accesses f: 0 1 1 0 1 1\n")
    with pytest.raises(CaptureError, match="CLK rises 5 times, and the log names 6 accesses"):
        capture.post(folder, VDD, write_liberty(tmp_path / "stand_in.lib"))


@pytest.mark.parametrize("garbled", ["1.2.3", "nan", "inf"])
def test_a_garbled_sample_fails(tmp_path, garbled):
    folder = write_run(tmp_path / "run")
    lines = (folder / capture.WAVEFORM).read_text().splitlines()
    words = lines[100].split()
    lines[100] = " ".join(words[:3] + [garbled] + words[4:])
    (folder / capture.WAVEFORM).write_text("\n".join(lines) + "\n")
    with pytest.raises(CaptureError, match=rf"capture.dat:101: '{garbled}' is not a"):
        capture.post(folder, VDD, write_liberty(tmp_path / "stand_in.lib"))


def test_a_garbled_access_list_fails(tmp_path):
    folder = write_run(tmp_path / "run")
    (folder / "run.log").write_text("capture accesses f: 0 1 l 0 1\n")
    with pytest.raises(CaptureError, match="'l' is not a number"):
        capture.post(folder, VDD, write_liberty(tmp_path / "stand_in.lib"))


@pytest.mark.parametrize("missing", [capture.WAVEFORM, "run.log"])
def test_a_missing_file_fails(tmp_path, missing):
    folder = write_run(tmp_path / "run")
    (folder / missing).unlink()
    with pytest.raises(CaptureError, match=re.escape(missing)):
        capture.post(folder, VDD, write_liberty(tmp_path / "stand_in.lib"))


def test_a_corner_without_liberty_fails(tmp_path, monkeypatch, capsys):
    folder = write_run(tmp_path / "run")
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_CORNER", "ff_n40C_1v95")
    monkeypatch.setenv("SIGNOFF_VDD", "1.95")
    assert capture.main([]) == 1
    assert "lib/xl12_ff_n40C_1v95.lib: no Liberty for the corner ff_n40C_1v95" in capsys.readouterr().err


def test_a_garbled_supply_fails(tmp_path, monkeypatch, capsys):
    folder = write_run(tmp_path / "run")
    write_liberty(tmp_path / "lib" / "xl12_stand_in.lib")
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_CORNER", "stand_in")
    monkeypatch.setenv("SIGNOFF_VDD", "1,8")
    assert capture.main([]) == 1
    assert "SIGNOFF_VDD: '1,8' is not a number" in capsys.readouterr().err


def test_a_transition_outside_the_table_fails(tmp_path):
    liberty = write_liberty(tmp_path / "stand_in.lib", index=(0.2, 1.0))
    with pytest.raises(CaptureError, match="outside the range 0.2 to 1"):
        figures(tmp_path, liberty)


# windows and constraints

@pytest.mark.parametrize("valid, reset", [(3.5, 0.55), (3.3, 0.35)])
def test_the_smaller_window_in_both_orders(tmp_path, valid, reset):
    found = figures(tmp_path, valid=valid, reset=reset)
    assert sorted([found["capture_setup_ns"], found["capture_hold_ns"]]) == pytest.approx([0.3, 0.5], abs=1e-3)
    assert found["capture_window_ns"] == pytest.approx(0.3, abs=1e-3)


@pytest.mark.parametrize("setup, hold", [((0.1, 0.3), (-0.1, 0.05)), ((0.3, 0.1), (0.05, -0.1))])
def test_the_larger_constraint_in_both_orders(tmp_path, setup, hold):
    found = figures(tmp_path, write_liberty(tmp_path / "stand_in.lib", setup, hold))
    assert found["capture_setup_ns"] == pytest.approx(4.0 - 0.5 - 0.3, abs=1e-3)
    assert found["capture_hold_ns"] == pytest.approx(0.2 - 0.05, abs=1e-3)


def test_the_lookup_takes_full_swing_transitions_in_order(tmp_path):
    # G's 20 % to 80 % time of 60 ps is 0.1 ns in the table and Y's of 180 ps is 0.3 ns; the table is linear
    # in both, so the lookup is exact, and swapped or unconverted transitions read 0.21 or 0.202
    liberty = write_liberty(tmp_path / "stand_in.lib", setup=(lambda related, constrained: 0.1 + 0.2 * related
                                                              + 0.5 * constrained, 0.0))
    found = figures(tmp_path, liberty, y_ramp=0.3)
    assert found["capture_setup_ns"] == pytest.approx(4.0 - 0.5 - 0.27, abs=1e-3)


def test_a_setup_window_just_below_zero(tmp_path):
    found = figures(tmp_path, valid=4.0 - 0.2 + 0.01)
    assert found["capture_setup_ns"] == pytest.approx(-0.01, abs=1e-3)
    assert found["capture_window_ns"] < 0


def test_a_hold_window_just_below_zero(tmp_path):
    found = figures(tmp_path, reset=0.05 - 0.01)
    assert found["capture_hold_ns"] == pytest.approx(-0.01, abs=1e-3)
    assert found["capture_window_ns"] < 0


# Q

def test_an_early_g_gives_two_q_changes(tmp_path):
    # G opens before Y is valid in the third access, so Q takes the precharged 0 and then the 1
    rises, _, _ = capture.access_times()
    q_edges = [(rises[1] + 2.1, VDD), (rises[2] + 0.3, 0.0), (rises[2] + 0.6, VDD), (rises[3] + 2.1, 0.0),
               (rises[4] + 2.1, VDD)]
    found = figures(tmp_path, q_edges=q_edges)
    assert found["capture_q_changes"] == 2
    assert found["capture_q_errors"] == 0


def test_a_q_that_follows_the_precharge_is_an_error(tmp_path):
    rises, falls, _ = capture.access_times()
    q_edges = [(rises[1] + 2.1, VDD), (falls[1] + 0.3, 0.0), (rises[2] + 2.1, VDD), (rises[3] + 2.1, 0.0),
               (rises[4] + 2.1, VDD)]
    found = figures(tmp_path, q_edges=q_edges)
    assert found["capture_q_changes"] == 2
    assert found["capture_q_errors"] == 1


def test_the_priming_access_is_not_judged(tmp_path):
    rises, _, _ = capture.access_times()
    q_edges = [(0.5, VDD), (rises[0] + 2.1, 0.0), (rises[0] + 2.5, VDD), (rises[0] + 2.9, 0.0),
               (rises[1] + 2.1, VDD), (rises[3] + 2.1, 0.0), (rises[4] + 2.1, VDD)]
    assert figures(tmp_path, q_edges=q_edges)["capture_q_changes"] == 1


# the deck through ngspice

# Y charged from CLK through a resistance chosen by the address into 10 fF, and a latch of an ideal switch
STAND_IN = """
.subckt xl_slice_paper A B C D CLK G Q VPWR VGND
Bindex index 0 V = 8*(V(A) > 0.9) + 4*(V(B) > 0.9) + 2*(V(C) > 0.9) + (V(D) > 0.9)
Bdrive x 0 V = V(CLK) * pwl(V(index), {function})
Bpath x y I = V(x, y) / pwl(V(index), {resistance})
Cy y 0 10f
Bbuffer data 0 V = V(y)
Sgate data held G VGND stand_in_switch
Cheld held 0 1f
Bq q 0 V = V(held)
.model stand_in_switch sw vt=0.9 vh=0 ron=1k roff=1e15
.ends
.param vdd = 1.8
"""


def test_the_deck_through_ngspice_against_a_hand_calculation(tmp_path):
    table_of_f = evaluate.truth_table(GATE.matrix, GATE.names)
    resistance = [40e3 + 1e3 * address for address in range(16)]
    stand_in = STAND_IN.format(function=", ".join(f"{address}, {value}" for address, value in enumerate(table_of_f)),
                               resistance=", ".join(f"{address}, {value:g}" for address, value in enumerate(resistance)))
    run = tmp_path / "run"
    run.mkdir()
    (run / "run.sp").write_text(capture.deck(GATE).replace("\n.end\n", "\n" + stand_in + ".end\n"))
    result = subprocess.run(["ngspice", "-b", "run.sp"], capture_output=True, text=True, cwd=run)
    (run / "run.log").write_text(result.stdout)
    assert re.search(r"^slowest_address = 15$", result.stdout, re.M), result.stdout[-2000:]

    write_liberty(tmp_path / "lib" / "xl12_stand_in.lib", setup=(0.15, 0.25), hold=(-0.10, 0.05))
    environment = {**os.environ, "SIGNOFF_DIR": str(run), "SIGNOFF_CORNER": "stand_in", "SIGNOFF_VDD": "1.8",
                   "PYTHONPATH": str(ROOT)}
    post = subprocess.run([sys.executable, "-m", "exlatt.benches.capture"], capture_output=True, text=True, cwd=tmp_path,
                          env=environment)
    assert post.returncode == 0, post.stderr
    found = dict(re.findall(r"^(\w+) = (\S+)$", post.stdout, re.M))

    # Y crosses half way ln 2 time constants after CLK does, both rising from a discharged Y and falling;
    # the 100 ps edge adds under 1 ps
    delay = resistance[15] * 10e-15 * math.log(2) * 1e9
    assert float(found["capture_setup_ns"]) == pytest.approx(capture.CLK_HIGH_NS - delay - 0.25, abs=0.01)
    assert float(found["capture_hold_ns"]) == pytest.approx(delay - 0.05, abs=0.01)
    assert float(found["least_clk_high_ns"]) == pytest.approx(delay + 0.25, abs=0.01)
    assert found["capture_q_changes"] == "1"
    assert found["capture_q_errors"] == "0"
