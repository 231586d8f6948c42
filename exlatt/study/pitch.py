"""python3 -m exlatt.study.pitch: the least switch pitch across and up a lattice that signoff's DRC passes."""

import argparse
import concurrent.futures
import dataclasses
import hashlib
import json
import math
import os
import shlex
import subprocess
import sys
import time
from pathlib import Path

from exlatt import config, draw, rules, template
from exlatt.rst import paragraph, table
from exlatt.lattice import matrix as literal_matrix
from exlatt.pcells import lattice, switch4

COMMAND = "python3 -m exlatt.study.pitch"
CONFIG = "signoff/pitch.toml"
CELL = "xl_pitch"
DOC = "doc/generated/pitch_sweep.rst"

WIDTHS = (0.42, 0.64, 1.0)
LENGTH = switch4.DEFAULT_LENGTH
STEP = 0.01
BELOW = 12
ABOVE = 12
FAILING_BELOW = 2
# one DRC run takes 8 to 15 s, so ten minutes means a hung tool
TIME_OUT = 600

# across, up and along both diagonals, some neighbours share a literal and some do not
MATRIX = (("a", "a", "b"), ("a", "b'", "b"), ("c", "c'", "b'"))

TOOLS = ("KLayout", "Magic")


class StudyError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Point:
    width: float
    pitch_x: float
    pitch_y: float

    @property
    def name(self):
        return f"w{round(self.width * 1000)}_x{round(self.pitch_x * 100)}_y{round(self.pitch_y * 100)}"


@dataclasses.dataclass(frozen=True)
class Verdict:
    passed: bool
    rules: tuple = ()


@dataclasses.dataclass(frozen=True)
class Minimum:
    pitch: float
    failing_below: tuple
    out_of_order: tuple   # passing pitches below a failing one


def round_up(value):
    return lattice.round_up(value, STEP)


def estimate(width, length=LENGTH):
    """Least pitch across and up from the rules: the gate pad keeps poly.2 from the ring of the next switch."""
    ring = switch4.ring_outer(width, length)
    contact = switch4.pad_contact(width)
    pad_right = contact.right + rules.LICON_POLY_ENCLOSURE
    pad_top = contact.top + rules.LICON_POLY_ENCLOSURE_END
    return (round_up(max(ring, pad_right) + ring + rules.POLY_SPACE),
            round_up(max(ring, pad_top) + ring + rules.POLY_SPACE))


def sweep_range(guess):
    low = guess - BELOW * STEP
    return [round(low + index * STEP, 2) for index in range(BELOW + ABOVE + 1)]


def matched(pitch_x, pitch_y):
    """Smallest tile of whole sites by whole tracks that holds the given pitches."""
    sites = math.ceil(round(pitch_x / template.SITE_WIDTH, 6))
    tracks = math.ceil(round(pitch_y / template.TRACK, 6))
    return sites, tracks, round(sites * template.SITE_WIDTH, 3), round(tracks * template.TRACK, 3)


def minimum(results):
    """The least pitch that passes together with every larger pitch swept, from {pitch: passed}."""
    if not results:
        raise StudyError("no pitch was swept")
    pitches = sorted(results)
    if not any(results.values()):
        raise StudyError(f"every pitch from {pitches[0]:.2f} to {pitches[-1]:.2f} um fails")
    if not results[pitches[-1]]:
        raise StudyError(f"the largest pitch swept, {pitches[-1]:.2f} um, fails")

    index = len(pitches) - 1
    while index > 0 and results[pitches[index - 1]]:
        index -= 1
    below = pitches[:index]
    failing = tuple(pitch for pitch in below if not results[pitch])
    if len(failing) < FAILING_BELOW:
        raise StudyError(f"{len(failing)} failing pitch(es) below the minimum of {pitches[index]:.2f} um, "
                         f"fewer than {FAILING_BELOW}: the sweep starts too high")
    return Minimum(pitches[index], failing, tuple(pitch for pitch in below if results[pitch]))


