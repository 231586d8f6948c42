"""The gates and slices that the library draws, each from its literal matrix and strap order."""

import dataclasses

from exlatt.lattice import library, weakest
from exlatt.slice import SliceError

# most switches in series on the weakest conducting path that each head is sized for
HEAD_RATINGS = {"xl_head_x1": 3, "xl_head_x2": 4}

@dataclasses.dataclass(frozen=True)
class Gate:
    name: str
    matrix: tuple
    names: tuple            # address inputs, most significant first
    lattice_cell: str       # library cell that holds the lattice
    straps: tuple           # one period of the strap order
    function: str           # sum of products over names, for the Verilog model
    latch: bool = False     # a slice: xl_latq_1 after the output inverter, enabled by the pin G, output Q
    head: str = "xl_head_x1"
    literal_pins: bool = False   # both literals of every input come in as pins, from the ROM's driver row


GATES = {
    # each literal of the paper's lattice sits next to the column that uses it, so every stub stays on the
    # track that crosses its own pad
    "xl_gate_paper": Gate("xl_gate_paper", library.PAPER, ("a", "b", "c", "d"), "xl_lattice_paper",
                          ("D", "VGND", "C_N", "VPWR", "D_N", "A", "B", "C", "B_N", "A_N"),
                          library.PAPER_FUNCTION),
    "xl_slice_paper": Gate("xl_slice_paper", library.PAPER, ("a", "b", "c", "d"), "xl_lattice_paper",
                           ("D", "VGND", "C_N", "VPWR", "D_N", "A", "B", "C", "B_N", "A_N"),
                           library.PAPER_FUNCTION, latch=True),
}


def check_rating(gate):
    vector = weakest.weakest_vector(gate.matrix, gate.names)
    rated = HEAD_RATINGS[gate.head]
    if vector.length > rated:
        path = " ".join(f"({row}, {column})" for row, column in vector.path)
        raise SliceError(f"{gate.name}: the weakest conducting path at {vector.bits} runs through {vector.length} "
                         f"switches ({path}), and {gate.head} is rated for {rated}")
    return vector
