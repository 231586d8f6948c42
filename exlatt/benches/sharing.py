"""Charge-sharing testbench of a footed dynamic gate: the access sequence that the node-state search finds, with the
last vector at the least address setup. python3 -m exlatt.benches.sharing --out build writes it."""

from pathlib import Path

from exlatt import config as configuration
from exlatt.benches import gate as gate_benches, head
from exlatt.lattice import sharing

COMMAND = "python3 -m exlatt.benches.sharing"
ROOT = Path(__file__).resolve().parents[2]
CONFIG = ROOT / "signoff/exlatt.toml"
EXTRACTED = ROOT / "build/extracted"

EDGE_PS = 60            # 20 % to 80 %
WALK_NS = 0.5
HOLD_NS = 1.0
HIGH_NS = 3.0
RECOVERY_NS = 2.0
LOAD_FF = 10
LATTICE_PREFIX = "xlattice_"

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


def event_of(gate, netlist_path):
    try:
        gate_benches.require(gate, "sharing")
    except gate_benches.BenchError as error:
        raise BenchError(str(error)) from None
    path = Path(netlist_path)
    if not path.is_file():
        raise BenchError(f"no netlist {path}: run make extract first")
    try:
        capacitance = sharing.lattice_capacitances(path.read_text(), gate.matrix, LATTICE_PREFIX)
        event = sharing.search(gate.matrix, gate.names, capacitance)
    except sharing.SharingError as error:
        raise BenchError(f"{path}: {error}") from None
    if not event.nodes:
        raise BenchError(f"{path}: the nodes that {gate.name} can share with X have no capacitance")
    return event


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


def pwl(points, ramp_ns):
    """A PWL source text from (time, level) steps, each step a ramp centred on its time."""
    words = ["0", f"{{{points[0][1]}}}"]
    level = points[0][1]
    for time, target in points[1:]:
        if target == level:
            continue
        words += [f"{time - ramp_ns / 2:.4f}n", f"{{{level}}}", f"{time + ramp_ns / 2:.4f}n", f"{{{target}}}"]
        level = target
    return "pwl(" + " ".join(words) + ")"


def deck(gate, event, setup_ns, title="charge sharing at the least address setup"):
    width = len(gate.names)
    ramp = EDGE_PS / 0.6 / 1000
    moves, clock = schedule(event, setup_ns, width)
    rise, fall = clock[-1]
    stop = rise + max(RECOVERY_NS, HIGH_NS)

    def level(name, inverted):
        position = gate.names.index(name)
        return pwl([(time, "vdd" if bool(address >> (width - 1 - position) & 1) != inverted else "0")
                    for time, address in moves], ramp)

    clock_levels = [(0.0, "0")] + [step for high in clock[:-1] for step in ((high[0], "vdd"), (high[1], "0"))]
    clock_levels.append((rise, "vdd"))
    phases = " / ".join(" ".join(format(address, f"0{width}b") for address in phase) for phase in event.phases)
    nodes = " ".join(event.nodes)
    return "\n".join([
        f"* {gate.name} {title}, written by {COMMAND}",
        "",
        f"* addresses ({' '.join(gate.names)}) while CLK is low, one access a phase: {phases}",
        f"* the last vector {event.bits} joins {len(event.nodes)} discharged nodes, "
        f"{event.capacitance * 1e15:.2f} fF extracted: {nodes}",
        f"* it moves {abs(setup_ns):g} ns {'before' if setup_ns >= 0 else 'after'} CLK rises at {rise:.2f} ns; "
        "earlier addresses move as CLK falls",
        "Vpwr vpwr 0 {vdd}",
        gate_benches.instance(gate),
        *gate_benches.pin_sources(gate, level),
        f"Vclk clk 0 {pwl(clock_levels, ramp)}",
        *gate_benches.y_load(gate, LOAD_FF),
        "",
        *head.SWITCHING_POINT,
        "",
        ".control",
        f"tran 5p {stop:.3f}n",
        "let supply = v(vpwr)[0]",
        f"meas tran x_low_v min v(xgate.x) from={rise - setup_ns - ramp:.4f}n to={stop:.3f}n",
        f"meas tran x_recovered_v find v(xgate.x) at={rise + RECOVERY_NS:.4f}n",
        f"meas tran y_high_v max v({gate_benches.y_node(gate)}) from={rise:.4f}n to={stop:.3f}n",
        "let recovered = 100 * x_recovered_v / supply",
        'echo "x_recovered_pct = $&recovered"',
        "",
        "dc vin 0 $&supply 0.005",
        "meas dc trip_v find v(in) when v(out)=v(in)",
        "let margin = tran1.x_low_v - trip_v",
        'echo "margin_v = $&margin"',
        ".endc",
        ".end",
        ""])


def decks(gate, netlist_path, config=CONFIG):
    """{file name: text} of the gate's charge-sharing decks."""
    event = event_of(gate, netlist_path)
    stem = gate.name.removeprefix("xl_")
    written = {f"{stem}_sharing.sp": deck(gate, event, stated_setup(config))}
    if gate.name in DIVISION_GATES:
        written[f"{stem}_sharing_division.sp"] = deck(gate, event, DIVISION_SETUP_NS,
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
