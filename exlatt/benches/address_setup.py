"""Least address setup and least CLK low time of a slice, swept over the one-bit address changes that can
discharge X. python3 -m exlatt.benches.address_setup --out build writes the testbench."""

import argparse
from pathlib import Path

from exlatt.slice import SliceError, gates
from exlatt.benches import gate as gate_benches
from exlatt.lattice import evaluate, function

COMMAND = "python3 -m exlatt.benches.address_setup"

# edges and latch window
EDGE_PS = 60                # 20 % to 80 %, as in the evaluation bench
EDGE_NS = EDGE_PS / 0.6 / 1000
G_OPEN_NS = 2.0
G_WIDTH_NS = 0.5            # xl_latq_1 passes D to Q in 0.22 ns at ss
READ_NS = 0.2
LOAD_FF = 10
STEP_PS = 10

# sweeps
# The address must hold while CLK is high, so the setup sweep ends at CLK's rising edge, and a slice that still
# reads right there has a least setup of 0. The extracted gate reads right well past the edge, and the schematic
# needs about 0.11 ns (0111 to 0101).
SETUP_START_NS = 0.3
SETUP_STEP_NS = 0.05
SETUP_POINTS = 7
CLK_LOW_START_NS = 0.35
CLK_LOW_STEP_NS = 0.05
CLK_LOW_POINTS = 5

# Each least figure may hold alone while the pair does not: an address that moves as CLK rises finds X short of
# full after the least CLK low. The walk raises CLK low by a step until it passes, at most this many times.
CLK_LOW_RAISES = 4

# figure of a sweep that brackets no edge, so that the row fails
MISSED_NS = 1e9


# access pairs

def both_on(matrix, name):
    """The lattice while the bit name moves. The complement follows the pin through an inverter, which switches
    partway through the pin's edge, so both literals are on for a while whichever way the bit moves."""
    return tuple(tuple("1" if literal.rstrip("'") == name else literal for literal in row) for row in matrix)


def changes(width):
    """Every ordered one-bit change (start, end, index), index counting from the most significant bit."""
    return [(start, start ^ (1 << (width - 1 - index)), index)
            for start in range(1 << width) for index in range(width)]


def hazards(gate):
    """(start, end) of the changes into an address with f = 0 during which the lattice conducts. Each can
    discharge X if CLK rises before the change is over."""
    table = evaluate.truth_table(gate.matrix, gate.names)
    inputs = function.Function(gate.names, table)
    return [(start, end) for start, end, index in changes(len(gate.names))
            if not table[end] and evaluate.conducts(both_on(gate.matrix, gate.names[index]), inputs.assignment(start))]


def walk(width, start=0, order=None):
    """Addresses of an Euler circuit of the directed cube from start, which makes every ordered one-bit change
    exactly once. order lists the bits (0 the most significant) in the order in which they are tried."""
    order = list(range(width)) if order is None else list(order)
    if sorted(order) != list(range(width)):
        raise ValueError(f"the bit order {order} is not a permutation of {width} bits")
    unused = {address: list(order) for address in range(1 << width)}
    stack, circuit = [start], []
    while stack:
        here = stack[-1]
        if unused[here]:
            stack.append(here ^ (1 << (width - 1 - unused[here].pop(0))))
        else:
            circuit.append(stack.pop())
    return circuit[::-1]


# testbench

def bit(variable, index, width):
    return f"({gate_benches.address_bits(width, variable)[index]})"


def volts(level):
    return "{vdd}" if level else "0"


def walk_points(addresses, index, width):
    """PWL points of one address pin through the walk. Access k has CLK rising at rise + k * period."""
    level = (addresses[0] >> (width - 1 - index)) & 1
    points = [f"0 {volts(level)}"]
    for access, address in enumerate(addresses[1:], start=1):
        new = (address >> (width - 1 - index)) & 1
        if new != level:
            moved = f"rise + {access} * period - lead"
            points += [f"{{{moved} - edge / 2}} {volts(level)}", f"{{{moved} + edge / 2}} {volts(new)}"]
            level = new
    return points


def source(name, points, per_line=4):
    lines = [f"V{name} {name} 0 pwl("]
    for first in range(0, len(points), per_line):
        lines.append("+ " + " ".join(points[first:first + per_line]))
    lines[-1] += ")"
    return lines


