"""The library's cells: generator, whether the cell sits on a row, and the direction of each signal pin."""

import dataclasses
import importlib


@dataclasses.dataclass(frozen=True)
class CellSpec:
    module: str
    function: str
    row: bool
    pins: dict

    def generator(self):
        return getattr(importlib.import_module(self.module), self.function)


CELLS = {
    "xl_switch4": CellSpec("exlatt.cells.switch_tile", "build", False,
                           {"N": "INOUT", "E": "INOUT", "S": "INOUT", "W": "INOUT", "G": "INPUT"}),
    "xl_inv_1": CellSpec("exlatt.cells.inv", "inv_1", True, {"A": "INPUT", "Y": "OUTPUT"}),
    "xl_tap": CellSpec("exlatt.cells.tap", "build", True, {}),
}
