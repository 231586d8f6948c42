"""Where the kit's pfet models hold: the saturated drain current around every size the project draws or sweeps."""

import argparse
import functools
import math
import re
import sys
from pathlib import Path

from exlatt.benches.keeper import KEEPER_WIDTH, SWEEP_LENGTHS
from exlatt.characterize import cell as characterizer
from exlatt.characterize import deck
from exlatt.characterize.corners import Corner, CornerError, corners

ROOT = Path(__file__).resolve().parents[1]
SCHEMATICS = ROOT / "cells"
KEEPER_DEVICE = "sky130_fd_pr__pfet_01v8_hvt"

SIGNOFF_CORNERS = tuple(corners(ROOT / "signoff" / "exlatt.limits.toml"))
SPREAD_CORNERS = (
    Corner("ff_025C_1v80", "ff", 1.8, 25),
    Corner("sf_025C_1v80", "sf", 1.8, 25),
    Corner("fs_025C_1v80", "fs", 1.8, 25),
    Corner("tt_n40C_1v80", "tt", 1.8, -40),
    Corner("tt_125C_1v80", "tt", 1.8, 125),
)

# relative step of L and W on each side of a size
STEP = 0.05

PFET = re.compile(r"^sky130_fd_pr__\w*pfet\w*$")
SIZE_FIELD = re.compile(r"^([wl])=(\S+)$", re.IGNORECASE)
BIN_LIMIT = re.compile(r"\b(lmin|lmax|wmin|wmax)\s*=\s*(\S+)", re.IGNORECASE)
FET_MODELS = "continuous/models_fet.spice"


class PfetModelError(Exception):
    pass


def schematic_sizes(folder=SCHEMATICS):
    """Every distinct (device, W um, L um) of a pfet in the schematics; a pfet line without a readable w and l is an error."""
    folder = Path(folder)
    if not folder.is_dir():
        raise PfetModelError(f"no schematic folder {folder}")
    files = sorted(folder.glob("*.spice"))
    if not files:
        raise PfetModelError(f"{folder}: no schematic")
    sizes = set()
    for path in files:
        for number, line in enumerate(path.read_text().splitlines(), start=1):
            fields = line.split()
            if not fields or fields[0].startswith("*"):
                continue
            devices = [field for field in fields if PFET.match(field)]
            if not devices:
                continue
            where = f"{path}:{number}"
            if len(devices) > 1 or not fields[0][:1].upper() == "X":
                raise PfetModelError(f"{where}: not one pfet instance: {line.strip()!r}")
            size = {}
            for field in fields:
                match = SIZE_FIELD.match(field)
                if match:
                    try:
                        size[match.group(1).lower()] = float(match.group(2))
                    except ValueError:
                        raise PfetModelError(f"{where}: {field!r} is not a size in um") from None
            if set(size) != {"w", "l"} or not all(math.isfinite(value) and value > 0 for value in size.values()):
                raise PfetModelError(f"{where}: pfet without a readable w and l: {line.strip()!r}")
            sizes.add((devices[0], size["w"], size["l"]))
    return sorted(sizes)


def project_sizes(folder=SCHEMATICS):
    """The schematics' pfets and the keeper sweep."""
    keeper = {(KEEPER_DEVICE, KEEPER_WIDTH, length) for length in SWEEP_LENGTHS}
    return sorted(set(schematic_sizes(folder)) | keeper)


