"""Instances of a structural netlist that the flow kept: python3 -m exlatt.block_marks WRITTEN FINAL."""

import argparse
import collections
import re
import sys
from pathlib import Path

COMMAND = "python3 -m exlatt.block_marks"
KEYWORDS = {"module", "endmodule", "input", "output", "inout", "wire", "reg", "assign", "supply0", "supply1"}
STATEMENT = re.compile(r"^\s*([A-Za-z_]\w*)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\(", re.MULTILINE)
COMMENT = re.compile(r"//[^\n]*|/\*.*?\*/", re.DOTALL)


class MarksError(Exception):
    pass


def instances(path):
    """Instance name to master of a flat structural Verilog netlist."""
    path = Path(path)
    if not path.is_file():
        raise MarksError(f"{path}: no such netlist")
    text = COMMENT.sub("", path.read_text())
    if not re.search(r"^\s*module\s", text, re.MULTILINE) or "endmodule" not in text:
        raise MarksError(f"{path}: no module")
    found = {}
    for match in STATEMENT.finditer(text):
        master, name = match.groups()
        if master in KEYWORDS:
            continue
        name = name.lstrip("\\")
        if name in found:
            raise MarksError(f"{path}: instance {name} appears twice")
        found[name] = master
    if not found:
        raise MarksError(f"{path}: no instance")
    return found


def compare(written, final):
    """Instances of the written netlist that the final one lost or changed, and the final one's added masters."""
    lost = sorted(name for name in written if name not in final)
    changed = sorted((name, written[name], final[name]) for name in written
                     if name in final and final[name] != written[name])
    added = collections.Counter(master for name, master in final.items() if name not in written)
    return lost, changed, added


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("written")
    parser.add_argument("final")
    args = parser.parse_args(argv)
    try:
        written, final = instances(args.written), instances(args.final)
    except MarksError as error:
        print(f"{COMMAND}: {error}", file=sys.stderr)
        return 1
    lost, changed, added = compare(written, final)
    for name in lost:
        print(f"lost: {name} ({written[name]})")
    for name, before, after in changed:
        print(f"changed: {name} from {before} to {after}")
    extra = ", ".join(f"{count} {master}" for master, count in sorted(added.items())) or "none"
    print(f"{len(written) - len(lost) - len(changed)} of {len(written)} written instances kept with their cell; "
          f"added by the flow: {extra}")
    return 1 if lost or changed else 0


if __name__ == "__main__":
    sys.exit(main())
