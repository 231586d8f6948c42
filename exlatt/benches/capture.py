"""Capture of the slice's output by xl_latq_1 against G. python3 -m exlatt.benches.capture --out build writes the
testbench, and without arguments it is the testbench's post step."""

import argparse
import dataclasses
import math
import os
import re
import sys
from pathlib import Path

from exlatt import liberty
from exlatt.slice import gates
from exlatt.benches import gate as gate_benches
from exlatt.lattice import evaluate

COMMAND = "python3 -m exlatt.benches.capture"
BENCH = "slice_paper_capture"
GATE = "xl_slice_paper"
LATCH = "xl_latq_1"
LIBERTY = "lib/xl12_{corner}.lib"
WAVEFORM = "capture.dat"
COLUMNS = ("time", "v(clk)", "v(g)", "v(xslice.y)", "v(q)")
SEQUENCE_LINE = re.compile(r"^capture accesses f:(.*)$", re.M)
IDLE_LINE = re.compile(r"^clk_to_y_ns = (.*)$", re.M)

# stimulus
LOAD_FF = 10
EDGE_PS = 60
FIRST_RISE_NS = 1.0
CLK_HIGH_NS = 4.0
CLK_LOW_NS = 2.0
G_DELAY_NS = 2.0
MOVE_NS = 1.0
STEP_PS = 10
SEQUENCE = (0, 1, 1, 0, 1)


class CaptureError(Exception):
    pass


# testbench

def ramp_ns():
    """Full-swing time of an edge whose 20 % to 80 % time is EDGE_PS."""
    return EDGE_PS / 0.6 / 1000


def period_ns():
    return CLK_HIGH_NS + CLK_LOW_NS


def pwl(levels):
    """A pwl source through (50 % time, level) pairs, each edge a full ramp centred on its time."""
    half = ramp_ns() / 2
    points = [(0.0, levels[0][1])]
    for (time, level), (_, before) in zip(levels[1:], levels):
        points += [(time - half, before), (time + half, level)]
    return "pwl(" + " ".join(f"{picoseconds(time)} {level}" for time, level in points) + ")"


def picoseconds(time):
    return f"{round(time * 1000, 3):g}p"


def access_times():
    """CLK rising, CLK falling and address moves of every access, in ns at 50 %."""
    rises = [FIRST_RISE_NS + index * period_ns() for index in range(len(SEQUENCE))]
    return rises, [rise + CLK_HIGH_NS for rise in rises], [rise - CLK_LOW_NS + MOVE_NS for rise in rises[1:]]


