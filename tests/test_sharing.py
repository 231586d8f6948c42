import functools
import itertools
import os
import random
import re
import tomllib
from pathlib import Path

import pytest

import literal_slices
from exlatt.benches import run
from exlatt.benches import sharing as benches
from exlatt.slice import gates
from exlatt.characterize.corners import Corner
from exlatt.lattice import evaluate, library, sharing

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
PAPER_NAMES = ("a", "b", "c", "d")
CROSSED = (("a", "b"), ("b'", "a'"))
TT = Corner("tt_025C_1v80", "tt", 1.8, 25)
VDD = 1.8
DEVICE_LINE = ("X2 xlattice_v_0_2 C xlattice_c_1_2 VGND sky130_fd_pr__nfet_01v8 "
               "ad=0.1029 pd=0.91 as=0.1512 ps=1.14 w=0.42 l=0.15")
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/continuous"

# the droop of the division run within 15 % of capacitive division; a factor of 2 in either capacitance moves the
# hand droop by 31 % to 32 %
DROOP_BAND = 0.15


def extracted(cell):
    path = EXTRACTED / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make extract before pytest")
    return path


def paper_event():
    text = extracted("xl_gate_paper").read_text()
    capacitance = sharing.lattice_capacitances(text, library.PAPER, "xlattice_")
    return sharing.search(library.PAPER, PAPER_NAMES, capacitance), capacitance


# model of the test, apart from the module's

def switch_nodes(rows, columns, row, column):
    north = "X" if row == 0 else f"v_{row - 1}_{column}"
    south = "F" if row == rows - 1 else f"v_{row}_{column}"
    west = f"w_{row}" if column == 0 else f"h_{row}_{column - 1}"
    east = f"e_{row}" if column == columns - 1 else f"h_{row}_{column}"
    return north, east, south, west


def conducting(literal, names, address):
    if literal in ("0", "1"):
        return literal == "1"
    bit = address >> (len(names) - 1 - names.index(literal.rstrip("'"))) & 1
    return bool(bit) != literal.endswith("'")


class Model:
    """Low nodes as sets: an address joins nodes to X and to F through the switches that it turns on."""

    def __init__(self, literals, names):
        self.literals, self.names = literals, names
        rows, columns = len(literals), len(literals[0])
        self.nodes = set()
        for row, column in itertools.product(range(rows), range(columns)):
            self.nodes |= {f"c_{row}_{column}", *switch_nodes(rows, columns, row, column)} - {"X", "F"}
        self.addresses = range(1 << len(names))
        self.joins = [self.join(address) for address in self.addresses]
        charged = set().union(*(to_x | to_f for to_x, to_f, _ in self.joins))
        self.start = frozenset(self.nodes - charged)

    def join(self, address):
        rows, columns = len(self.literals), len(self.literals[0])
        group = {node: {node} for node in self.nodes | {"X", "F"}}
        for row, column in itertools.product(range(rows), range(columns)):
            if conducting(self.literals[row][column], self.names, address):
                merged = set().union(*(group[node] for node in (f"c_{row}_{column}",
                                                                *switch_nodes(rows, columns, row, column))))
                for node in merged:
                    group[node] = merged
        conducts = "F" in group["X"]
        return group["X"] - {"X", "F"}, group["F"] - {"X", "F"}, conducts

    def precharge(self, low, address):
        # the head recharges the nodes joined to X, and the foot those joined to F
        return low - self.joins[address][0] - self.joins[address][1]

    def access(self, low, address):
        to_x, to_f, _ = self.joins[address]
        return (low - to_x) | to_f

    def shared(self, low, final):
        to_x, _, conducts = self.joins[final]
        assert not conducts
        return low & to_x

    def replay(self, phases, final):
        low = self.start
        for phase in phases[:-1]:
            for address in phase[:-1]:
                low = self.precharge(low, address)
            low = self.access(low, phase[-1])
        for address in phases[-1][:-1]:
            low = self.precharge(low, address)
        return self.shared(low, final)

    def reachable_joins(self, final):
        """Every set of low nodes that final joins to X after some sequence, by a search over the states of this
        model."""
        start = (self.start, True)
        seen, queue, joins = {start}, [start], set()
        while queue:
            low, precharged = queue.pop()
            if precharged:
                joins.add(self.shared(low, final))
            for address in self.addresses:
                for following in ((frozenset(self.precharge(low, address)), True),
                                  (frozenset(self.access(low, address)), False)):
                    if following not in seen:
                        seen.add(following)
                        queue.append(following)
        return joins - {frozenset()}

    def largest(self, vectors, weight=len):
        """The largest shared set over every sequence of at most vectors vectors, the last a final vector of f = 0
        that follows a precharge vector or the start."""
        finals = [address for address in self.addresses if not self.joins[address][2]]
        steps = [(kind, address) for kind in ("precharge", "access") for address in self.addresses]
        best = frozenset()
        for length in range(vectors):
            for sequence in itertools.product(steps, repeat=length):
                if sequence and sequence[-1][0] != "precharge":
                    continue
                low = self.start
                for kind, address in sequence:
                    low = self.precharge(low, address) if kind == "precharge" else self.access(low, address)
                for final in finals:
                    shared = self.shared(low, final)
                    if weight(shared) > weight(best):
                        best = shared
        return best