def failing_rules(items):
    """Rule names of the failing items, each with the tools that found it."""
    found = {}
    for item in items:
        if item["status"] != "fail":
            continue
        rule = str(item.get("name", "")).rpartition("/")[2] or "unnamed"
        tool = str(item.get("text", "")).partition(":")[0]
        found.setdefault(rule, set()).update([tool] if tool in TOOLS else [])
    return tuple(f"{rule} ({', '.join(sorted(tools))})" if tools else rule for rule, tools in sorted(found.items()))


def read_drc(path, layout=None):
    """The drc verdict of a signoff report.json; layout = (path, sha256) of the GDS the report must have judged."""
    path = Path(path)
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError:
        raise StudyError(f"{path}: no report") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise StudyError(f"{path}: unreadable report ({error})") from None

    checks = report.get("checks") if isinstance(report, dict) else None
    if not isinstance(checks, dict) or "drc" not in checks:
        raise StudyError(f"{path}: the report has no drc check")
    check = checks["drc"]
    items = check.get("items") if isinstance(check, dict) else None
    if not isinstance(items, list) or not all(isinstance(item, dict) for item in items):
        raise StudyError(f"{path}: the drc check has no readable items")

    status = check.get("status")
    states = {str(item.get("status")) for item in items}
    if status == "pass" and states == {"pass"}:
        passed = True
    elif status == "fail" and "fail" in states and states <= {"pass", "fail"}:
        passed = False
    else:
        raise StudyError(f"{path}: drc status {status!r} with items {sorted(states)} is neither a pass "
                         "nor a fail")

    if layout is not None:
        gds, digest = layout
        inputs = report.get("inputs")
        if not isinstance(inputs, dict) or inputs.get(str(gds)) != digest:
            raise StudyError(f"{path}: the report did not judge {gds} as it was written")
    return Verdict(passed, failing_rules(items))


class Runner:
    """Draws each point and runs signoff's DRC on it, in the run folder that the point's name gives."""

    def __init__(self, config_path=CONFIG):
        data = config.read(config_path)
        library = data.get("library", {})
        if library.get("cells") != [CELL] or "$point" not in data.get("name", "") \
                or "$point" not in library.get("layout", ""):
            raise StudyError(f"{config_path}: expected the one cell {CELL}, and $point in name and layout")
        self.config_path = config_path
        self.name = data["name"]
        self.layout = library["layout"]

    def gds(self, point):
        return Path(self.layout.replace("$point", point.name).replace("{cell}", CELL))

    def report(self, point):
        return Path("build/signoff") / self.name.replace("$point", point.name) / "report.json"

    def draw(self, point):
        layout = draw.new_layout()
        cell = layout.create_cell(CELL)
        lattice.draw_lattice(cell, MATRIX, point.width, LENGTH, point.pitch_x, point.pitch_y)
        path = self.gds(point)
        draw.write(cell, path)
        return hashlib.sha256(path.read_bytes()).hexdigest()

    def run(self, point, digest):
        report = self.report(point)
        # a report left from an earlier run would otherwise stand in for a run that died before writing its own
        report.unlink(missing_ok=True)
        command = ["signoff", "run", self.config_path, "--only", "drc", "-D", f"point={point.name}"]
        try:
            completed = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                       timeout=TIME_OUT)
        except FileNotFoundError:
            raise StudyError(f"{point.name}: no signoff command") from None
        except subprocess.TimeoutExpired:
            raise StudyError(f"{point.name}: signoff ran past {TIME_OUT} s") from None

        last = (completed.stdout.strip().splitlines() or ["no output"])[-1]
        try:
            verdict = read_drc(report, (self.gds(point).as_posix(), digest))
        except StudyError as error:
            raise StudyError(f"{point.name}: signoff exited {completed.returncode} ({last}), and {error}") from None
        if completed.returncode != (0 if verdict.passed else 1):
            raise StudyError(f"{point.name}: signoff exited {completed.returncode} on a drc "
                             f"{'pass' if verdict.passed else 'fail'} ({last})")
        return verdict


