"""Charge-sharing testbench of a footed dynamic gate: the largest joins of every final vector that the node-state
search finds, and the sequences that tests/cases states for the gate, each with its last vector at the least address
setup. python3 -m exlatt.benches.sharing --out build writes it."""

from pathlib import Path

from exlatt import config as configuration
from exlatt.benches import gate as gate_benches, head
from exlatt.lattice import sharing
from exlatt.slice import gates

COMMAND = "python3 -m exlatt.benches.sharing"
ROOT = Path(__file__).resolve().parents[2]
CONFIG = ROOT / "signoff/exlatt.toml"
EXTRACTED = ROOT / "build/extracted"
CASES = ROOT / "tests/cases/sharing_sequences.txt"

EDGE_PS = 60            # 20 % to 80 %
WALK_NS = 0.5
HOLD_NS = 1.0
HIGH_NS = 3.0
RECOVERY_NS = 2.0
LOAD_FF = 10
LATTICE_PREFIX = "xlattice_"

# the capacitance that a sequence joins ranks the sequences of one final vector only, because the time that the
# precharge has to refill the joined nodes depends on which literals that vector moves; so every final vector
# keeps its largest joins, and each gets a transient of its own in the testbench
PER_FINAL = 2

# the division run moves the last vector once CLK is high and the literal inverters have followed, because at the
# edge itself the precharge device and the late complements still refill part of the joined nodes
DIVISION_SETUP_NS = -0.15
DIVISION_GATES = ("xl_gate_paper",)


class BenchError(Exception):
    pass


def stated_setup(config=CONFIG):
    """The least address setup that the slice is rated for: the limit of the row setup_address."""
    try:
        row = configuration.spec_rows(config).get("setup_address")
    except configuration.ConfigError as error:
        raise BenchError(str(error)) from None
    if row is None:
        raise BenchError(f"{config}: no row setup_address")
    if not isinstance(row.get("max"), (int, float)):
        raise BenchError(f"{config}: setup_address has no max")
    return float(row["max"])


def capacitances_of(gate, netlist_path):
    try:
        gate_benches.require(gate, "sharing")
    except gate_benches.BenchError as error:
        raise BenchError(str(error)) from None
    path = Path(netlist_path)
    if not path.is_file():
        raise BenchError(f"no netlist {path}: run make extract first")
    try:
        return sharing.lattice_capacitances(path.read_text(), gate.matrix, LATTICE_PREFIX)
    except sharing.SharingError as error:
        raise BenchError(f"{path}: {error}") from None


def event_of(gate, netlist_path):
    """The sequence that joins the largest capacitance to X, for the division run."""
    capacitance = capacitances_of(gate, netlist_path)
    try:
        event = sharing.search(gate.matrix, gate.names, capacitance)
    except sharing.SharingError as error:
        raise BenchError(f"{netlist_path}: {error}") from None
    if not event.nodes:
        raise BenchError(f"{netlist_path}: the nodes that {gate.name} can share with X have no capacitance")
    return event


