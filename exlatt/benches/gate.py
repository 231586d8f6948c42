"""Testbenches of the footed dynamic gates and bit slices, written from the literal matrix, and the margin rows
that each one has: python3 -m exlatt.benches.gate --out build."""

import argparse
import functools
import sys
from pathlib import Path

from exlatt.slice import gates, views
from exlatt.benches import head
from exlatt.lattice import evaluate, sharing, weakest

COMMAND = "python3 -m exlatt.benches.gate"

# margin rows of a gate, each with the deck that measures it (<name without xl_>_<deck>.sp) and its figure there
ROWS = ("contention", "evaluation", "sharing", "recovery", "noise")
DECKS = {"contention": "contention", "evaluation": "evaluation", "sharing": "sharing", "recovery": "sharing",
         "noise": "noise"}
FIGURES = {"contention": "margin_v", "evaluation": "clk_to_y_ns", "sharing": "margin_v",
           "recovery": "x_recovered_pct", "noise": "noise_fc"}


class BenchError(Exception):
    pass


def judged(table=None):
    """The gates of table (default: the library's) whose lattice margins run on their own netlists: the paper's gate
    and the ROM's slices. The one-bit slice xl_slice_paper has the paper's gate's lattice and head, so its rows stand
    on those of xl_gate_paper."""
    table = gates.library() if table is None else table
    return {name: gate for name, gate in table.items() if name != "xl_slice_paper"}


def rows_of(gate):
    """(kept, left_out): the margin rows that the gate has, in the order of ROWS, and the reason for each row
    that it cannot have."""
    kept, left_out = lattice_rows(evaluate.validate(gate.matrix), tuple(gate.names), gate.latch)
    return kept, dict(left_out)


@functools.lru_cache(maxsize=None)
def lattice_rows(matrix, names, latch):
    table = evaluate.truth_table(matrix, names)
    left_out = {}
    if not any(table):
        left_out["contention"] = "the lattice conducts at no address, so no path ever works against the keeper"
        for row in ("sharing", "recovery"):
            left_out[row] = "the lattice conducts at no address, so no access discharges a node for X to share with"
    elif all(table):
        for row in ("sharing", "recovery"):
            left_out[row] = "no address has f = 0, so X is discharged in every evaluation and never shares its charge"
        left_out["noise"] = "no address has f = 0, so X never has to hold its precharge in evaluation"
    else:
        # the joined nodes do not depend on the capacitances, so unit values decide whether there is an event
        event = sharing.search(matrix, names, {node: 1.0 for node in sharing.lattice_nodes(matrix)})
        if not event.nodes:
            for row in ("sharing", "recovery"):
                left_out[row] = "no access leaves a discharged node that an address with f = 0 joins to X"
    if latch:
        left_out["evaluation"] = "Y is internal to the slice, so no bench times it at a port"
    elif not any(table):
        left_out["evaluation"] = "the lattice conducts at no address, so Y never rises"
    kept = tuple(row for row in ROWS if row not in left_out)
    return kept, {row: left_out[row] for row in ROWS if row in left_out}


def require(gate, row):
    reason = rows_of(gate)[1].get(row)
    if reason:
        raise BenchError(f"{gate.name} has no {row} row: {reason}")


def has_deck(gate, deck):
    return any(DECKS[row] == deck for row in rows_of(gate)[0])


def instance(gate):
    """The gate's instance, each port on the net of its own name in lower case and VGND on ground."""
    nets = ["0" if port == "VGND" else port.lower() for port in views.gate_ports(gate)]
    return f"Xgate {' '.join(nets)} {gate.name}"


def address_pins(gate):
    """(net, address bit, inverted) of every address pin, in the order of the gate's ports."""
    pins = []
    for port in views.gate_ports(gate):
        name = port.lower().removesuffix("_n") if gate.literal_pins else port.lower()
        if name in gate.names:
            pins.append((port.lower(), name, port.lower() != name))
    return pins


def pin_sources(gate, level):
    """Sources of the address pins in the order of the gate's ports, level(name, inverted) giving each one's
    waveform. With literal pins each complement pin takes the inverted level, as the ROM's driver row gives it. A
    slice's G is held low, so its latch stays closed, and Q is left open."""
    lines = [f"V{net} {net} 0 {level(name, inverted)}" for net, name, inverted in address_pins(gate)]
    if gate.latch:
        lines.append("Vg g 0 0")
    return lines


def held(assignment):
    """level for pin_sources: every address bit held at its value in the assignment."""
    return lambda name, inverted: "{vdd}" if bool(assignment[name]) != inverted else "{0}"


def y_node(gate):
    return "xgate.y" if gate.latch else "y"


def y_load(gate, load_ff):
    if gate.latch:
        return ["* Y drives the latch inside the slice, its only load"]
    return [f"Cy y 0 {load_ff}f"]


def contention_deck(gate):
    """Testbench of the keeper against the lattice on its weakest vector, Y held low so the keeper stays on."""
    require(gate, "contention")
    vector = weakest.weakest_vector(gate.matrix, gate.names)
    path = " ".join(f"({row}, {column})" for row, column in vector.path)
    return "\n".join([
        f"* {gate.name} keeper against its lattice's weakest vector, written by {COMMAND}",
        "",
        f"* the weakest vector {vector.bits} ({' '.join(gate.names)}) conducts through {vector.length} switches: {path}",
        "Vpwr vpwr 0 {vdd}",
        instance(gate),
        *pin_sources(gate, held(vector.assignment)),
        "Vclk clk 0 {vdd}",
        f"Vy {y_node(gate)} 0 0",
        "",
        *head.SWITCHING_POINT,
        "",
        *head.contention_control("v(xgate.x)"),
        ""])