def run_all(runner, points, jobs):
    """Verdicts of every point; the first error stops the pool."""
    points = sorted(set(points), key=lambda point: point.name)
    digests = {}
    for point in points:
        try:
            digests[point] = runner.draw(point)
        except ValueError as error:
            raise StudyError(f"{point.name}: {error}") from None
    verdicts = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=min(jobs, len(points))) as pool:
        tasks = {pool.submit(runner.run, point, digests[point]): point for point in points}
        try:
            for future in concurrent.futures.as_completed(tasks):
                verdicts[tasks[future]] = future.result()
        except BaseException:
            pool.shutdown(wait=True, cancel_futures=True)
            raise
    return verdicts


@dataclasses.dataclass
class WidthResult:
    width: float
    guess: tuple
    held: dict = dataclasses.field(default_factory=dict)       # axis -> the other pitch, held
    sweeps: dict = dataclasses.field(default_factory=dict)     # axis -> {pitch: verdict}
    minima: dict = dataclasses.field(default_factory=dict)
    pair: Verdict = None
    tile: tuple = ()
    tile_verdict: Verdict = None

    def binding(self, axis):
        """Rules that fail one step below the minimum."""
        return self.sweeps[axis][self.minima[axis].failing_below[-1]].rules


def study(runner, widths, jobs):
    results, plan = {}, {}
    for width in widths:
        result = results[width] = WidthResult(width, estimate(width))
        across, up = sweep_range(result.guess[0]), sweep_range(result.guess[1])
        # each sweep holds the other pitch at the top of its range, the one corner that both share
        result.held = {"x": up[-1], "y": across[-1]}
        plan[width, "x"] = {pitch: Point(width, pitch, up[-1]) for pitch in across}
        plan[width, "y"] = {pitch: Point(width, across[-1], pitch) for pitch in up}
    verdicts = run_all(runner, [point for points in plan.values() for point in points.values()], jobs)

    # minima
    for (width, axis), points in plan.items():
        result = results[width]
        result.sweeps[axis] = {pitch: verdicts[point] for pitch, point in points.items()}
        try:
            result.minima[axis] = minimum({pitch: verdict.passed for pitch, verdict in result.sweeps[axis].items()})
        except StudyError as error:
            raise StudyError(f"W = {width:g} um, pitch_{axis}: {error}") from None

    # minimum pair and matched tile
    second = {}
    for width, result in results.items():
        low_x, low_y = result.minima["x"].pitch, result.minima["y"].pitch
        result.tile = matched(low_x, low_y)
        second[width] = (Point(width, low_x, low_y), Point(width, result.tile[2], result.tile[3]))
    verdicts.update(run_all(runner, [point for pair in second.values() for point in pair], jobs))
    for width, (pair, tile) in second.items():
        result = results[width]
        result.pair, result.tile_verdict = verdicts[pair], verdicts[tile]
        for label, point, verdict in (("minimum pair", pair, result.pair), ("matched tile", tile, result.tile_verdict)):
            if not verdict.passed:
                raise StudyError(f"{point.name}: the {label} at W = {width:g} um fails ({', '.join(verdict.rules)})")
    return results, len(verdicts)


def um(value):
    return f"{value:.2f}"


def runs_of(sweep):
    """Consecutive pitches with the same verdict and rules, as [first, last, verdict]."""
    groups = []
    for pitch, verdict in sorted(sweep.items()):
        if groups and groups[-1][2] == verdict:
            groups[-1][1] = pitch
        else:
            groups.append([pitch, pitch, verdict])
    return groups


def offsets(results):
    pairs = {width: (round(result.minima["x"].pitch - width, 2), round(result.minima["y"].pitch - width, 2))
             for width, result in results.items()}
    if len(set(pairs.values())) == 1:
        a, b = next(iter(pairs.values()))
        return pairs, f"(W + {a:.2f} um) x (W + {b:.2f} um)"
    return pairs, None