def stated_cases(gate, capacitance, path=CASES):
    """The sequences that tests/cases states for the gate, as Events of the node-state model. A line that does not
    read, or names no gate of the library, is an error."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no file {path}")
    known = gates.library()
    found = []
    for number_, raw in enumerate(path.read_text().splitlines(), start=1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        name, _, rest = line.partition(" ")
        where = f"{path}:{number_}"
        if name not in known:
            raise BenchError(f"{where}: no gate called {name}")
        if name != gate.name:
            continue
        width = len(gate.names)
        phases = []
        for phase in rest.split("/"):
            words = phase.split()
            if not words or any(len(word) != width or set(word) - {"0", "1"} for word in words):
                raise BenchError(f"{where}: {phase.strip()!r} is not a phase of {width}-bit addresses")
            phases.append(tuple(int(word, 2) for word in words))
        try:
            found.append(sharing.replay(gate.matrix, gate.names, capacitance, tuple(phases)))
        except sharing.SharingError as error:
            raise BenchError(f"{where}: {error}") from None
    return found


def events_of(gate, netlist_path, cases=CASES):
    """The sequences of the gate's charge-sharing testbench: the PER_FINAL largest joins at every final vector,
    then the stated cases that the search does not give."""
    capacitance = capacitances_of(gate, netlist_path)
    try:
        found = sharing.candidates(gate.matrix, gate.names, capacitance, PER_FINAL)
    except sharing.SharingError as error:
        raise BenchError(f"{netlist_path}: {error}") from None
    if not found:
        raise BenchError(f"{netlist_path}: the nodes that {gate.name} can share with X have no capacitance")
    seen = {event.phases for event in found}
    for event in stated_cases(gate, capacitance, cases):
        if event.phases not in seen:
            seen.add(event.phases)
            found.append(event)
    return found


def schedule(event, setup_ns, width):
    """Times (ns) of every address change and CLK edge, each the middle of its edge: a walk of every address
    while CLK is low, then one access per phase, the address moving as CLK falls; the last vector comes setup_ns
    before the last rising edge of CLK."""
    if not -HIGH_NS / 2 < setup_ns < HOLD_NS:
        raise BenchError(f"a setup of {setup_ns} ns is outside {-HIGH_NS / 2} to {HOLD_NS} ns")
    if len(event.phases[-1]) < 2:
        raise BenchError("the last phase holds no precharge vector before the last one")
    moves = [(index * WALK_NS, address) for index, address in enumerate(range(1 << width))]
    clock = []
    time = (1 << width) * WALK_NS
    for number_, phase in enumerate(event.phases):
        for address in phase[:-1]:
            moves.append((time, address))
            time += HOLD_NS
        if number_ < len(event.phases) - 1:
            moves.append((time, phase[-1]))
            time += HOLD_NS
        else:
            moves.append((time, phase[-1]))
            time += setup_ns
        clock.append((time, time + HIGH_NS))
        time += HIGH_NS
    return moves, clock


def ramps(points, ramp_ns):
    """(time, level) corners of a waveform from (time, level) steps, each step a ramp centred on its time; times in
    ns as text."""
    corners = [("0", points[0][1])]
    level = points[0][1]
    for time, target in points[1:]:
        if target == level:
            continue
        corners += [(f"{time - ramp_ns / 2:.4f}n", level), (f"{time + ramp_ns / 2:.4f}n", target)]
        level = target
    return corners


def pwl(points, ramp_ns):
    """A PWL source text from (time, level) steps, each step a ramp centred on its time."""
    return "pwl(" + " ".join(f"{time} {{{level}}}" for time, level in ramps(points, ramp_ns)) + ")"


def pwl_vector(points, ramp_ns):
    """The same waveform as a vector for alter, the supply taken from the control variable supply."""
    levels = {"vdd": "$supply", "0": "0"}
    return "[ " + " ".join(f"{time} {levels[level]}" for time, level in ramps(points, ramp_ns)) + " ]"


def waveforms(gate, event, setup_ns):
    """{source: steps} of the address pins and CLK for one sequence, with the time of the last rising edge of CLK."""
    width = len(gate.names)
    moves, clock = schedule(event, setup_ns, width)
    found = {}
    for net, name, inverted in gate_benches.address_pins(gate):
        position = gate.names.index(name)
        found[f"v{net}"] = [(time, "vdd" if bool(address >> (width - 1 - position) & 1) != inverted else "0")
                            for time, address in moves]
    levels = [(0.0, "0")] + [step for high in clock[:-1] for step in ((high[0], "vdd"), (high[1], "0"))]
    found["vclk"] = levels + [(clock[-1][0], "vdd")]
    return found, clock[-1][0]


def deck(gate, events, setup_ns, title="charge sharing at the least address setup"):
    """One transient for each sequence, on one copy of the gate, with the sources altered between them. The rows
    take the lowest X and the lowest recovered X over the sequences, and each sequence's figures are printed."""
    if not events:
        raise BenchError(f"{gate.name}: no sequence to simulate")
    width = len(gate.names)
    ramp = EDGE_PS / 0.6 / 1000
    notes, runs = [], []
    first = None
    for number_, event in enumerate(events, start=1):
        sources, rise = waveforms(gate, event, setup_ns)
        stop = rise + max(RECOVERY_NS, HIGH_NS)
        first = first or sources
        phases = " / ".join(" ".join(format(address, f"0{width}b") for address in phase) for phase in event.phases)
        notes.append(f"* {number_}: {phases}; {event.bits} joins {len(event.nodes)} discharged nodes, "
                     f"{event.capacitance * 1e15:.2f} fF extracted")
        runs += ["", f"* sequence {number_}"]
        if number_ > 1:
            runs += [f"alter @{source}[pwl] = {pwl_vector(steps, ramp)}" for source, steps in sources.items()]
        runs += [
            f"tran 5p {stop:.3f}n",
            f"meas tran x_low_v_{number_} min v(xgate.x) from={rise - setup_ns - ramp:.4f}n to={stop:.3f}n",
            f"meas tran x_recovered_v_{number_} find v(xgate.x) at={rise + RECOVERY_NS:.4f}n",
            f"meas tran y_high_v_{number_} max v({gate_benches.y_node(gate)}) from={rise:.4f}n to={stop:.3f}n",
            f"set low_{number_} = $&x_low_v_{number_}",
            f"set recovered_{number_} = $&x_recovered_v_{number_}",
            "destroy all"]
    numbers = range(1, len(events) + 1)
    source_of = {(name, inverted): f"v{net}" for net, name, inverted in gate_benches.address_pins(gate)}
    return "\n".join([
        f"* {gate.name} {title}, written by {COMMAND}",
        "",
        f"* sequences of addresses ({' '.join(gate.names)}) while CLK is low, one access a phase, each after a walk "
        "of every address",
        *notes,
        f"* each last vector moves {abs(setup_ns):g} ns {'before' if setup_ns >= 0 else 'after'} CLK rises; "
        "earlier addresses move as CLK falls",
        "Vpwr vpwr 0 {vdd}",
        gate_benches.instance(gate),
        *gate_benches.pin_sources(gate, lambda name, inverted: pwl(first[source_of[(name, inverted)]], ramp)),
        f"Vclk clk 0 {pwl(first['vclk'], ramp)}",
        *gate_benches.y_load(gate, LOAD_FF),
        "",
        *head.SWITCHING_POINT,
        "",
        ".control",
        "op",
        "set supply = $&v(vpwr)",
        "destroy all",
        *runs,
        "",
        "compose lows values " + " ".join(f"$low_{number_}" for number_ in numbers),
        "compose recovered values " + " ".join(f"$recovered_{number_}" for number_ in numbers),
        "let x_low_v = vecmin(lows)",
        "let x_recovered_pct = 100 * vecmin(recovered) / $supply",
        'echo "x_low_v = $&x_low_v"',
        'echo "x_recovered_pct = $&x_recovered_pct"',
        "",
        "dc vin 0 $supply 0.005",
        "meas dc trip_v find v(in) when v(out)=v(in)",
        *(line for number_ in numbers for line in (f"let margin_{number_} = $low_{number_} - trip_v",
                                                  f'echo "margin_v_{number_} = $&margin_{number_}"')),
        "let margin = x_low_v - trip_v",
        'echo "margin_v = $&margin"',
        ".endc",
        ".end",
        ""])


def decks(gate, netlist_path, config=CONFIG, cases=CASES):
    """{file name: text} of the gate's charge-sharing decks."""
    stem = gate.name.removeprefix("xl_")
    written = {f"{stem}_sharing.sp": deck(gate, events_of(gate, netlist_path, cases), stated_setup(config))}
    if gate.name in DIVISION_GATES:
        written[f"{stem}_sharing_division.sp"] = deck(gate, [event_of(gate, netlist_path)], DIVISION_SETUP_NS,
                                                      "charge sharing, the last vector after CLK rises")
    return written


def main(argv=None):
    parser, chosen, out = gate_benches.extracted_gates(COMMAND, "sharing", EXTRACTED, argv)
    written = {}
    try:
        for gate, netlist in chosen:
            written.update(decks(gate, netlist))
    except BenchError as error:
        parser.exit(1, f"{COMMAND}: {error}\n")
    out.mkdir(parents=True, exist_ok=True)
    for file, text in written.items():
        (out / file).write_text(text)
        print(out / file)


if __name__ == "__main__":
    main()