# search

def test_the_crossed_lattice_shares_five_nodes_at_11():
    # 01 and 10, each evaluated, discharge the upper centres; the foot recharges the lower arms, which join F
    nodes = sharing.lattice_nodes(CROSSED)
    assert set(nodes) == Model(CROSSED, ("a", "b")).nodes
    event = sharing.search(CROSSED, ("a", "b"), {node: 1.0 for node in nodes})
    assert event.bits == "11"
    assert event.phases == ((0b01,), (0b10,), (0b00, 0b11))
    assert event.nodes == ("h_0_0", "w_0", "c_0_0", "e_0", "c_0_1")
    assert event.capacitance == 5.0


def test_three_vectors_share_at_most_three_nodes_of_the_crossed_lattice():
    model = Model(CROSSED, ("a", "b"))
    assert len(model.largest(3)) == 3
    assert len(model.largest(4)) == 5


def test_the_crossed_event_is_a_legal_sequence():
    model = Model(CROSSED, ("a", "b"))
    event = sharing.search(CROSSED, ("a", "b"), {node: 1.0 for node in sharing.lattice_nodes(CROSSED)})
    assert all(phase for phase in event.phases[:-1])
    assert len(event.phases[-1]) >= 2
    assert event.phases[-1][-1] == event.final
    assert not model.joins[event.final][2]
    assert model.replay(event.phases, event.final) == set(event.nodes)


def test_the_paper_event_is_the_largest_of_four_vectors():
    event, capacitance = paper_event()
    model = Model(library.PAPER, PAPER_NAMES)
    assert model.replay(event.phases, event.final) == set(event.nodes)
    best = model.largest(4, lambda nodes: sum(capacitance[node] for node in nodes))
    # pytest.approx keeps its absolute tolerance of 1e-12 unless abs is given, which would pass any two values in farads
    assert event.capacitance == pytest.approx(sum(capacitance[node] for node in best), rel=1e-12, abs=0)


def test_random_small_lattices_against_four_vectors():
    generator = random.Random(7)
    names = ("a", "b")
    events = 0
    for _ in range(60):
        rows, columns = generator.choice([(2, 2), (2, 3), (3, 2)])
        literals = tuple(tuple(generator.choice(evaluate.literals(names)) for _ in range(columns)) for _ in range(rows))
        capacitance = {node: generator.randint(1, 9) for node in sharing.lattice_nodes(literals)}
        event = sharing.search(literals, names, capacitance)
        model = Model(literals, names)
        if all(conducts for _, _, conducts in model.joins):
            assert event is None, literals
            continue
        events += 1
        assert all(phase for phase in event.phases[:-1]) and event.phases[-1][-1] == event.final, literals
        assert model.replay(event.phases, event.final) == set(event.nodes), literals
        best = model.largest(4, lambda nodes: sum(capacitance[node] for node in nodes))
        assert event.capacitance >= sum(capacitance[node] for node in best), literals
    assert events > 40


@pytest.mark.parametrize("heavy, final, nodes", [
    ("c_0_0", 0b10, ("h_0_0", "v_0_0", "w_0", "c_0_0")),
    ("c_0_1", 0b01, ("h_0_0", "e_0", "v_0_1", "c_0_1"))])
def test_the_heavier_node_set_is_picked_in_both_orders(heavy, final, nodes):
    # f = ab; 10 joins the left switch of the top row to X and 01 the right one
    literals = (("a", "b"), ("b", "a"))
    capacitance = {node: 1e-15 for node in sharing.lattice_nodes(literals)}
    capacitance[heavy] = 5e-15
    event = sharing.search(literals, ("a", "b"), capacitance)
    assert (event.final, event.nodes) == (final, nodes)
    assert event.capacitance == pytest.approx(8e-15, rel=1e-9, abs=0)


def test_a_lattice_that_always_conducts_has_no_event():
    literals = (("1",),)
    assert sharing.search(literals, ("a",), {node: 1.0 for node in sharing.lattice_nodes(literals)}) is None


