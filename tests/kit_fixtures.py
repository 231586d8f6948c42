"""The kit's cells that the tests compare against, cut out of the PDK's Liberty."""

import argparse
import os
import sys
from pathlib import Path

from exlatt import liberty

LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
PREFIX = "sky130_fd_sc_hd__"
CORNERS = ("tt_025C_1v80", "ss_100C_1v60")
CELLS = ("inv_1", "dlxtp_1")
OUT = Path(__file__).parent / "fixtures"


class FixtureError(Exception):
    pass


def cell_end(text, path, start):
    """Offset just past the line that closes the cell group opening at start."""
    depth = 0
    for match in liberty.BRACES.finditer(text, start):
        if match.group() == "{":
            depth += 1
        elif match.group() == "}":
            depth -= 1
        else:
            continue
        if depth == 0:
            end = text.find("\n", match.end())
            return len(text) if end < 0 else end + 1
    raise FixtureError(f"{path}: the cell group at offset {start} is not closed")


def excerpt(text, path, cell):
    """The library header, the one cell and the closing brace, each copied byte for byte."""
    starts = {match.group(1): match.start() for match in liberty.CELL_START.finditer(text)}
    if not starts:
        raise FixtureError(f"{path}: no cell group")
    if cell not in starts:
        raise FixtureError(f"{path}: no cell {cell}")
    header_end = min(starts.values())
    start = starts[cell]
    return text[:header_end] + text[start:cell_end(text, path, start)] + "}\n"


def write(root, out, corners=CORNERS, cells=CELLS):
    written = []
    for corner in corners:
        path = Path(root) / LIBRARY / f"{PREFIX}{corner}.lib"
        if not path.is_file():
            raise FixtureError(f"{path}: no such Liberty file")
        text = path.read_text()
        for cell in cells:
            target = Path(out) / f"{PREFIX}{corner}.{cell}.lib"
            target.write_text(excerpt(text, path, PREFIX + cell))

            # the excerpt must read back as a library of that one cell
            library = liberty.Library(target, whole=True)
            if library.cell_names() != [PREFIX + cell]:
                raise FixtureError(f"{target}: holds {', '.join(library.cell_names())}, not {PREFIX + cell}")
            written.append(target)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tests.kit_fixtures")
    parser.add_argument("--out", default=OUT)
    parser.add_argument("cells", nargs="*", default=CELLS)
    args = parser.parse_args(argv)
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("kit_fixtures: PDK_ROOT is not set")
    try:
        for path in write(root, args.out, cells=args.cells):
            print(path)
    except (FixtureError, liberty.LibertyError) as error:
        sys.exit(f"kit_fixtures: {error}")


if __name__ == "__main__":
    main()