@functools.cache
def kit_bins(models):
    """By device: its model's type and the bins' L and W limits in um, (lmin, lmax, wmin, wmax) each."""
    models = Path(models)
    if not models.is_file():
        raise PfetModelError(f"no fet models {models}")
    device_model, types, bins = {}, {}, {}
    subckt, entry = None, None
    for number, line in enumerate(models.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword.startswith("+"):
            if entry is not None:
                entry.update(bin_limits(models, number, line))
            continue
        entry = None
        if keyword == ".subckt" and len(fields) > 1:
            subckt = fields[1]
        elif keyword == ".ends":
            subckt = None
        elif keyword == ".model" and len(fields) > 2:
            base, _, index = fields[1].rpartition(".")
            name = base if index.isdigit() else fields[1]
            types[name] = fields[2].lower()
            entry = bin_limits(models, number, line)
            bins.setdefault(name, []).append(entry)
        elif subckt and keyword.startswith("m") and len(fields) > 5:
            device_model.setdefault(subckt, fields[5])
    result = {}
    for device, model in device_model.items():
        limits = [tuple(entry.get(key) for key in ("lmin", "lmax", "wmin", "wmax")) for entry in bins.get(model, [])]
        if limits and all(None not in entry for entry in limits):
            result[device] = (types[model], limits)
    return result


def bin_limits(models, number, line):
    limits = {}
    for key, value in BIN_LIMIT.findall(line):
        try:
            limits[key.lower()] = rounded(float(value) * 1e6)
        except ValueError:
            raise PfetModelError(f"{models}:{number}: {key} = {value} is not a number") from None
    return limits


def fet_models(corner):
    """The kit's fet model file among the corner's includes."""
    try:
        lines = corner.model_lines()
    except CornerError as error:
        raise PfetModelError(str(error)) from None
    for line in lines:
        if line.startswith(".include ") and line.endswith(FET_MODELS):
            return Path(line.split(None, 1)[1])
    raise PfetModelError(f"corner {corner.name}: no {FET_MODELS} among its models")


def inside(limits, width, length):
    return any(lmin <= length < lmax and wmin <= width < wmax for lmin, lmax, wmin, wmax in limits)


def rounded(value):
    return float(f"{value:.6g}")


def neighbours(limits, size):
    """The points (device, W, L) along L and along W around a size, the size among them; a step outside every
    bin of the kit is left out, so a size at the edge of the kit's range is judged on one side."""
    device, width, length = size
    width, length = rounded(width), rounded(length)
    along_length = [rounded(length * factor) for factor in (1 - STEP, 1 + STEP)]
    along_width = [rounded(width * factor) for factor in (1 - STEP, 1 + STEP)]
    return ([(device, width, value) for value in sorted([length, *along_length])
             if value == length or inside(limits, width, value)],
            [(device, value, length) for value in sorted([width, *along_width])
             if value == width or inside(limits, value, length)])


def monotonic_fault(lengths, widths):
    """Why currents do not fall strictly with L and rise strictly with W, or None; each is a list of (um, A)."""
    faults = []
    for name, points, sense, verb in (("L", lengths, -1, "fall"), ("W", widths, 1, "rise")):
        ordered = sorted(points)
        if len(ordered) < 2:
            faults.append(f"no second {name} inside the kit's bins")
            continue
        for (low, low_current), (high, high_current) in zip(ordered, ordered[1:]):
            if not (high_current - low_current) * sense > 0:
                faults.append(f"{name} {low:g} to {high:g} um takes the current from {low_current * 1e6:.4g} "
                              f"to {high_current * 1e6:.4g} uA, which must {verb}")
    return "; ".join(faults) or None


def current_fault(current):
    if current is None:
        return "no current in the log"
    if not math.isfinite(current):
        return f"current {current}"
    if not current > 0:
        return f"no current from source to drain ({current:.4g} A)"
    return None


def points_deck(corner, points):
    lines = [f"* pfet currents at {corner.name}", *corner.model_lines(), "vsource s 0 {vdd}"]
    for index, (device, width, length) in enumerate(points):
        lines.append(f"xp{index} d{index} 0 s s {device} w={width:g} l={length:g}")
        lines.append(f"vd{index} d{index} 0 0")

    # the runner's .spiceinit sets ng_nomodcheck, which hides BSIM4's fatal parameter checks (Dsub negative
    # at W 0.42 um, L 0.5 um at ss among them); this deck turns them back on
    lines += [".control", "unset ng_nomodcheck", "op"]
    lines += [f'echo "{deck.MARK} p{index} $&i(vd{index})"' for index in range(len(points))]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_points(corner, points, folder):
    """Drain current in A of every point, in one ngspice process; raises PfetModelError with the run's error text."""
    folder = Path(folder)
    try:
        log = characterizer.run_ngspice(folder, points_deck(corner, points))
        echoed = deck.echoed(log)
    except (characterizer.CharacterizeError, deck.DeckError) as error:
        log = folder / "run.log"
        fatal = [line.strip() for line in (log.read_text().splitlines() if log.is_file() else [])
                 if line.lstrip().lower().startswith("fatal:")]
        raise PfetModelError("; ".join(fatal) or str(error)) from None
    except OSError as error:
        raise PfetModelError(f"ngspice does not run: {error}") from None
    return [echoed.get(f"p{index}") for index in range(len(points))]


def corner_currents(corner, points, folder):
    """Current or error text of every point: one process for the corner, and one for each point if it fails."""
    try:
        return dict(zip(points, run_points(corner, points, Path(folder) / "all")))
    except PfetModelError:
        pass
    results = {}
    for index, point in enumerate(points):
        try:
            (results[point],) = run_points(corner, [point], Path(folder) / f"point{index}")
        except PfetModelError as error:
            results[point] = error
    return results


def failures(sizes, corner_list, folder):
    """By corner name, every size (device, W um, L um) that fails there and why."""
    sizes = sorted({(device, float(width), float(length)) for device, width, length in sizes})
    corner_list = list(corner_list)
    if not sizes or not corner_list:
        raise PfetModelError("no size or no corner to check")
    result = {}
    for corner in corner_list:
        bins = kit_bins(fet_models(corner))
        failed, plans = {}, {}
        for size in sizes:
            device, width, length = size
            if device not in bins:
                failed[size] = f"no subckt {device} with binned models in the kit's {FET_MODELS}"
            elif bins[device][0] != "pmos":
                failed[size] = f"{device} is a {bins[device][0]}, not a pmos"
            elif not inside(bins[device][1], rounded(width), rounded(length)):
                failed[size] = f"W {width:g} um, L {length:g} um lies outside every bin of {device}"
            else:
                plans[size] = neighbours(bins[device][1], size)
        points = sorted({point for along_length, along_width in plans.values() for point in along_length + along_width})
        currents = corner_currents(corner, points, Path(folder) / corner.name) if points else {}

        for size, (along_length, along_width) in plans.items():
            faults = []
            for point in dict.fromkeys(along_length + along_width):
                value = currents[point]
                fault = str(value) if isinstance(value, PfetModelError) else current_fault(value)
                if fault:
                    faults.append(f"W {point[1]:g} um, L {point[2]:g} um: {fault}")
            if not faults:
                fault = monotonic_fault([(point[2], currents[point]) for point in along_length],
                                        [(point[1], currents[point]) for point in along_width])
                faults += [fault] if fault else []
            if faults:
                failed[size] = "; ".join(faults)
        result[corner.name] = dict(sorted(failed.items()))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Checks the kit's pfet models around every size the project "
                                                 "draws or sweeps, at the sign-off and spread corners.")
    parser.add_argument("--out", default="build/pfet_models", help="folder of the ngspice runs")
    args = parser.parse_args(argv)
    try:
        found = failures(project_sizes(), SIGNOFF_CORNERS + SPREAD_CORNERS, args.out)
    except PfetModelError as error:
        print(f"pfet models: {error}", file=sys.stderr)
        return 1
    count = 0
    for corner, failed in found.items():
        for (device, width, length), reason in failed.items():
            print(f"{corner} {device} W {width:g} um L {length:g} um: {reason}")
            count += 1
    print(f"pfet models: {count} failing sizes at {len(found)} corners")
    return 1 if count else 0


if __name__ == "__main__":
    sys.exit(main())