def test_a_lattice_that_never_shares_has_an_empty_event():
    literals = (("a",),)
    event = sharing.search(literals, ("a",), {node: 1.0 for node in sharing.lattice_nodes(literals)})
    assert event is not None
    assert (event.final, event.nodes, event.capacitance) == (0, (), 0)


def test_a_missing_or_negative_capacitance_fails():
    capacitance = {node: 1.0 for node in sharing.lattice_nodes(CROSSED)}
    with pytest.raises(sharing.SharingError, match="no capacitance for the lattice node c_1_1"):
        sharing.search(CROSSED, ("a", "b"), {node: value for node, value in capacitance.items() if node != "c_1_1"})
    with pytest.raises(sharing.SharingError, match="the capacitance of w_1 is -1"):
        sharing.search(CROSSED, ("a", "b"), {**capacitance, "w_1": -1.0})


def test_the_state_bound_is_exact_on_the_paper_lattice():
    event, capacitance = paper_event()
    with pytest.raises(sharing.SharingError, match=f"bound of {event.states - 1} states"):
        sharing.search(library.PAPER, PAPER_NAMES, capacitance, bound=event.states - 1)
    assert sharing.search(library.PAPER, PAPER_NAMES, capacitance, bound=event.states) == event


# candidates for the testbench, one final vector at a time

def test_the_candidates_are_the_largest_joins_of_each_final_vector():
    _, capacitance = paper_event()
    model = Model(library.PAPER, PAPER_NAMES)
    found = sharing.candidates(library.PAPER, PAPER_NAMES, capacitance, 2)
    finals = [event.final for event in found]
    assert finals == sorted(finals)
    # 0110 and 0111 turn the whole top row off, so they join no node
    sharing_finals = {address for address in model.addresses if not model.joins[address][2] and model.joins[address][0]}
    assert set(finals) == sharing_finals and len(sharing_finals) == 6
    for final in sharing_finals:
        events = [event for event in found if event.final == final]
        assert len(events) == 2
        assert events[0].capacitance >= events[1].capacitance > 0
        for event in events:
            assert model.replay(event.phases, final) == set(event.nodes)
        every = {frozenset(nodes) for nodes in model.reachable_joins(final)}
        weights = sorted((sum(capacitance[node] for node in nodes) for nodes in every), reverse=True)
        assert [event.capacitance for event in events] == pytest.approx(weights[:2], rel=1e-12, abs=0)
    top = max(found, key=lambda event: event.capacitance)
    assert top.phases == sharing.search(library.PAPER, PAPER_NAMES, capacitance).phases


@pytest.mark.parametrize("heavy, first, second", [
    ("c_0_0", ("v_0_0", "w_0", "c_0_0"), ("e_0", "v_0_1", "c_0_1")),
    ("c_0_1", ("e_0", "v_0_1", "c_0_1"), ("v_0_0", "w_0", "c_0_0"))])
def test_the_heavier_join_of_a_final_vector_comes_first_in_both_orders(heavy, first, second):
    # at 11 the crossed lattice joins either upper switch alone, each by three nodes, or more
    capacitance = {node: 1e-15 for node in sharing.lattice_nodes(CROSSED)}
    capacitance[heavy] = 3e-15
    found = [event.nodes for event in sharing.candidates(CROSSED, ("a", "b"), capacitance, 20)]
    assert found.index(first) < found.index(second)


@pytest.mark.parametrize("per_final", [0, -1, 1.5, None])
def test_a_count_below_one_or_not_whole_fails(per_final):
    _, capacitance = paper_event()
    with pytest.raises(sharing.SharingError, match="per_final"):
        sharing.candidates(library.PAPER, PAPER_NAMES, capacitance, per_final)


def test_a_count_of_one_keeps_one_join_for_each_final_vector():
    _, capacitance = paper_event()
    found = sharing.candidates(library.PAPER, PAPER_NAMES, capacitance, 1)
    assert len(found) == len({event.final for event in found}) == 6


def test_a_replayed_sequence_follows_the_model():
    _, capacitance = paper_event()
    model = Model(library.PAPER, PAPER_NAMES)
    for phases in (((0b0110,), (0b0110, 0b0101)), ((0b0000,), (0b1010, 0b0110), (0b0110, 0b0101)),
                   ((0b1100,), (0b0110, 0b1101))):
        event = sharing.replay(library.PAPER, PAPER_NAMES, capacitance, phases)
        assert set(event.nodes) == model.replay(phases, phases[-1][-1])
        assert event.capacitance == pytest.approx(sum(capacitance[node] for node in event.nodes), rel=1e-12, abs=0)


@pytest.mark.parametrize("phases, message", [
    ((), "at least one phase"),
    (((0b0110,), ()), "at least one phase"),
    (((0b0110,), (0b0101,)), "no precharge vector"),
    (((0b0110,), (0b0110, 16)), "no address of 4 bits"),
    (((0b0110,), (0b0110, 0b0100)), "gives f = 1")])
