"""python3 -m exlatt.characterize: Liberty of every row cell at every sign-off corner."""

import argparse
import concurrent.futures
import os
import sys
import time
from pathlib import Path

from exlatt import cells
from exlatt.characterize import cell, corners, writer


def timed(*args):
    started = time.monotonic()
    result = cell.characterize(*args)
    return result, time.monotonic() - started


def main(argv=None):
    parser = argparse.ArgumentParser(prog=writer.COMMAND)
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--config", default="signoff/exlatt.toml")
    parser.add_argument("--corner", action="append", help="corner name (default: every corner of the configuration)")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--lef", default="build/lef")
    parser.add_argument("--out", default="build")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)

    try:
        known = corners.corners(args.config)
    except corners.CornerError as error:
        parser.exit(1, f"{error}\n")
    chosen = [corner for corner in known if not args.corner or corner.name in args.corner]
    if args.corner and len(chosen) != len(args.corner):
        parser.error(f"unknown corner among {', '.join(args.corner)}")

    names = args.cells or sorted(name for name, spec in cells.CELLS.items() if spec.row)
    unknown = [name for name in names if name not in cells.CELLS or not cells.CELLS[name].row]
    if unknown:
        parser.error(f"not a row cell: {', '.join(unknown)}")

    out = Path(args.out)
    tasks = {}
    started = time.monotonic()
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for corner in chosen:
            for name in names:
                folder = out / "characterize" / corner.name / name
                netlist = Path(args.netlists) / f"{name}.spice"
                tasks[pool.submit(timed, cells.CELLS[name], name, corner, netlist, folder)] = (corner, name)
        results, failures = {}, []
        for future in concurrent.futures.as_completed(tasks):
            corner, name = tasks[future]
            try:
                result, seconds = future.result()
            except Exception as error:
                failures.append(f"{name} at {corner.name}: {error}" if name not in str(error) else str(error))
                continue
            results.setdefault(corner.name, []).append(result)
            if result.devices:
                print(f"{name} at {corner.name}: {seconds:.1f} s")
    if failures:
        for failure in sorted(failures):
            print(f"characterisation failed: {failure}", file=sys.stderr)
        return 1

    for corner in chosen:
        try:
            text = writer.liberty(corner, results[corner.name], cells.CELLS, args.lef)
        except writer.WriterError as error:
            print(f"characterisation failed at {corner.name}: {error}", file=sys.stderr)
            return 1
        path = out / "lib" / f"xl12_{corner.name}.lib"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        print(f"{path}: {len(results[corner.name])} cells")
    print(f"characterised {len(tasks)} cell corners in {time.monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
