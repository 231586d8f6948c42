"""Footed dynamic gates and bit slices: a lattice with its plates along the gate, and the row cells at the end
where the plates stop. gates describes them, router assigns the lattice's stubs and the met3 lines, floorplan
draws them (python3 -m exlatt.build), and views writes their schematics, Verilog models and vectors
(python3 -m exlatt.slice --out build)."""


class SliceError(ValueError):
    pass