def test_a_garbled_sequence_fails(phases, message):
    _, capacitance = paper_event()
    with pytest.raises(sharing.SharingError, match=message):
        sharing.replay(library.PAPER, PAPER_NAMES, capacitance, phases)


# capacitance reader

def kit_numbers():
    text = (KIT / "models_fet.spice").read_text()
    start = text.index(".subckt  sky130_fd_pr__nfet_01v8 ")
    card = text[start:text.index(".ends", start)]
    found = {}
    for key in ("cjsws", "cjswgs", "cgdo"):
        values = set(re.findall(rf"\b{key}\s*=\s*\{{\s*([0-9.]+[eE][-+]?\d+)\s*[*/]\s*sw_func_\w+\s*\}}", card))
        assert len(values) == 1, f"{key}: {values}"
        found[key] = float(values.pop())
    assert set(re.findall(r"\bcjs\s*=\s*\{(\w+)\}", card)) == {"sw_nsd_pw_cj"}
    settings = (KIT / "parameters_fet_tt.spice").read_text()
    found["cjs"] = float(re.search(r"^\.param\s+sw_nsd_pw_cj\s*=\s*\{([0-9.]+)\+corner_factor\*0\.0\}", settings,
                                   re.M)[1])
    return found


def line_of(text, pattern):
    for number, line in enumerate(text.splitlines(), start=1):
        if re.match(pattern, line):
            return number, line
    raise AssertionError(f"no line {pattern}")


def test_one_junction_by_hand():
    kit = kit_numbers()
    area, perimeter, width = 0.1029e-12, 0.91e-6, 0.42e-6
    hand = kit["cjs"] * area + kit["cjsws"] * (perimeter - width) + (kit["cjswgs"] + kit["cgdo"]) * width
    found = sharing.node_capacitances(DEVICE_LINE, ["xlattice_v_0_2"])["xlattice_v_0_2"]
    assert found == pytest.approx(hand, rel=1e-9, abs=0)


@pytest.mark.parametrize("multiplier", ["m=2", "mult=2"])
def test_a_device_multiplier_counts_twice_or_fails(multiplier):
    single = sharing.node_capacitances(DEVICE_LINE, ["xlattice_v_0_2"])["xlattice_v_0_2"]
    try:
        double = sharing.node_capacitances(f"{DEVICE_LINE} {multiplier}", ["xlattice_v_0_2"])["xlattice_v_0_2"]
    except sharing.SharingError:
        return
    assert double == pytest.approx(2 * single, rel=1e-9, abs=0)


def test_a_renamed_lattice_node_fails_naming_it():
    text = re.sub(r"\bxlattice_v_0_2\b", "xlattice_v_0_2_moved", extracted("xl_gate_paper").read_text())
    with pytest.raises(sharing.SharingError, match=r"holds no node xlattice_v_0_2$"):
        sharing.lattice_capacitances(text, library.PAPER, "xlattice_")


def test_a_garbled_capacitor_fails_naming_its_line():
    text = extracted("xl_gate_paper").read_text()
    number, line = line_of(text, r"C\S+ \S+ xlattice_\S+ \S+$")
    lines = text.splitlines()
    lines[number - 1] = line.rsplit(" ", 1)[0] + " 4.2e-1x7"
    with pytest.raises(sharing.SharingError, match=f"netlist line {number}: the capacitor .* reads '4.2e-1x7'"):
        sharing.lattice_capacitances("\n".join(lines), library.PAPER, "xlattice_")


def test_a_device_without_drain_area_fails():
    text = extracted("xl_gate_paper").read_text()
    number, line = line_of(text, r"X\S+ xlattice_\S+ .* ad=")
    lines = text.splitlines()
    lines[number - 1] = re.sub(r" ad=\S+", "", line)
    with pytest.raises(sharing.SharingError, match=f"netlist line {number}: the device on .* does not give ad"):
        sharing.lattice_capacitances("\n".join(lines), library.PAPER, "xlattice_")


def test_an_unknown_device_fails():
    text = extracted("xl_gate_paper").read_text()
    number, line = line_of(text, r"X\S+ xlattice_\S+ .* sky130_fd_pr__nfet_01v8 ")
    lines = text.splitlines()
    lines[number - 1] = line.replace("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_nokit")
    with pytest.raises(sharing.SharingError, match="the kit has no device sky130_fd_pr__nfet_nokit"):
        sharing.lattice_capacitances("\n".join(lines), library.PAPER, "xlattice_")


# deck writer

def spec_blocks(text):
    head, *blocks = text.split("[[spec]]")
    return head, blocks