def write_up(results, points, jobs, seconds, argv):
    pairs, formula = offsets(results)
    lines = [f".. written by {' '.join([COMMAND, *map(shlex.quote, argv)])}", ""]
    lines += [
        *paragraph(f"The swept cell is a {len(MATRIX)} x {len(MATRIX[0])} lattice ({literal_matrix.text(MATRIX)}) "
                  f"at L = {LENGTH:g} um. Each point is one GDS under ``build/pitch/`` and one run of "
                  f"``signoff run {CONFIG} --only drc``. Each pitch steps by {STEP:g} um from {BELOW} steps below "
                  f"the rule estimate to {ABOVE} steps above it, with the other pitch held at the top of its own "
                  f"range. The study made {points} runs on {jobs} workers in {seconds:.0f} s. All lengths are in um."),
    ]

    lines += ["Minimum pitch", "~~~~~~~~~~~~~", ""]
    rows = []
    for width, result in results.items():
        a, b = pairs[width]
        rows.append((um(width), um(result.guess[0]), um(result.minima["x"].pitch), um(a),
                     ", ".join(result.binding("x")), um(result.guess[1]), um(result.minima["y"].pitch), um(b),
                     ", ".join(result.binding("y")), "pass" if result.pair.passed else "fail"))
    lines += table(("W", "Estimate x", "Minimum x", "a", "Fails below x", "Estimate y", "Minimum y", "b",
                    "Fails below y", "Pair"), rows)
    lines.append("")
    if formula:
        summary = f"The minimum tile is {formula} at every width swept."
    else:
        summary = "The offsets a and b differ between widths, so each width is given on its own."
    lines += paragraph(f"{summary} The rules under \"Fails below\" are those that fail one step below the "
                       "minimum, and \"Pair\" is the run of both minima together.")

    lines += ["Matched tile", "~~~~~~~~~~~~", ""]
    rows = []
    for width, result in results.items():
        sites, tracks, tile_x, tile_y = result.tile
        low_x, low_y = result.minima["x"].pitch, result.minima["y"].pitch
        cost = 100 * tile_x * tile_y / (low_x * low_y)
        rows.append((um(width), f"{um(low_x)} x {um(low_y)}", f"{um(tile_x)} x {um(tile_y)}", f"{sites} x {tracks}",
                     "pass" if result.tile_verdict.passed else "fail", f"{cost:.1f} %"))
    lines += table(("W", "Minimum tile", "Matched tile", "Sites x tracks", "DRC", "Area cost"), rows)
    lines += ["", *paragraph(f"The matched tile is the smallest whole number of {template.SITE_WIDTH:g} um sites by "
                             f"{template.TRACK:g} um tracks that holds the minimum tile. Its area cost is its area "
                             "over the minimum tile's.")]

    out_of_order = [f"W = {width:g}, pitch_{axis} = {um(pitch)}" for width, result in results.items()
                    for axis in ("x", "y") for pitch in result.minima[axis].out_of_order]
    lines += ["Non-monotonic points", "~~~~~~~~~~~~~~~~~~~~", ""]
    if out_of_order:
        lines += paragraph("These points pass below a failing point, so none is taken as a minimum: "
                           f"{'; '.join(out_of_order)}.")
    else:
        lines += ["No point passes below a failing point.", ""]

    for width, result in results.items():
        for axis, other in (("x", "y"), ("y", "x")):
            title = f"Sweep of pitch_{axis} at W = {um(width)}, pitch_{other} = {um(result.held[axis])}"
            lines += [title, "~" * len(title), ""]
            rows = [(um(first) if first == last else f"{um(first)} to {um(last)}", "pass" if verdict.passed else "fail",
                     ", ".join(verdict.rules) or "none") for first, last, verdict in runs_of(result.sweeps[axis])]
            lines += table((f"pitch_{axis}", "DRC", "Rules failed"), rows)
            lines.append("")
    return "\n".join(lines).rstrip() + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--doc", default=DOC)
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= (os.cpu_count() or 1):
        parser.error(f"--jobs must lie between 1 and {os.cpu_count() or 1}")

    started = time.monotonic()
    try:
        results, points = study(Runner(), WIDTHS, args.jobs)
    except (StudyError, config.ConfigError) as error:
        print(f"pitch study failed: {error}", file=sys.stderr)
        return 1
    seconds = time.monotonic() - started

    text = write_up(results, points, args.jobs, seconds, argv)
    path = Path(args.doc)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(text, end="")
    print(f"{path}: {points} runs in {seconds:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