def deck(gate):
    table = evaluate.truth_table(gate.matrix, gate.names)
    zero = next(address for address, value in enumerate(table) if not value)
    ports = [name.upper() for name in gate.names]
    width = len(ports)
    bits = gate_benches.address_bits(width)
    zero_bits = [(zero >> (width - 1 - index)) & 1 for index in range(width)]
    rises, falls, moves = access_times()
    end = FIRST_RISE_NS + len(SEQUENCE) * period_ns()

    clk = [(0.0, 0)]
    gate_enable = [(0.0, 0)]
    for rise, fall in zip(rises, falls):
        clk += [(rise, "{vdd}"), (fall, 0)]
        gate_enable += [(rise + G_DELAY_NS, "{vdd}"), (fall, 0)]
    sources = []
    for port in ports:
        name = port.lower()
        levels = [(0.0, f"{{zero_{name} * vdd}}")]
        for move, value in zip(moves, SEQUENCE[1:]):
            levels.append((move, f"{{{'bit' if value else 'zero'}_{name} * vdd}}"))
        sources.append(f"V{name} {name} 0 {pwl(levels)}")

    return "\n".join([
        f"* {gate.name} capture of Y by {LATCH} against G, written by {COMMAND}",
        "",
        "Vpwr vpwr 0 {vdd}",
        f"Xslice {' '.join(port.lower() for port in ports)} clk g q vpwr 0 {gate.name}",
        f"Cq q 0 {LOAD_FF}f",
        "",
        f"* accesses with f = {' '.join(str(value) for value in SEQUENCE)}, the first of them priming the latch",
        f"* every 1 is read at the slowest address with f = 1 (bit_*), every 0 at address {zero}, the lowest with f = 0 "
        "(zero_*)",
        ".param " + " ".join(f"bit_{port.lower()} = 0" for port in ports),
        ".param " + " ".join(f"zero_{port.lower()} = 0" for port in ports),
        *sources,
        "",
        f"* CLK first rises at {FIRST_RISE_NS:.1f} ns, then stays high for {CLK_HIGH_NS:.1f} ns and low for "
        f"{CLK_LOW_NS:.1f} ns.",
        f"* G rises {G_DELAY_NS:.1f} ns after CLK rises, the limit of the evaluation row, and falls with CLK.",
        f"* The address moves {MOVE_NS:.1f} ns after CLK falls. Times are at 50 %, and every edge takes {EDGE_PS} ps",
        "* from 20 % to 80 %.",
        f"Vclk clk 0 {pwl(clk)}",
        f"Vg g 0 {pwl(gate_enable)}",
        "",
        ".control",
        "* slowest address with f = 1, from the first access alone with the address held",
        *gate_benches.slowest_search(gate, f"tran {STEP_PS}p {picoseconds(falls[0] - ramp_ns() / 2)}", "v(xslice.y)",
                              "a Y that never rises leaves the delay at 1 s, which the accesses then fail on",
                              also=("zero",)),
        "",
        "* accesses",
        "let address = $slowest_address",
        *(f"let bit = {bit}\nalterparam bit_{port.lower()} = $&bit\nalterparam zero_{port.lower()} = {value}"
          for port, bit, value in zip(ports, bits, zero_bits)),
        "reset",
        f"tran {STEP_PS}p {picoseconds(end)}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {WAVEFORM} {' '.join(COLUMNS[1:])}",
        f'echo "capture accesses f: {" ".join(str(value) for value in SEQUENCE)}"',
        ".endc",
        ".end",
        ""])


# waveform

@dataclasses.dataclass
class Waveform:
    time: list
    clk: list
    enable: list
    y: list
    q: list

    def crossings(self, name, level, rising, start=-math.inf, stop=math.inf):
        """Times at which a signal passes level in one direction, linear between samples, start <= t < stop."""
        values = getattr(self, name)
        found = []
        for index in range(1, len(self.time)):
            before, after = values[index - 1] - level, values[index] - level
            if (before < 0 <= after) if rising else (before > 0 >= after):
                t0, t1 = self.time[index - 1], self.time[index]
                time = t0 + (t1 - t0) * before / (before - after)
                if start <= time < stop:
                    found.append(time)
        return found

    def value_at(self, name, time):
        values = getattr(self, name)
        for index in range(1, len(self.time)):
            if self.time[index] >= time:
                t0, t1 = self.time[index - 1], self.time[index]
                share = 0.0 if t1 == t0 else (time - t0) / (t1 - t0)
                return values[index - 1] + share * (values[index] - values[index - 1])
        return values[-1]


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise CaptureError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise CaptureError(f"{where}: '{text}' is not a finite number")
    return value