def test_the_stated_setup_is_the_spec_row():
    rows = tomllib.loads((ROOT / "signoff/exlatt.toml").read_text())["spec"]
    assert benches.stated_setup() == [row["max"] for row in rows if row["name"] == "setup_address"][0] == 0.2


@pytest.mark.parametrize("change, message", [
    ("drop the row", "no row setup_address"),
    ("drop the max", "setup_address has no max"),
    ("no file", "No such file")])
def test_a_config_without_the_setup_fails(tmp_path, change, message):
    head, blocks = spec_blocks((ROOT / "signoff/exlatt.toml").read_text())
    (chosen,) = [index for index, block in enumerate(blocks) if '\nname = "setup_address"\n' in block]
    if change == "drop the row":
        del blocks[chosen]
    else:
        blocks[chosen] = re.sub(r"\nmax = .*\n", "\n", blocks[chosen])
    config = tmp_path / "exlatt.toml"
    if change != "no file":
        config.write_text("[[spec]]".join([head, *blocks]))
    with pytest.raises(benches.BenchError, match=message):
        benches.stated_setup(config)


@pytest.mark.parametrize("setup", [0.2, benches.DIVISION_SETUP_NS])
def test_the_schedule_of_the_paper_event(setup):
    event, _ = paper_event()
    width = len(PAPER_NAMES)
    moves, clock = benches.schedule(event, setup, width)
    times = [time for time, _ in moves]
    assert times == sorted(times) and len(set(times)) == len(times)

    walk, rest = moves[:1 << width], moves[1 << width:]
    assert walk == [(index * benches.WALK_NS, index) for index in range(1 << width)]
    assert walk[-1][0] < clock[0][0]
    assert len(clock) == len(event.phases)
    start = (1 << width) * benches.WALK_NS
    for number, phase in enumerate(event.phases):
        if number:
            start = clock[number - 1][1]
        placed, rest = rest[:len(phase)], rest[len(phase):]
        assert [address for _, address in placed] == list(phase)
        if number < len(event.phases) - 1:
            assert [time for time, _ in placed] == pytest.approx(
                [start + step * benches.HOLD_NS for step in range(len(phase))])
            assert clock[number][0] == pytest.approx(start + len(phase) * benches.HOLD_NS)
        else:
            assert [time for time, _ in placed[:-1]] == pytest.approx(
                [start + step * benches.HOLD_NS for step in range(len(phase) - 1)])
    assert not rest

    last, rise = moves[-1][0], clock[-1][0]
    assert moves[-1][1] == event.final
    assert rise - last == pytest.approx(setup)
    assert (last > rise) == (setup < 0)
    for time, _ in moves[:-1]:
        assert not any(high <= time < low for high, low in clock)


def test_a_final_phase_without_a_precharge_vector_fails():
    event = sharing.Event(PAPER_NAMES, ((12,), (13,)), 13, ("c_0_0",), 1e-15, 1)
    with pytest.raises(benches.BenchError, match="no precharge vector"):
        benches.schedule(event, 0.2, len(PAPER_NAMES))


@pytest.mark.parametrize("setup, fails", [
    (benches.HOLD_NS, True), (benches.HOLD_NS - 0.01, False),
    (-benches.HIGH_NS / 2, True), (-benches.HIGH_NS / 2 + 0.01, False)])
def test_the_setup_range(setup, fails):
    event = sharing.Event(PAPER_NAMES, ((12,), (6, 13)), 13, ("c_0_0",), 1e-15, 1)
    if fails:
        with pytest.raises(benches.BenchError, match="outside"):
            benches.schedule(event, setup, len(PAPER_NAMES))
    else:
        benches.schedule(event, setup, len(PAPER_NAMES))


def test_the_committed_decks_are_the_generated_ones(tmp_path):
    benches.main(["--out", str(tmp_path), "--netlist", str(extracted("xl_gate_paper"))])
    for name in ("gate_paper_sharing.sp", "gate_paper_sharing_division.sp"):
        assert (tmp_path / "benches" / name).read_text() == (ROOT / "benches" / name).read_text(), name


def test_the_stated_cases_of_the_paper_gate_are_in_its_deck():
    gate = gates.GATES["xl_gate_paper"]
    _, capacitance = paper_event()
    stated = benches.stated_cases(gate, capacitance)
    assert [event.phases for event in stated] == [((0b0110,), (0b0110, 0b0101)),
                                                  ((0b0000,), (0b1010, 0b0110), (0b0110, 0b0101)),
                                                  ((0b1110,), (0b0011, 0b0101))]
    events = benches.events_of(gate, extracted("xl_gate_paper"))
    searched = sharing.candidates(gate.matrix, gate.names, capacitance, benches.PER_FINAL)
    assert [event.phases for event in events] == [event.phases for event in searched] + [event.phases
                                                                                         for event in stated]
    deck = (ROOT / "benches/gate_paper_sharing.sp").read_text()
    assert "\n* 13: 0110 / 0110 0101; 0101 joins " in deck
    assert "\n* 14: 0000 / 1010 0110 / 0110 0101; 0101 joins " in deck
    assert "\n* 15: 1110 / 0011 0101; 0101 joins " in deck