def address_bits(width, variable="address"):
    """ngspice expressions of the bits of an address held in a vector, most significant first."""
    return [f"floor({variable} / {1 << (width - 1 - index)}) - 2 * floor({variable} / {1 << (width - index)})"
            for index in range(width)]


def slowest_search(gate, tran, target, remark, also=()):
    """Control lines that evaluate every address with f = 1 after a precharge and print the slowest, CLK rising
    to target rising, with bit_<port> (and <name>_<port> for each name in also) set to the address."""
    table = evaluate.truth_table(gate.matrix, gate.names)
    ports = [name.lower() for name in gate.names]
    settings = [f"  let bit = {bit}" + "".join(f"\n  alterparam {name}_{port} = $&bit" for name in ("bit", *also))
                for port, bit in zip(ports, address_bits(len(ports)))]
    return [
        "compose ones values " + " ".join(str(address) for address, value in enumerate(table) if value),
        "set slowest = 0",
        "set slowest_address = -1",
        "let index = 0",
        "while index lt length(ones)",
        "  let address = ones[index]",
        *settings,
        "  reset",
        f"  {tran}",
        "  let half = v(vpwr)[0] / 2",
        f"  * {remark}",
        "  let delay = 1",
        f"  meas tran delay trig v(clk) val=$&half rise=1 targ {target} val=$&half rise=1",
        "  if delay gt $slowest",
        "    set slowest = $&delay",
        "    set slowest_address = $&address",
        "  end",
        "  let index = index + 1",
        "end",
        "let slowest_ns = $slowest * 1e9",
        'echo "slowest_address = $slowest_address"',
        'echo "clk_to_y_ns = $&slowest_ns"']


def evaluation_deck(gate, load_ff=10, edge_ps=60):
    """Testbench of CLK rising to Y rising at every address with f = 1, after a precharge at that address."""
    require(gate, "evaluation")
    return "\n".join([
        f"* {gate.name} evaluation from CLK to Y at every address with f = 1, written by {COMMAND}",
        "",
        "Vpwr vpwr 0 {vdd}",
        instance(gate),
        ".param " + " ".join(f"bit_{name} = 0" for name in gate.names),
        *pin_sources(gate, lambda name, inverted: f"{{(1 - bit_{name}) * vdd}}" if inverted
                     else f"{{bit_{name} * vdd}}"),
        *y_load(gate, load_ff),
        "",
        f"* the address is set while CLK is low, and CLK rises at 1 ns with a {edge_ps} ps edge from 20 % to 80 %",
        f"Vclk clk 0 pwl(0 0 1n 0 {{1n + {edge_ps / 0.6:.1f}p}} {{vdd}})",
        "",
        ".control",
        *slowest_search(gate, "tran 2p 3n", "v(y)",
                        "a Y that never rises leaves the delay at 1 s, so the row fails rather than skipping the address"),
        ".endc",
        ".end",
        ""])


def extracted_gates(command, deck, extracted, argv):
    """The command line of a writer that reads extracted netlists: the gates named (default: every judged gate that
    has the deck), each with the netlist to read, and the output folder."""
    parser = argparse.ArgumentParser(prog=command)
    parser.add_argument("gates", nargs="*", help=f"default: every gate that has a {deck} bench")
    parser.add_argument("--out", default="build")
    parser.add_argument("--extracted", default=str(extracted), help="folder of the netlists <gate>.spice")
    parser.add_argument("--netlist", help="the netlist of the one gate named, or of xl_gate_paper when none is")
    args = parser.parse_args(argv)
    table = judged()
    unknown = [name for name in args.gates if name not in table]
    if unknown:
        parser.error(f"no gate called {', '.join(unknown)}")
    if args.netlist and len(args.gates) > 1:
        parser.error("--netlist serves one gate")
    if args.netlist:
        names = args.gates or ["xl_gate_paper"]
    else:
        names = args.gates or sorted(name for name, gate in table.items() if has_deck(gate, deck))
    chosen = [(table[name], Path(args.netlist or Path(args.extracted) / f"{name}.spice")) for name in names]
    return parser, chosen, Path(args.out) / "benches"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("gates", nargs="*", help="default: every gate that has a contention or evaluation bench")
    parser.add_argument("--out", default="build")
    args = parser.parse_args(argv)
    table = judged()
    unknown = [name for name in args.gates if name not in table]
    if unknown:
        parser.error(f"no gate called {', '.join(unknown)}")
    writers = {"contention": contention_deck, "evaluation": evaluation_deck}
    chosen = [table[name] for name in args.gates or sorted(table)]
    files = []
    for gate in chosen:
        decks = [deck for deck in writers if has_deck(gate, deck)]
        if args.gates:
            for deck in writers:
                if deck not in decks:
                    print(f"{COMMAND}: {gate.name} has no {deck} bench: {rows_of(gate)[1][deck]}", file=sys.stderr)
            if not decks:
                parser.exit(1, f"{COMMAND}: {gate.name} has none of the benches written here\n")
        stem = gate.name.removeprefix("xl_")
        files += [(Path(args.out) / "benches" / f"{stem}_{deck}.sp", writers[deck](gate)) for deck in decks]
    for path, text in files:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        print(path)


if __name__ == "__main__":
    main()