def read_waveform(path):
    path = Path(path)
    if not path.is_file():
        raise CaptureError(f"{path}: no waveform (the deck writes it with wrdata)")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != list(COLUMNS):
        found = lines[0].strip() if lines else "an empty file"
        raise CaptureError(f"{path}:1: expected the columns {' '.join(COLUMNS)}, found {found}")
    rows = []
    for number_of_line, line in enumerate(lines[1:], 2):
        words = line.split()
        if not words:
            continue
        if len(words) != len(COLUMNS):
            raise CaptureError(f"{path}:{number_of_line}: {len(words)} columns, not {len(COLUMNS)}")
        rows.append([number(word, f"{path}:{number_of_line}") for word in words])
    if len(rows) < 2:
        raise CaptureError(f"{path}: fewer than two samples")
    for index in range(1, len(rows)):
        if rows[index][0] < rows[index - 1][0]:
            raise CaptureError(f"{path}: time runs backwards after {rows[index - 1][0]:g} s")
    columns = [[row[column] * (1e9 if column == 0 else 1) for row in rows] for column in range(len(COLUMNS))]
    return Waveform(*columns)


def logged_line(path, pattern, what):
    """The one line of the deck's log that pattern matches, its group."""
    path = Path(path)
    if not path.is_file():
        raise CaptureError(f"{path}: no log of the deck")
    found = pattern.findall(path.read_text())
    if len(found) != 1:
        raise CaptureError(f"{path}: expected one line '{what} ...', found {len(found)}")
    return found[0]


def read_sequence(path):
    line = logged_line(path, SEQUENCE_LINE, "capture accesses f:")
    values = [number(word, f"{path}: the accesses' f") for word in line.split()]
    if not values or any(value not in (0, 1) for value in values):
        raise CaptureError(f"{path}: the accesses' f ({line.strip()}) are not all 0 or 1")
    return [int(value) for value in values]


def read_idle(path):
    """CLK to Y of the slowest address in the search, whose access starts from the operating point, where the
    lattice's inner nodes sit higher than after an evaluation, so it can be slower than any access of the run."""
    return number(logged_line(path, IDLE_LINE, "clk_to_y_ns =").strip(), f"{path}: clk_to_y_ns")


# accesses

@dataclasses.dataclass
class Access:
    index: int
    f: int
    rise: float             # CLK rising at 50 %
    end: float              # the next CLK rising, or the end of the run
    q_changes: int
    q: int                  # Q just before the access ends
    fall: float = None      # CLK falling
    close: float = None     # G falling
    close_slew: float = None
    valid: float = None     # Y rising
    valid_slew: float = None
    reset: float = None     # Y falling after CLK falls
    reset_slew: float = None


def one_crossing(waveform, name, level, rising, start, stop, what, access):
    found = waveform.crossings(name, level, rising, start, stop)
    if not found:
        raise CaptureError(f"access {access}: {what} is missing between {start:.3f} ns and {stop:.3f} ns")
    return found[0]


def slew(waveform, name, vdd, rising, middle, start, stop, what, access):
    """20 % to 80 % time of the edge through middle."""
    low, high = 0.2 * vdd, 0.8 * vdd
    first, last = (low, high) if rising else (high, low)
    before = [time for time in waveform.crossings(name, first, rising, start, stop) if time <= middle]
    after = [time for time in waveform.crossings(name, last, rising, start, stop) if time >= middle]
    if not before or not after:
        raise CaptureError(f"access {access}: {what} at {middle:.3f} ns does not run from 20 % to 80 %")
    return after[0] - before[-1]


def accesses(waveform, sequence, vdd):
    half = vdd / 2
    rises = waveform.crossings("clk", half, True)
    if len(rises) != len(sequence):
        raise CaptureError(f"CLK rises {len(rises)} times, and the log names {len(sequence)} accesses")
    ends = rises[1:] + [waveform.time[-1]]
    found = []
    for index, (f, rise, end) in enumerate(zip(sequence, rises, ends), 1):
        q_changes = (len(waveform.crossings("q", half, True, rise, end))
                     + len(waveform.crossings("q", half, False, rise, end)))
        q = int(waveform.value_at("q", end) > half)
        access = Access(index, f, rise, end, q_changes, q)
        if f:
            access.fall = one_crossing(waveform, "clk", half, False, rise, end, "CLK falling", index)
            access.close = one_crossing(waveform, "enable", half, False, rise, end, "G falling", index)
            access.close_slew = slew(waveform, "enable", vdd, False, access.close, rise, end, "G falling", index)
            access.valid = one_crossing(waveform, "y", half, True, rise, end, "Y rising", index)
            access.valid_slew = slew(waveform, "y", vdd, True, access.valid, rise, end, "Y rising", index)
            access.reset = one_crossing(waveform, "y", half, False, access.fall, end, "Y falling after CLK falls",
                                        index)
            access.reset_slew = slew(waveform, "y", vdd, False, access.reset, access.fall, end, "Y falling", index)
        found.append(access)
    if not any(access.f for access in found[1:]):
        raise CaptureError("no access after the first has f = 1")
    return found