def sweep(name, mode, settings, rise_ns, stop_ns, read_ns, floor=False):
    """Control lines of one sweep: mode 0 moves the address lead before CLK rises from a precharge, mode 1
    moves it as CLK falls from an evaluation and holds CLK low for lead. A sweep whose first point fails, or
    that passes at its last point, brackets no edge and gives the missed figure, unless floor is set: then its
    last point is the least that the slice may be given, and passing there gives that point."""
    start, step, points = settings
    lines = [
        f"alterparam clk_first = {mode}",
        f"alterparam rise = {rise_ns:g}n",
        *([] if mode else [f"alterparam clk_low = {rise_ns - EDGE_NS:g}n"]),
        "alterparam y_first = 0",
        "alterparam q_first = 1",
        "let point = 0",
        f"while point lt {points}",
        f"  let trial = {start:g}e-9 - point * {step:g}e-9",
        "  alterparam lead = $&trial",
        *(["  alterparam clk_low = $&trial"] if mode else []),
        "  let failed = 0",
        "  let pair = 0",
        "  while pair lt length(pair_from)",
        "    let from = pair_from[pair]",
        "    let to = pair_to[pair]",
        "    alterparam from = $&from",
        "    alterparam to = $&to",
        *(["    let y_first = table[from]", "    alterparam y_first = $&y_first"] if mode else []),
        "    reset",
        f"    tran {STEP_PS}p {stop_ns:g}n",
        "    let half = v(vpwr)[0] / 2",
        "    let q_read = -2 * half",
        f"    meas tran q_read find v(q) at={read_ns:g}n",
        "    let failed = (v(q)[0] lt half) | (abs(q_read) ge half)",
        "    destroy all",
        "    if failed",
        "      break",
        "    end",
        "    let pair = pair + 1",
        "  end",
        "  if failed",
        "    break",
        "  end",
        f"  let {name} = trial",
        "  let point = point + 1",
        "end",
        "if point eq 0" if floor else f"if (point eq 0) | (point eq {points})",
        f"  let {name} = missed",
        "end",
    ]
    return lines


