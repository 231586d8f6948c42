"""Transistors of the row cells: the schematics' devices, and the hvtp implant against the drawn gates."""

import collections
import re
from pathlib import Path

import klayout.db as db

from exlatt import layers, rules, template
from tests import geometry
from tests.geometry import NFET, PFET, PFET_HVT, region

ROOT = Path(__file__).resolve().parents[1]
SCHEMATICS = ROOT / "cells"
UM = 1000

KIT_DEVICES = (NFET, PFET, PFET_HVT)
SIZE = re.compile(r"^(\w+)=(\S+)$")


class SchematicError(ValueError):
    pass


def schematic_devices(text, name):
    """(device, W, L) in um of every transistor of the subcircuit, one entry for each of its m, sorted. Any line
    that is not a comment, the subcircuit's own bounds or a transistor on four nodes raises."""
    found, inside, closed = [], False, False
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and fields[1:2] == [name] and not inside and not closed:
            inside = True
        elif keyword == ".ends" and inside:
            inside, closed = False, True
        elif inside and keyword.startswith("x") and len(fields) >= 6:
            device, sizes = fields[5], {}
            if device not in KIT_DEVICES:
                raise SchematicError(f"line {number}: {device} is not a transistor of the kit")
            for field in fields[6:]:
                match = SIZE.match(field)
                if not match:
                    raise SchematicError(f"line {number}: {field!r} is not a size")
                key = match.group(1).lower()
                if key in sizes:
                    raise SchematicError(f"line {number}: {key} given twice")
                try:
                    sizes[key] = float(match.group(2))
                except ValueError:
                    raise SchematicError(f"line {number}: {field!r} is not a number") from None
            if not {"w", "l"} <= set(sizes) <= {"w", "l", "m"}:
                raise SchematicError(f"line {number}: a transistor takes w, l and m only: {line.strip()!r}")
            count = sizes.get("m", 1)
            if count != int(count) or count < 1:
                raise SchematicError(f"line {number}: m = {count:g}")
            found += [(device, round(sizes["w"], 3), round(sizes["l"], 3))] * int(count)
        else:
            raise SchematicError(f"line {number}: not read: {line.strip()!r}")
    if not closed:
        raise SchematicError(f"no complete subcircuit {name}")
    return sorted(found)


def mismatch(drawn, schematic):
    """The devices that only the layout has, and those that only the schematic has."""
    drawn, schematic = collections.Counter(drawn), collections.Counter(schematic)
    return sorted((drawn - schematic).elements()), sorted((schematic - drawn).elements())


def implant_faults(cell):
    """Every high-threshold gate that hvtp encloses by less than hvtp.3, and every plain pfet gate nearer hvtp
    than hvtp.4, both in the square metric."""
    hvtp = region(cell, layers.HVTP)
    enclosure, space = round(rules.HVTP_GATE_ENCLOSURE * UM), round(rules.HVTP_GATE_SPACE * UM)
    faults = []
    for device, gate in geometry.gates(cell):
        box = gate.bbox()
        if device == PFET_HVT and not (db.Region(box.enlarged(enclosure)) - hvtp).is_empty():
            faults.append(f"hvtp encloses the gate at {box} by less than {rules.HVTP_GATE_ENCLOSURE} um")
        elif device == PFET and not (db.Region(box.enlarged(space)) & hvtp).is_empty():
            faults.append(f"hvtp lies nearer than {rules.HVTP_GATE_SPACE} um to the plain gate at {box}")
    return faults


def off_site_edges(cell):
    """x in um of every vertical hvtp edge that misses a site boundary."""
    edges = region(cell, layers.HVTP).edges()
    found = set()
    for edge in edges.each():
        if edge.dx() == 0 and edge.p1.x % round(template.SITE_WIDTH * UM):
            found.add(edge.p1.x / UM)
    return sorted(found)


def schematic_text(name):
    return (SCHEMATICS / f"{name}.spice").read_text()


# devices against the schematic