# latch constraints

def constraint(library, timing_type, related_slew, constrained_slew):
    """The larger of the rise and fall constraint of D to the falling G, in ns, at 20 % to 80 % times in ns."""
    groups = library.constraints(LATCH, "D", "G", timing_type)
    if len(groups) != 1:
        raise CaptureError(f"{library.path}: {LATCH} has {len(groups)} {timing_type} groups of D to G, not one")
    scale = library.time_scale()
    related = library.index_of_slew(related_slew / scale)
    constrained = library.index_of_slew(constrained_slew / scale)
    return max(library.table(groups[0], kind).at(related=related, constrained=constrained) * scale
               for kind in ("rise_constraint", "fall_constraint"))


def figures(waveform, sequence, vdd, library, idle=None):
    """idle, when given, is the latest Y valid after CLK rises that an access after a long precharge reaches."""
    found = accesses(waveform, sequence, vdd)
    judged = found[1:]
    ones = [access for access in judged if access.f]
    setups, holds = [], []
    for access in ones:
        setup = constraint(library, "setup_falling", access.close_slew, access.valid_slew)
        hold = constraint(library, "hold_falling", access.close_slew, access.reset_slew)
        valid = access.valid - access.rise if idle is None else max(access.valid - access.rise, idle)
        setups.append((access.close - access.rise - valid - setup, valid + setup))
        holds.append(access.reset - access.close - hold)
    setup_window = min(window for window, _ in setups)
    hold_window = min(holds)
    slowest = max(range(len(ones)), key=lambda index: ones[index].valid - ones[index].rise)
    return {
        "capture_setup_ns": setup_window,
        "capture_hold_ns": hold_window,
        "capture_window_ns": min(setup_window, hold_window),
        "capture_q_changes": max(access.q_changes for access in judged),
        "capture_q_errors": sum(access.q != access.f for access in judged),
        "least_clk_high_ns": setups[slowest][1],
    }


def post(folder, vdd, liberty_path):
    folder = Path(folder)
    sequence = read_sequence(folder / "run.log")
    idle = read_idle(folder / "run.log")
    waveform = read_waveform(folder / WAVEFORM)
    try:
        library = liberty.Library(liberty_path)
        return figures(waveform, sequence, vdd, library, idle)
    except liberty.LibertyError as error:
        raise CaptureError(str(error)) from None


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise CaptureError(f"{name} is not set; the post step runs under signoff")
    return value


def report(values):
    lines = []
    for name, value in values.items():
        lines.append(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--out", help="write the testbench under this folder instead of judging a run")
    args = parser.parse_args(argv)
    if args.out is not None:
        path = Path(args.out) / "benches" / f"{BENCH}.sp"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(deck(gates.GATES[GATE]))
        print(path)
        return 0
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        corner = environment("SIGNOFF_CORNER")
        vdd = number(environment("SIGNOFF_VDD"), "SIGNOFF_VDD")
        liberty_path = Path(LIBERTY.format(corner=corner))
        if not liberty_path.is_file():
            raise CaptureError(f"{liberty_path}: no Liberty for the corner {corner}")
        print(report(post(folder, vdd, liberty_path)))
    except CaptureError as error:
        print(f"{COMMAND}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