def deck(gate, setup=(SETUP_START_NS, SETUP_STEP_NS, SETUP_POINTS),
         clk_low=(CLK_LOW_START_NS, CLK_LOW_STEP_NS, CLK_LOW_POINTS), raises=CLK_LOW_RAISES):
    if not gate.latch:
        raise SliceError(f"{gate.name} has no latch, so no Q to read")
    width = len(gate.names)
    pins = [name.lower() for name in gate.names]
    table = evaluate.truth_table(gate.matrix, gate.names)
    pairs = hazards(gate)
    addresses = walk(width)
    high_ns = G_OPEN_NS + G_WIDTH_NS
    setup_last = setup[0] - (setup[2] - 1) * setup[1]
    clk_low_last = clk_low[0] - (clk_low[2] - 1) * clk_low[1]
    if clk_low_last <= EDGE_NS:
        raise ValueError(f"the CLK low sweep ends at {clk_low_last:g} ns, which leaves no room for the "
                         f"{EDGE_NS:g} ns edges")
    if not isinstance(raises, int) or raises < 0:
        raise ValueError(f"the walk's CLK low raises, {raises}, are not a count")
    if abs(setup_last) > 1e-9:
        raise ValueError(f"the setup sweep ends at {setup_last:g} ns, not at CLK's rising edge, after which the "
                         "address must hold")

    # room before CLK rises for the earliest address move
    setup_rise = round(max(setup[0], 0) + 2.5 * EDGE_NS, 3)
    clk_low_rise = round(clk_low[0] + 1.5 * EDGE_NS, 3)
    tail = EDGE_NS / 2

    def read(rise):
        return round(rise + high_ns + READ_NS, 3)

    access = {
        "clk_access": ["0 {clk_first * vdd}", "{rise - clk_low - edge / 2} {clk_first * vdd}",
                       "{rise - clk_low + edge / 2} 0", "{rise - edge / 2} 0", "{rise + edge / 2} {vdd}",
                       "{rise + high - edge / 2} {vdd}", "{rise + high + edge / 2} 0"],
        "g_access": ["0 0", "{rise + g_open - edge / 2} 0", "{rise + g_open + edge / 2} {vdd}",
                     "{rise + high - edge / 2} {vdd}", "{rise + high + edge / 2} 0"],
    }
    for index, pin in enumerate(pins):
        before, after = (f"{{{bit(name, index, width)} * vdd}}" for name in ("from", "to"))
        access[f"{pin}_access"] = [f"0 {before}", f"{{rise - lead - edge / 2}} {before}",
                                   f"{{rise - lead + edge / 2}} {after}"]

    lines = [
        f"* {gate.name} least address setup and CLK low time, written by {COMMAND}",
        "",
        "Vpwr vpwr 0 {vdd}",
        f"Xslice {' '.join(pins)} clk g q vpwr 0 {gate.name}",
        f"Cq q 0 {LOAD_FF}f",
        "",
        "* set by the control block",
        ".param from = 0 to = 0 lead = 0 clk_first = 0 y_first = 0 q_first = 1 walk = 0",
        f".param rise = {clk_low_rise:g}n clk_low = {clk_low[0]:g}n",
        f".param edge = {EDGE_NS * 1000:g}p high = {high_ns:g}n g_open = {G_OPEN_NS:g}n",
        ".param period = {clk_low + high}",
        "",
        "* one access",
    ]
    for name, points in access.items():
        lines += source(name, points)
    lines += [
        "",
        f"* walk of {len(addresses)} accesses",
        "Vclk_walk clk_walk 0 pulse(0 {vdd} {rise - edge / 2} {edge} {edge} {high - edge} {period})",
        "Vg_walk g_walk 0 pulse(0 {vdd} {rise + g_open - edge / 2} {edge} {edge} {high - g_open - edge} {period})",
    ]
    for index, pin in enumerate(pins):
        lines += source(f"{pin}_walk", walk_points(addresses, index, width))
    lines += ["", "* pins"]
    for pin in ["clk", "g", *pins]:
        lines.append(f"B{pin} {pin} 0 v = v({pin}_walk) * {{walk}} + v({pin}_access) * (1 - {{walk}})")
    lines += [
        "",
        "* Q starts at the wrong value, so a latch that never opens fails. An inverter drives Q, so the latch's",
        "* storage node is set instead.",
        ".nodeset v(xslice.xlatch.m) = {(1 - q_first) * vdd} v(xslice.y) = {y_first * vdd}",
        "",
        ".control",
        "compose table values " + " ".join(map(str, table)),
        "compose pair_from values " + " ".join(str(start) for start, _ in pairs),
        "compose pair_to values " + " ".join(str(end) for _, end in pairs),
        "compose addresses values " + " ".join(map(str, addresses)),
        "let missed = " + f"{MISSED_NS * 1e-9:g}",
        "* vectors made after a tran go with its plot, so every one that outlives a run is made here",
        *(f"let {name} = 0" for name in ("point", "trial", "failed", "pair", "from", "to", "y_first", "half",
                                         "q_read", "low", "period", "access", "wanted", "raise", "clk_low_pairs")),
        "let setup_least = missed",
        "let clk_low_least = missed",
        f"let errors = {len(addresses)}",
        "",
        "* setup sweep",
        *sweep("setup_least", 0, setup, setup_rise, read(setup_rise) + tail, read(setup_rise), floor=True),
        "",
        "* clk low sweep",
        *sweep("clk_low_least", 1, clk_low, clk_low_rise, read(clk_low_rise) + tail, read(clk_low_rise)),
        "",
        "* walk at both figures, CLK low raised until it passes",
        "let clk_low_pairs = clk_low_least",
        "if (setup_least lt missed) & (clk_low_least lt missed)",
        "  let low = clk_low_pairs",
        "  if setup_least gt low",
        "    let low = setup_least",
        "  end",
        "  let raise = 0",
        f"  while raise le {raises}",
        f"    let clk_low_least = low + raise * {clk_low[1]:g}e-9",
        f"    let period = clk_low_least + {high_ns:g}e-9",
        f"    let q_first = 1 - table[{addresses[0]}]",
        "    alterparam walk = 1",
        "    alterparam clk_first = 0",
        f"    alterparam rise = {clk_low_rise:g}n",
        "    alterparam y_first = 0",
        "    alterparam q_first = $&q_first",
        "    alterparam lead = $&setup_least",
        "    alterparam clk_low = $&clk_low_least",
        "    reset",
        f"    let stop = {read(clk_low_rise) + tail:g}e-9 + {len(addresses) - 1} * period",
        f"    tran {STEP_PS}p $&stop",
        "    let half = v(vpwr)[0] / 2",
        "    let errors = 0",
        "    let access = 0",
        "    while access lt length(addresses)",
        f"      let at = {read(clk_low_rise):g}e-9 + access * period",
        "      let q_read = -2 * half",
        "      meas tran q_read find v(q) at=$&at",
        "      let wanted = table[addresses[access]]",
        "      if abs(q_read - 2 * half * wanted) ge half",
        "        let errors = errors + 1",
        "      end",
        "      let access = access + 1",
        "    end",
        "    destroy all",
        "    if errors eq 0",
        "      break",
        "    end",
        "    let raise = raise + 1",
        "  end",
        "end",
        "",
        "let setup_ns = setup_least * 1e9",
        "let clk_low_ns = clk_low_least * 1e9",
        "let pairs_clk_low_ns = clk_low_pairs * 1e9",
        'echo "setup_address_ns = $&setup_ns"',
        'echo "least_clk_low_ns = $&clk_low_ns"',
        'echo "pairs_clk_low_ns = $&pairs_clk_low_ns"',
        'echo "setup_check_errors = $&errors"',
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--out", default="build")
    args = parser.parse_args(argv)
    gate = gates.GATES["xl_slice_paper"]
    path = Path(args.out) / "benches" / f"{gate.name.removeprefix('xl_')}_setup.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(deck(gate))
    print(path)


if __name__ == "__main__":
    main()