@pytest.mark.parametrize("line, message", [
    ("xl_gate_paper  0110 / 0110 010", "'0110 010' is not a phase of 4-bit addresses"),
    ("xl_gate_paper  0110 / 0110 01x1", "is not a phase of 4-bit addresses"),
    ("xl_gate_paper  0110 //", "'' is not a phase"),
    ("xl_gate_paper  0110 / 0101", "no precharge vector"),
    ("xl_gate_nokit  0110 / 0110 0101", "no gate called xl_gate_nokit")])
def test_a_garbled_stated_case_fails_naming_its_line(tmp_path, line, message):
    cases = tmp_path / "cases.txt"
    cases.write_text(f"# a comment\n\n{line}\n")
    _, capacitance = paper_event()
    with pytest.raises(benches.BenchError, match=f"cases.txt:3: .*{re.escape(message)}"):
        benches.stated_cases(gates.GATES["xl_gate_paper"], capacitance, cases)


def test_a_missing_case_file_fails(tmp_path):
    _, capacitance = paper_event()
    with pytest.raises(benches.BenchError, match="no file"):
        benches.stated_cases(gates.GATES["xl_gate_paper"], capacitance, tmp_path / "cases.txt")


def test_a_case_of_another_gate_is_left_to_it(tmp_path):
    cases = tmp_path / "cases.txt"
    cases.write_text("xl_slice_paper  0110 / 0110 0101\n")
    _, capacitance = paper_event()
    assert benches.stated_cases(gates.GATES["xl_gate_paper"], capacitance, cases) == []
    assert len(benches.stated_cases(gates.GATES["xl_slice_paper"], capacitance, cases)) == 1


def test_a_deck_without_a_sequence_fails():
    with pytest.raises(benches.BenchError, match="no sequence"):
        benches.deck(gates.GATES["xl_gate_paper"], [], 0.2)


@pytest.fixture(scope="module")
def two_sequences(tmp_path_factory):
    """The rows of a deck of a mild and a severe sequence of the paper's gate at tt, in both orders."""
    gate = gates.GATES["xl_gate_paper"]
    _, capacitance = paper_event()
    mild = sharing.replay(gate.matrix, gate.names, capacitance, ((0b0110,), (0b0110, 0b0101)))
    severe = sharing.replay(gate.matrix, gate.names, capacitance, ((0b1100,), (0b0011, 0b1101)))
    found = {}
    for order in ((mild, severe), (severe, mild)):
        folder = tmp_path_factory.mktemp("order")
        found[order[0] is mild] = run.run(benches.deck(gate, list(order), 0.2), TT,
                                          [extracted("xl_gate_paper"), extracted("xl_inv_1")], folder,
                                          ("margin_v", "margin_v_1", "margin_v_2", "x_recovered_pct",
                                           "x_recovered_v_1", "x_recovered_v_2"))
    return found


@pytest.mark.parametrize("mild_first", [True, False])
def test_the_rows_take_the_worse_sequence_in_either_order(two_sequences, mild_first):
    figures = two_sequences[mild_first]
    mild, severe = ("1", "2") if mild_first else ("2", "1")
    assert figures[f"margin_v_{severe}"] < figures[f"margin_v_{mild}"] - 0.1
    assert figures["margin_v"] == pytest.approx(figures[f"margin_v_{severe}"], abs=1e-6)
    assert figures[f"x_recovered_v_{severe}"] < figures[f"x_recovered_v_{mild}"]
    lowest = min(figures["x_recovered_v_1"], figures["x_recovered_v_2"])
    # echo prints four decimals of the percentage
    assert figures["x_recovered_pct"] == pytest.approx(100 * lowest / VDD, abs=0.01)


def test_each_sequence_gives_the_same_figures_in_either_order(two_sequences):
    first, second = two_sequences[True], two_sequences[False]
    assert first["margin_v_1"] == pytest.approx(second["margin_v_2"], abs=1e-6)
    assert first["margin_v_2"] == pytest.approx(second["margin_v_1"], abs=1e-6)


# capacitive division, design review K1

def division_droop(joined, top):
    return VDD * joined / (top + joined)


