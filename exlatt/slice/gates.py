"""The gates and slices that the library draws, each from its literal matrix and strap order."""

import dataclasses

from exlatt.lattice import evaluate, library, weakest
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


def rom_gate(prefix, index, matrix, names, function, head, straps):
    """One bit slice of a ROM: its literals come in as pins from the driver row, and its lattice is drawn from the
    matrix as a subcell of its own."""
    if head not in HEAD_RATINGS:
        raise SliceError(f"{prefix}_b{index}: no head called {head}, only {', '.join(HEAD_RATINGS)}")
    name = f"{prefix}_b{index}"
    return Gate(name, evaluate.validate(matrix, names), tuple(names), f"{name}_lattice", tuple(straps), function,
                latch=True, head=head, literal_pins=True)


def check_rating(gate):
    """The weakest vector within the head's rating, or None for a lattice that never conducts (a bit at 0)."""
    if gate.head not in HEAD_RATINGS:
        raise SliceError(f"{gate.name}: no head called {gate.head}, only {', '.join(HEAD_RATINGS)}")
    if not any(evaluate.truth_table(gate.matrix, gate.names)):
        return None
    vector = weakest.weakest_vector(gate.matrix, gate.names)
    rated = HEAD_RATINGS[gate.head]
    if vector.length > rated:
        path = " ".join(f"({row}, {column})" for row, column in vector.path)
        raise SliceError(f"{gate.name}: the weakest conducting path at {vector.bits} runs through {vector.length} "
                         f"switches ({path}), and {gate.head} is rated for {rated}")
    return vector


def library():
    """Every gate and slice that the library draws: those above and the ROM's bit slices."""
    from exlatt.slice import rom

    return {**GATES, **rom.slices()}
