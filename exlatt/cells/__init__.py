"""The library's cells: generator, whether the cell sits on a row, the direction of each signal pin, and the
Boolean function of each output in Liberty syntax."""

import dataclasses
import functools
import importlib

from exlatt.lattice import library, matrix
from exlatt.slice import rom, views


@dataclasses.dataclass(frozen=True)
class CellSpec:
    module: str
    function: str
    row: bool
    pins: dict
    logic: dict = dataclasses.field(default_factory=dict)
    summary: str = ""
    lef_class: str = "CORE"
    latch: tuple = ()   # (enable, data) of a level-sensitive latch whose state the logic names IQ
    storage: str = ""   # the latch's internal node that holds the complement of its state
    three_state: dict = dataclasses.field(default_factory=dict)   # output -> condition for high impedance
    verilog_from: str = "liberty"   # or "slice": a gate whose model exlatt.slice writes from its function
    pull_up: tuple = ()   # outputs that only pull weakly to 1, which any driven 0 overrides
    argument: str = ""    # passed to the generator after the layout, for a generator of several cells

    def generator(self):
        generator = getattr(importlib.import_module(self.module), self.function)
        return functools.partial(generator, name=self.argument) if self.argument else generator

    def inputs(self):
        return [pin for pin, direction in self.pins.items() if direction == "INPUT"]

    def outputs(self):
        return [pin for pin, direction in self.pins.items() if direction == "OUTPUT"]


def lattice_pins(literals):
    """Plates X (top) and F (bottom), then the literal inputs; rails are supplies, not signal pins."""
    signals = [port for port in matrix.ports(literals) if port not in matrix.CONSTANTS.values()]
    return {"X": "INOUT", "F": "INOUT", **{port: "INPUT" for port in signals}}


CELLS = {
    "xl_switch4": CellSpec("exlatt.cells.switch_tile", "build", False,
                           {"N": "INOUT", "E": "INOUT", "S": "INOUT", "W": "INOUT", "G": "INPUT"},
                           summary="one four-terminal switch with contacted arms"),
    "xl_inv_1": CellSpec("exlatt.cells.inv", "inv_1", True, {"A": "INPUT", "Y": "OUTPUT"}, {"Y": "!A"},
                         summary="inverter"),
    "xl_inv_4": CellSpec("exlatt.cells.inv", "inv_4", True, {"A": "INPUT", "Y": "OUTPUT"}, {"Y": "!A"},
                         summary="inverter of four times the drive of xl_inv_1"),
    "xl_buf_4": CellSpec("exlatt.cells.inv", "buf_4", True, {"A": "INPUT", "X": "OUTPUT"}, {"X": "A"},
                         summary="buffer"),
    "xl_clkbuf_2": CellSpec("exlatt.cells.inv", "clkbuf_2", True, {"A": "INPUT", "X": "OUTPUT"}, {"X": "A"},
                            summary="clock buffer with balanced rise and fall delays"),
    "xl_and2_1": CellSpec("exlatt.cells.and2", "and2_1", True, {"A": "INPUT", "B": "INPUT", "X": "OUTPUT"},
                          {"X": "A&B"}, summary="two-input AND"),
    "xl_tiehi": CellSpec("exlatt.cells.tie", "tiehi", True, {"HI": "OUTPUT"}, {"HI": "1"},
                         summary="constant 1, with no gate on its output"),
    "xl_tielo": CellSpec("exlatt.cells.tie", "tielo", True, {"LO": "OUTPUT"}, {"LO": "0"},
                         summary="constant 0, with no gate on its output"),
    "xl_latq_1": CellSpec("exlatt.cells.latch", "latq_1", True, {"D": "INPUT", "G": "INPUT", "Q": "OUTPUT"},
                          {"Q": "IQ"}, summary="positive-level latch, Q = D while G = 1", latch=("G", "D"), storage="M"),
    "xl_head_x1": CellSpec("exlatt.cells.head", "head_x1", True, {"CLK": "INPUT", "KB": "INPUT", "X": "OUTPUT"},
                           {"X": "!(CLK&KB)"}, summary="precharge and keeper of a footed dynamic gate",
                           three_state={"X": "CLK&KB"}),
    "xl_head_x2": CellSpec("exlatt.cells.head", "head_x2", True, {"CLK": "INPUT", "KB": "INPUT", "X": "OUTPUT"},
                           {"X": "!(CLK&KB)"}, summary="precharge and keeper of a footed dynamic gate, with twice the "
                                                       "precharge width of xl_head_x1, for lattices of up to four "
                                                       "switches in series",
                           three_state={"X": "CLK&KB"}),
    "xl_pload_1": CellSpec("exlatt.cells.pload", "pload_1", True, {"X": "OUTPUT"}, {"X": "1"},
                           summary="always-on weak pull-up of X, the load of a pseudo-NMOS gate of up to three "
                                   "switches in series", pull_up=("X",)),
    "xl_foot_x1": CellSpec("exlatt.cells.foot", "foot_x1", True, {"CLK": "INPUT", "F": "OUTPUT"}, {"F": "!CLK"},
                           summary="foot of a footed dynamic gate, which pulls F low while CLK = 1 and precharges it "
                                   "while CLK = 0"),
    "xl_lattice_paper": CellSpec("exlatt.cells.lattice_paper", "build", False,
                                 lattice_pins(library.PAPER),
                                 summary="lattice of f = abc + a'b'c + ac'd' + a'c'd' between plates X and F"),
    "xl_gate_paper": CellSpec("exlatt.slice.floorplan", "gate_paper", False,
                              {"A": "INPUT", "B": "INPUT", "C": "INPUT", "D": "INPUT", "CLK": "INPUT", "Y": "OUTPUT"},
                              summary="footed dynamic gate of f = abc + a'b'c + ac'd' + a'c'd', Y = f while CLK = 1",
                              verilog_from="slice"),
    "xl_slice_paper": CellSpec("exlatt.slice.floorplan", "slice_paper", False,
                               {"A": "INPUT", "B": "INPUT", "C": "INPUT", "D": "INPUT", "CLK": "INPUT", "G": "INPUT",
                                "Q": "OUTPUT"},
                               summary="one-bit footed dynamic slice of f = abc + a'b'c + ac'd' + a'c'd', Q takes f "
                                       "while G = 1",
                               verilog_from="slice"),
    "xl_tap": CellSpec("exlatt.cells.tap", "build", True, {},
                       summary="ties the nwell to VPWR and the substrate to VGND", lef_class="CORE WELLTAP"),
    "xl_fill": CellSpec("exlatt.cells.fill", "build", True, {}, summary="fills one site of a row",
                        lef_class="CORE SPACER"),
}


def rom_slice_specs():
    specs = {}
    for name, gate in rom.slices().items():
        specs[name] = CellSpec("exlatt.slice.floorplan", "rom_slice", False, views.pin_directions(gate),
                               summary=f"bit {name.rsplit('_b', 1)[1]} of the ROM's table, {gate.function}, as a "
                                       f"footed dynamic slice on {gate.head}, Q takes the bit while G = 1",
                               verilog_from="slice", argument=name)
    return specs


CELLS.update(rom_slice_specs())