def test_the_division_run_droops_as_capacitive_division(tmp_path):
    event, capacitance = paper_event()
    text = extracted("xl_gate_paper").read_text()
    joined = sharing.components(library.PAPER, sharing.assignment_of(PAPER_NAMES, event.final))
    with_x = {node for node in sharing.lattice_nodes(library.PAPER) if joined[node] == joined["X"]}
    assert set(event.nodes) < with_x
    # the joined nodes that the precharge left high share X's charge with the low ones
    top = sharing.node_capacitances(text, ["x"])["x"] + sum(capacitance[node] for node in with_x - set(event.nodes))

    hand = division_droop(event.capacitance, top)
    for changed in (division_droop(2 * event.capacitance, top), division_droop(event.capacitance / 2, top),
                    division_droop(event.capacitance, 2 * top), division_droop(event.capacitance, top / 2)):
        assert abs(changed / hand - 1) > DROOP_BAND, changed / hand

    deck = (ROOT / "benches" / "gate_paper_sharing_division.sp").read_text()
    figures = run.run(deck, TT, [extracted("xl_gate_paper"), extracted("xl_inv_1")], tmp_path, ("x_low_v",))
    droop = VDD - figures["x_low_v"]
    assert abs(droop / hand - 1) < DROOP_BAND, (droop, hand)


def test_a_size_with_a_unit_suffix_fails():
    with pytest.raises(sharing.SharingError, match="in um"):
        sharing.node_capacitances(DEVICE_LINE.replace("w=0.42", "w=0.42u"), ["xlattice_v_0_2"])


# slices with literal pins, constant bits and the command line

def synthetic_netlist(gate, farads=None):
    """Capacitors to ground on every lattice node, 1 fF unless farads gives the node's value."""
    farads = farads or {}
    nodes = [benches.LATTICE_PREFIX + node for node in sharing.lattice_nodes(gate.matrix)]
    return "\n".join(f"Cw{index} {node} VGND {farads.get(node, 1e-15):g}" for index, node in enumerate(nodes)) + "\n"


def pwl_levels(line):
    """The levels of a pwl source line, in order."""
    return re.findall(r"\{(vdd|0)\}", line)


@pytest.mark.parametrize("gate", [literal_slices.X1, literal_slices.X2], ids=["x1", "x2"])
def test_the_deck_of_a_literal_pin_slice(tmp_path, gate):
    netlist = tmp_path / f"{gate.name}.spice"
    netlist.write_text(synthetic_netlist(gate))
    event = benches.event_of(gate, netlist)
    deck = benches.deck(gate, [event], 0.2)
    assert f"\nXgate a a_n b b_n c c_n d d_n clk g q vpwr 0 {gate.name}\n" in deck
    lines = {line.split()[0]: line for line in deck.splitlines() if line.startswith("V")}
    for name in PAPER_NAMES:
        true, complement = lines[f"V{name}"], lines[f"V{name}_n"]
        assert complement.startswith(f"V{name}_n {name}_n 0 pwl(")
        flipped = ["0" if level == "vdd" else "vdd" for level in pwl_levels(true)]
        assert pwl_levels(complement) == flipped
        assert re.findall(r"(\S+n) \{", true) == re.findall(r"(\S+n) \{", complement)
    assert "\nVg g 0 0\n" in deck
    assert "\n* Y drives the latch inside the slice, its only load\n" in deck and "Cy " not in deck
    assert " max v(xgate.y) from=" in deck and "v(y)" not in deck


def test_the_slice_deck_follows_the_gate_deck_but_for_its_pins():
    # the paper's gate and its slice with literal pins see the same event on the same capacitances
    _, capacitance = paper_event()
    event = sharing.search(library.PAPER, PAPER_NAMES, capacitance)
    gate_lines = benches.deck(gates.GATES["xl_gate_paper"], [event], 0.2).splitlines()
    slice_lines = benches.deck(literal_slices.X1, [event], 0.2).splitlines()
    changed = {line for line in slice_lines if line not in gate_lines}
    assert all(line.startswith(("* xl_rom16x8_b0", "Xgate", "V", "* Y drives", "meas tran y_high_v"))
               for line in changed), changed


@pytest.mark.parametrize("gate, reason", [
    (literal_slices.NEVER, "the lattice conducts at no address"),
    (literal_slices.ALWAYS, "no address has f = 0")])
def test_a_constant_bit_has_no_sharing_deck(tmp_path, gate, reason):
    netlist = tmp_path / f"{gate.name}.spice"
    netlist.write_text(synthetic_netlist(gate))
    with pytest.raises(benches.BenchError, match=f"{gate.name} has no sharing row: {reason}"):
        benches.event_of(gate, netlist)


