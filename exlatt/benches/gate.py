"""Testbenches of the footed dynamic gates, written from the literal matrix: python3 -m exlatt.benches.gate
--out build."""

import argparse
from pathlib import Path

from exlatt.slice import gates
from exlatt.benches import head
from exlatt.lattice import evaluate, weakest

COMMAND = "python3 -m exlatt.benches.gate"



def contention_deck(gate):
    """Testbench of the keeper against the lattice on its weakest vector, Y held low so the keeper stays on."""
    vector = weakest.weakest_vector(gate.matrix, gate.names)
    path = " ".join(f"({row}, {column})" for row, column in vector.path)
    ports = [name.upper() for name in gate.names]
    sources = [f"V{name.lower()} {name.lower()} 0 {{{'vdd' if vector.assignment[name.lower()] else 0}}}"
               for name in ports]
    return "\n".join([
        f"* {gate.name} keeper against its lattice's weakest vector, written by {COMMAND}",
        "",
        f"* the weakest vector {vector.bits} ({' '.join(gate.names)}) conducts through {vector.length} switches: {path}",
        "Vpwr vpwr 0 {vdd}",
        f"Xgate {' '.join(port.lower() for port in ports)} clk y vpwr 0 {gate.name}",
        *sources,
        "Vclk clk 0 {vdd}",
        "Vy y 0 0",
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
    ports = [name.upper() for name in gate.names]
    return "\n".join([
        f"* {gate.name} evaluation from CLK to Y at every address with f = 1, written by {COMMAND}",
        "",
        "Vpwr vpwr 0 {vdd}",
        f"Xgate {' '.join(port.lower() for port in ports)} clk y vpwr 0 {gate.name}",
        ".param " + " ".join(f"bit_{port.lower()} = 0" for port in ports),
        *(f"V{port.lower()} {port.lower()} 0 {{bit_{port.lower()} * vdd}}" for port in ports),
        f"Cy y 0 {load_ff}f",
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


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("gates", nargs="*")
    parser.add_argument("--out", default="build")
    args = parser.parse_args(argv)
    names = args.gates or sorted(name for name, gate in gates.GATES.items() if not gate.latch)
    unknown = [name for name in names if name not in gates.GATES or gates.GATES[name].latch]
    if unknown:
        parser.error(f"no gate called {', '.join(unknown)}")
    out = Path(args.out) / "benches"
    for name in names:
        gate = gates.GATES[name]
        stem = name.removeprefix("xl_")
        for path, text in ((out / f"{stem}_contention.sp", contention_deck(gate)),
                           (out / f"{stem}_evaluation.sp", evaluation_deck(gate))):
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(text)
            print(path)


if __name__ == "__main__":
    main()
