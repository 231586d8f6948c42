"""Noise charge that the dynamic node of a footed gate withstands in evaluation, from the netlist that signoff
extracts: python3 -m exlatt.benches.noise --out build."""

import dataclasses
from pathlib import Path

from exlatt.benches import gate as gate_benches, head
from exlatt.lattice import sharing

COMMAND = "python3 -m exlatt.benches.noise"
EXTRACTED = Path(__file__).resolve().parents[2] / "build/extracted"
LATTICE_PREFIX = "xlattice_"

# stimulus, as in the evaluation bench
LOAD_FF = 10
EDGE_PS = 60
CLK_RISE_NS = 1.0

# pulse and search
PULSE_DELAY_NS = 1.0
PULSE_EDGE_PS = 50
END_NS = 6.0
STEP_PS = 2
TOP_FC = 40
ITERATIONS = 12


class NoiseError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Load:
    """The address with f = 0 whose switches join the least lattice capacitance to X, and X's own capacitance."""
    names: tuple
    address: int
    nodes: tuple
    lattice: float
    x: float

    @property
    def bits(self):
        return format(self.address, f"0{len(self.names)}b")

    @property
    def total(self):
        return self.lattice + self.x


def least_load(gate, text):
    try:
        gate_benches.require(gate, "noise")
    except gate_benches.BenchError as error:
        raise NoiseError(str(error)) from None
    try:
        # only the nodes that an address with f = 0 joins to X, because the extraction leaves the two stubs of a
        # one-column lattice unnamed, as they are interchangeable
        capacitances = sharing.lattice_capacitances(text, gate.matrix, LATTICE_PREFIX,
                                                    sharing.joined_at_zeros(gate.matrix, gate.names))
        found = sharing.least_loaded(gate.matrix, gate.names, capacitances)
        x = sharing.node_capacitances(text, ["x"])["x"]
    except sharing.SharingError as error:
        raise NoiseError(f"{gate.name}: {error}") from None
    address, lattice, nodes = found
    return Load(tuple(gate.names), address, nodes, lattice, x)


def read_load(gate, netlist):
    try:
        gate_benches.require(gate, "noise")
    except gate_benches.BenchError as error:
        raise NoiseError(str(error)) from None
    path = Path(netlist)
    if not path.is_file():
        raise NoiseError(f"no netlist {path}: run make extract first")
    try:
        return least_load(gate, path.read_text())
    except NoiseError as error:
        raise NoiseError(f"{path}: {error}") from None


def noise_deck(gate, load, top_fc=TOP_FC, iterations=ITERATIONS):
    """Testbench of the largest charge drawn out of X during evaluation that leaves Y below VDD/2, found by
    bisection between 0 and top_fc."""
    if load.nodes:
        joined = f"joins {len(load.nodes)} lattice nodes to X ({' '.join(load.nodes)})"
    else:
        joined = "joins no lattice node to X"
    start_ns = CLK_RISE_NS + PULSE_DELAY_NS
    peak_ns = start_ns + PULSE_EDGE_PS / 1000
    end_ns = peak_ns + PULSE_EDGE_PS / 1000
    return "\n".join([
        f"* {gate.name} charge drawn from X in evaluation that Y withstands, written by {COMMAND}",
        "",
        f"* address {load.bits} ({' '.join(gate.names)}) has f = 0 and {joined},",
        "* the least capacitance on X of any address with f = 0",
        "Vpwr vpwr 0 {vdd}",
        gate_benches.instance(gate),
        *gate_benches.pin_sources(gate, gate_benches.held(sharing.assignment_of(gate.names, load.address))),
        *gate_benches.y_load(gate, LOAD_FF),
        "",
        f"* CLK rises at {CLK_RISE_NS:g} ns with a {EDGE_PS} ps edge from 20 % to 80 %",
        f"Vclk clk 0 pwl(0 0 {CLK_RISE_NS:g}n 0 {{{CLK_RISE_NS:g}n + {EDGE_PS / 0.6:.1f}p}} {{vdd}})",
        "",
        f"* a triangle of {PULSE_EDGE_PS} ps rise and {PULSE_EDGE_PS} ps fall drawn out of X from {start_ns:g} ns, "
        f"{PULSE_DELAY_NS:g} ns after CLK starts",
        "* to rise; its charge is the parameter charge, in fC",
        ".param charge = 0",
        f"Inoise xgate.x 0 pwl(0 0 {start_ns:g}n 0 {peak_ns:g}n {{charge * 1e-15 / {PULSE_EDGE_PS}p}} {end_ns:g}n 0)",
        "",
        *head.SWITCHING_POINT,
        "",
        ".control",
        f'echo "address = {load.address}"',
        "",
        f"* bisection between no charge and {top_fc:g} fC: low never flips Y and high does. The first run has no",
        "* charge and the second the top, and a run that flips Y with no charge, or the top that does not, closes",
        "* the bracket at 0 or at the top.",
        "let low = 0",
        f"let high = {top_fc:g}",
        "let run = 0",
        f"while run lt {iterations + 2}",
        "  if run eq 0",
        "    let charge = 0",
        "  else",
        "    if run eq 1",
        "      let charge = high",
        "    else",
        "      let charge = (low + high) / 2",
        "    end",
        "  end",
        "  alterparam charge = $&charge",
        "  reset",
        f"  tran {STEP_PS}p {END_NS:g}n",
        "  if run eq 0",
        f"    meas tran x_v find v(xgate.x) at={start_ns:g}n",
        "  end",
        "",
        "  * flipped: Y above VDD/2 at any time after the pulse starts",
        "  let half = v(vpwr)[0] / 2",
        f"  let peak = vecmax(v({gate_benches.y_node(gate)}) * (time ge {start_ns:g}e-9))",
        "  if peak gt half",
        "    let high = charge",
        "  else",
        "    let low = charge",
        "  end",
        "  if low eq high",
        "    break",
        "  end",
        "  let run = run + 1",
        "end",
        'echo "noise_fc = $&low"',
        "",
        "op",
        "let supply = v(vpwr)",
        "dc vin 0 $&supply 0.001",
        "meas dc trip_v find v(in) when v(out)=v(in)",
        ".endc",
        ".end",
        ""])


def main(argv=None):
    parser, chosen, out = gate_benches.extracted_gates(COMMAND, "noise", EXTRACTED, argv)
    written = {}
    try:
        for gate, netlist in chosen:
            written[f"{gate.name.removeprefix('xl_')}_noise.sp"] = noise_deck(gate, read_load(gate, netlist))
    except NoiseError as error:
        parser.exit(1, f"{COMMAND}: {error}\n")
    out.mkdir(parents=True, exist_ok=True)
    for file, text in written.items():
        (out / file).write_text(text)
        print(out / file)


if __name__ == "__main__":
    main()
