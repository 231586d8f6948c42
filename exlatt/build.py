"""python3 -m exlatt.build [CELL ...]: writes build/gds/CELL.gds and build/lef/CELL.lef."""

import argparse
from pathlib import Path

from exlatt import cells, draw
from exlatt.views import lef


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m exlatt.build")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--out", default="build")
    args = parser.parse_args(argv)

    names = args.cells or sorted(cells.CELLS)
    unknown = [name for name in names if name not in cells.CELLS]
    if unknown:
        parser.error(f"no generator for {', '.join(unknown)}")

    out = Path(args.out)
    lef.write_site(out / "lef" / "xl12_site.lef")
    for name in names:
        spec = cells.CELLS[name]
        layout = draw.new_layout()
        top = spec.generator()(layout)
        if top.name != name:
            raise SystemExit(f"the generator of {name} made a cell called {top.name}")
        gds = out / "gds" / f"{name}.gds"
        draw.write(top, gds)
        lef.write_lef(gds, name, out / "lef" / f"{name}.lef", spec.pins, row=spec.row, lef_class=spec.lef_class)
        print(f"{name}: {gds}")


if __name__ == "__main__":
    main()