def test_a_missing_slice_netlist_fails(tmp_path):
    with pytest.raises(benches.BenchError, match="no netlist .*xl_rom16x8_b0.spice: run make extract first"):
        benches.event_of(literal_slices.X1, tmp_path / "xl_rom16x8_b0.spice")


def test_a_garbled_slice_netlist_fails_naming_the_node(tmp_path):
    netlist = tmp_path / "xl_rom16x8_b0.spice"
    text = synthetic_netlist(literal_slices.X1)
    netlist.write_text(text.replace("xlattice_c_1_1 VGND 1e-15", "xlattice_c_1_1 VGND x"))
    with pytest.raises(benches.BenchError, match="the capacitor cw\\d+ reads 'x'"):
        benches.event_of(literal_slices.X1, netlist)


def test_the_command_writes_every_gate_from_its_own_netlist(tmp_path, monkeypatch):
    table = literal_slices.table(literal_slices.X1, literal_slices.X2, literal_slices.NEVER, literal_slices.ALWAYS)
    monkeypatch.setattr(gates, "library", lambda: table)
    folder = tmp_path / "extracted"
    folder.mkdir()
    for name in ("xl_gate_paper", "xl_slice_paper"):
        (folder / f"{name}.spice").write_text(extracted(name).read_text())
    heavy = benches.LATTICE_PREFIX + "c_0_0"
    (folder / "xl_rom16x8_b0.spice").write_text(synthetic_netlist(literal_slices.X1))
    (folder / "xl_rom16x8_b1.spice").write_text(synthetic_netlist(literal_slices.X2, {heavy: 9e-15}))
    benches.main(["--out", str(tmp_path), "--extracted", str(folder)])
    written = sorted(path.name for path in (tmp_path / "benches").iterdir())
    assert written == ["gate_paper_sharing.sp", "gate_paper_sharing_division.sp", "rom16x8_b0_sharing.sp",
                       "rom16x8_b1_sharing.sp"]
    for name in ("gate_paper_sharing.sp", "gate_paper_sharing_division.sp"):
        assert (tmp_path / "benches" / name).read_bytes() == (ROOT / "benches" / name).read_bytes()
    # each slice's event comes from its own capacitances
    light = (tmp_path / "benches/rom16x8_b0_sharing.sp").read_text()
    heavy_deck = (tmp_path / "benches/rom16x8_b1_sharing.sp").read_text()
    assert " 11.00 fF extracted" in light and " 19.00 fF extracted" not in light
    assert " 19.00 fF extracted" in heavy_deck


def test_the_command_fails_on_a_missing_netlist_or_a_constant_bit_named(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(gates, "library", functools.partial(dict, gates.library(), **{literal_slices.X1.name: literal_slices.X1}))
    monkeypatch.setattr(gates, "library", functools.partial(dict, gates.library(), **{literal_slices.ALWAYS.name: literal_slices.ALWAYS}))
    with pytest.raises(SystemExit) as exit:
        benches.main(["--out", str(tmp_path), "--extracted", str(tmp_path), "xl_rom16x8_b0"])
    assert exit.value.code != 0 and "no netlist" in capsys.readouterr().err
    (tmp_path / "xl_rom16x8_b6.spice").write_text(synthetic_netlist(literal_slices.ALWAYS))
    with pytest.raises(SystemExit) as exit:
        benches.main(["--out", str(tmp_path), "--extracted", str(tmp_path), "xl_rom16x8_b6"])
    assert exit.value.code != 0 and "no sharing row: no address has f = 0" in capsys.readouterr().err
    with pytest.raises(SystemExit):
        benches.main(["--out", str(tmp_path), "--netlist", str(tmp_path / "a.spice"), "xl_gate_paper",
                      "xl_rom16x8_b0"])
    assert not (tmp_path / "benches").exists()


def test_only_the_nodes_that_an_address_with_f_0_joins_to_x_are_needed_for_the_least_load():
    # one switch: at c = 1 it is off and joins nothing, so its interchangeable stubs are never read
    assert sharing.joined_at_zeros((("c'",),), ("a", "b", "c", "d")) == []
    # a column of a' over a never conducts; at a = 0 the top switch joins its centre, stubs and the middle arm to
    # X, and at a = 1 nothing
    joined = sharing.joined_at_zeros((("a'",), ("a",)), ("a",))
    assert sorted(joined) == ["c_0_0", "e_0", "v_0_0", "w_0"]
    capacitance = dict.fromkeys(joined, 1e-15)
    assert sharing.least_loaded((("a'",), ("a",)), ("a",), capacitance) == (1, 0, ())
    del capacitance["v_0_0"]
    with pytest.raises(sharing.SharingError, match="no capacitance for the lattice node v_0_0"):
        sharing.least_loaded((("a'",), ("a",)), ("a",), capacitance)
