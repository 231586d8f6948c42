"""Charge sharing in a footed dynamic gate: the discharged lattice nodes that one access can join to X.

A node goes low when it joins F in evaluation, is recharged only when it joins X or F during the precharge, since
the foot precharges F, and otherwise keeps its value. A step is a vector applied during the precharge, or an access:
a vector applied during the precharge and then evaluated. The search runs over every reachable set of low nodes until
no new one appears, and ends with a vector of f = 0 that joins its nodes to X with no recharge, as a bound, although
in the circuit it arrives a setup time before CLK rises.
"""

import dataclasses
import math
import os
import re
from collections import deque
from pathlib import Path

from exlatt.lattice import evaluate, netlist
from exlatt.lattice.evaluate import assignment_of

TOP, BOTTOM = netlist.TOP, netlist.BOTTOM
STATE_BOUND = 2_000_000


class SharingError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Event:
    """phases holds, for every access, the addresses applied while CLK is low, in order; the last one is evaluated.
    The final phase ends with the vector of the event, which is applied at the setup time."""
    names: tuple
    phases: tuple
    final: int
    nodes: tuple
    capacitance: float
    states: int

    @property
    def bits(self):
        return format(self.final, f"0{len(self.names)}b")


def lattice_nodes(literals):
    """Every internal node of the lattice, in the order of the schematic."""
    literals = evaluate.validate(literals)
    found = []
    for row, line in enumerate(literals):
        for column in range(len(line)):
            for node in (*netlist.terminals(literals, row, column).values(), f"c_{row}_{column}"):
                if node not in (TOP, BOTTOM) and node not in found:
                    found.append(node)
    return found


def components(literals, assignment):
    """The node that represents each node's component, with the switches that the assignment turns on."""
    literals = evaluate.validate(literals)
    parent = {}

    def find(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for node in (TOP, BOTTOM, *lattice_nodes(literals)):
        find(node)
    for row, line in enumerate(literals):
        for column, literal in enumerate(line):
            if evaluate.switch_on(literal, assignment):
                centre = find(f"c_{row}_{column}")
                for node in netlist.terminals(literals, row, column).values():
                    parent[find(node)] = centre
    return {node: find(node) for node in parent}


def masks(literals, names):
    """For every address: the nodes joined to X and to F as bit masks over lattice_nodes, and whether f = 1."""
    order = lattice_nodes(literals)
    table = []
    for address in range(1 << len(names)):
        joined = components(literals, assignment_of(names, address))
        top, bottom = joined[TOP], joined[BOTTOM]
        to_x = sum(1 << index for index, node in enumerate(order) if joined[node] == top)
        to_f = sum(1 << index for index, node in enumerate(order) if joined[node] == bottom)
        table.append((to_x, to_f, top == bottom))
    return order, table


def checked_masks(literals, names, capacitance):
    order, table = masks(literals, names)
    missing = [node for node in order if node not in capacitance]
    if missing:
        raise SharingError(f"no capacitance for the lattice node {missing[0]}")
    for node in order:
        value = capacitance[node]
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise SharingError(f"the capacitance of {node} is {value!r}")
    return order, table


def start_state(table, width):
    """The low nodes after a long precharge that walks every address: those that no address joins to a plate."""
    charged = 0
    for to_x, to_f, _ in table:
        charged |= to_x | to_f
    return ((1 << width) - 1) & ~charged


def after_precharge(low, entry):
    """The low nodes after a vector applied while CLK is low: the head recharges those joined to X, the foot those
    joined to F. entry is the vector's row of masks()."""
    to_x, to_f, _ = entry
    return low & ~(to_x | to_f)


def after_access(low, entry):
    """The low nodes after a vector applied while CLK is low and then evaluated."""
    to_x, to_f, _ = entry
    return (low & ~to_x) | to_f


def reachable(literals, names, capacitance, bound=STATE_BOUND):
    """Every joined set of discharged nodes that an access sequence can end in: {(final, mask): (order found,
    capacitance, trail)}, with the shortest trail to each, and the number of states visited. None when no address
    gives f = 0."""
    order, table = checked_masks(literals, names, capacitance)
    zeros = [address for address, (_, _, conducts) in enumerate(table) if not conducts]
    if not zeros:
        return None, 0

    def joined_capacitance(mask):
        return sum(capacitance[node] for index, node in enumerate(order) if mask >> index & 1)

    # state: (low nodes, the last step was a precharge vector)
    first = (start_state(table, len(order)), True)
    parent = {first: None}
    queue = deque([first])
    found = {}
    while queue:
        state = queue.popleft()
        low, precharged = state
        if precharged:
            for address in zeros:
                mask = low & table[address][0]
                if (address, mask) not in found:
                    found[(address, mask)] = (len(found), joined_capacitance(mask), state)
        steps = [(("precharge", address), (after_precharge(low, entry), True))
                 for address, entry in enumerate(table)]
        steps += [(("access", address), (after_access(low, entry), False)) for address, entry in enumerate(table)]
        for step, following in steps:
            if following in parent:
                continue
            if len(parent) >= bound:
                raise SharingError(f"the search reached its bound of {bound} states before the last new state")
            parent[following] = (state, step)
            queue.append(following)

    def trail_to(state):
        trail = []
        while parent[state] is not None:
            state, step = parent[state]
            trail.append(step)
        trail.reverse()
        return trail

    return {key: (rank, value, trail_to(state)) for key, (rank, value, state) in found.items()}, len(parent)


def event_of(names, order, final, mask, value, trail, states):
    phases, pending = [], []
    for kind, address in trail:
        pending.append(address)
        if kind == "access":
            phases.append(tuple(pending))
            pending = []
    phases.append(tuple(pending + [final]))
    nodes = tuple(node for index, node in enumerate(order) if mask >> index & 1)
    return Event(tuple(names), tuple(phases), final, nodes, value, states)


def search(literals, names, capacitance, bound=STATE_BOUND):
    """The access sequence that joins the largest discharged capacitance to X, the first found among equals, or
    None when no address gives f = 0, so that there is no charge-sharing event. capacitance maps every lattice node
    to farads."""
    found, states = reachable(literals, names, capacitance, bound)
    if found is None:
        return None
    best = None
    for key, (_, value, trail) in sorted(found.items(), key=lambda item: item[1][0]):
        if best is None or value > best[1] + 1e-21:
            best = (key, value, trail)
    (final, mask), value, trail = best
    return event_of(names, lattice_nodes(literals), final, mask, value, trail, states)


def candidates(literals, names, capacitance, per_final, bound=STATE_BOUND):
    """For every address with f = 0, the per_final sequences that join the largest discharged capacitance to X
    with it, largest first, each the shortest to its set of nodes; sets that join no node are left out. The
    capacitance ranks the joins of one final vector only, because the time that the precharge has to refill them
    depends on which literals the final vector moves."""
    if not isinstance(per_final, int) or per_final < 1:
        raise SharingError(f"per_final must be a whole number of at least 1, not {per_final!r}")
    found, states = reachable(literals, names, capacitance, bound)
    if found is None:
        return []
    order = lattice_nodes(literals)
    chosen = []
    for final in sorted({final for final, _ in found}):
        joins = [(value, rank, mask, trail) for (address, mask), (rank, value, trail) in found.items()
                 if address == final and mask]
        joins.sort(key=lambda join: (-join[0], join[1]))
        chosen += [event_of(names, order, final, mask, value, trail, states)
                   for value, _, mask, trail in joins[:per_final]]
    return chosen


def replay(literals, names, capacitance, phases):
    """The Event of a given access sequence under the node-state model: phases as in Event, from the state after
    the precharge walk."""
    order, table = checked_masks(literals, names, capacitance)
    width = len(names)
    if not phases or any(not phase for phase in phases):
        raise SharingError(f"an access sequence needs at least one phase and an address in each: {phases!r}")
    for phase in phases:
        for address in phase:
            if not isinstance(address, int) or not 0 <= address < 1 << width:
                raise SharingError(f"{address!r} is no address of {width} bits")
    if len(phases[-1]) < 2:
        raise SharingError("the last phase holds no precharge vector before the last one")
    final = phases[-1][-1]
    if table[final][2]:
        raise SharingError(f"the last vector {final:0{width}b} gives f = 1, so it shares nothing with X")
    low = start_state(table, len(order))
    for phase in phases[:-1]:
        for address in phase[:-1]:
            low = after_precharge(low, table[address])
        low = after_access(low, table[phase[-1]])
    for address in phases[-1][:-1]:
        low = after_precharge(low, table[address])
    mask = low & table[final][0]
    nodes = tuple(node for index, node in enumerate(order) if mask >> index & 1)
    return Event(tuple(names), tuple(tuple(phase) for phase in phases), final, nodes,
                 sum(capacitance[node] for node in nodes), 0)


def joined_at_zeros(literals, names):
    """The lattice nodes that some address with f = 0 joins to X, in the search's order."""
    order, table = masks(literals, names)
    joined = 0
    for to_x, _, conducts in table:
        if not conducts:
            joined |= to_x
    return [node for index, node in enumerate(order) if joined >> index & 1]


def least_loaded(literals, names, capacitance):
    """The address with f = 0 whose switches join the least lattice capacitance to X, with that capacitance and
    the nodes; the lowest address among equals. None when no address gives f = 0. capacitance must hold every
    node that such an address joins to X."""
    order, table = masks(literals, names)
    missing = [node for node in joined_at_zeros(literals, names) if node not in capacitance]
    if missing:
        raise SharingError(f"no capacitance for the lattice node {missing[0]}")
    best = None
    for address, (to_x, _, conducts) in enumerate(table):
        if conducts:
            continue
        nodes = tuple(node for index, node in enumerate(order) if to_x >> index & 1)
        value = sum(capacitance[node] for node in nodes)
        if best is None or value < best[1] - 1e-21:
            best = (address, value, nodes)
    return best


# capacitances from an extracted netlist

DEVICE = re.compile(r"^x\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_\S+)\s*(.*)$", re.I)
CAPACITOR = re.compile(r"^c\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.I)
PARAMETER = re.compile(r"(\w+)\s*=\s*(\S+)")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
MODELS = "sky130A/libs.tech/combined/continuous"
EPSILON_OX = 3.9 * 8.854e-12


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnum]?)", text.strip().lower())
    if not match:
        raise ValueError(text)
    return float(match[1]) * SCALE.get(match[2], 1.0)


@dataclasses.dataclass(frozen=True)
class Units:
    """Zero-bias capacitance of one device kind: junction per m^2, sidewall and gate edge per m, overlap per m of
    width on each side, and gate oxide per m^2."""
    area: float
    sidewall: float
    gate_edge: float
    overlap: float
    oxide: float


def kit_units(device, pdk_root=None):
    """Units of a kit device from its typical model card. The kit's corner functions (sw_func_*) are 1 at tt by
    their definition, so a value written as a number times one of them is taken as the number."""
    root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")) / MODELS
    models, parameters = root / "models_fet.spice", root / "parameters_fet_tt.spice"
    for path in (models, parameters):
        if not path.is_file():
            raise SharingError(f"no model file {path}")
    text = models.read_text()
    start = text.find(f".subckt  {device} ")
    if start < 0:
        raise SharingError(f"the kit has no device {device}")
    body = text[start:text.index(".ends", start)]
    settings = parameters.read_text()

    def value(key):
        match = re.search(rf"\b{key}\s*=\s*(\{{[^}}]*\}}|\S+)", body)
        if not match:
            raise SharingError(f"{device}: no {key} in its model card")
        expression = match[1].strip("{}").strip()
        product = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?\d+)?)\s*[*/]\s*sw_func_\w+", expression)
        if product:
            return float(product[1])
        if re.fullmatch(r"sw_\w+", expression):
            found = re.search(rf"\.param\s+{expression}\s*=\s*\{{?\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)", settings)
            if not found:
                raise SharingError(f"{device}: no typical value of {expression}")
            return float(found[1])
        try:
            return float(expression)
        except ValueError:
            raise SharingError(f"{device}: {key} = {match[1]} is not read here") from None

    return Units(value("cjs"), value("cjsws"), value("cjswgs"), value("cgdo"), EPSILON_OX / value("toxe"))


def node_capacitances(text, nodes, units=None):
    """The capacitance of each node in an extracted netlist: its wiring capacitors (the far end taken as ground),
    the junctions of the device terminals on it, and the gate oxide and overlaps of the devices that it drives.
    A node that the netlist does not hold, or a line that names one and does not read, is an error."""
    wanted = {node.lower(): node for node in nodes}
    totals = {node: 0.0 for node in wanted}
    seen = set()
    units = dict(units or {})
    for number_, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line[0] in "*.+":
            continue
        words = line.lower().split()
        touched = wanted.keys() & set(words[1:5])
        if not touched:
            continue
        device = DEVICE.match(line)
        if device:
            drain, gate, source, _, kind, rest = device.groups()
            drain, gate, source, kind = drain.lower(), gate.lower(), source.lower(), kind.lower()
            values = {key.lower(): word for key, word in PARAMETER.findall(rest)}
            try:
                # sizes are in um and um^2, as Magic writes them, so a unit suffix is refused
                size = {key: float(values[key]) * (1e-12 if key in ("ad", "as") else 1e-6)
                        for key in ("ad", "pd", "as", "ps", "w", "l")}
                multiplier = float(values.get("m", 1)) * float(values.get("mult", 1))
            except (KeyError, ValueError):
                raise SharingError(f"netlist line {number_}: the device on {', '.join(sorted(touched))} "
                                   f"does not give ad, pd, as, ps, w and l in um: {raw!r}") from None
            if kind not in units:
                units[kind] = kit_units(kind)
            unit = units[kind]
            for terminal, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
                if terminal in wanted:
                    totals[terminal] += multiplier * (unit.area * size[area]
                                                      + unit.sidewall * max(size[perimeter] - size["w"], 0)
                                                      + (unit.gate_edge + unit.overlap) * size["w"])
                    seen.add(terminal)
            if gate in wanted:
                totals[gate] += multiplier * (unit.oxide * size["w"] * size["l"] + 2 * unit.overlap * size["w"])
                seen.add(gate)
            continue
        capacitor = CAPACITOR.match(line)
        if capacitor:
            first, second, value = capacitor.groups()
            try:
                farads = number(value)
            except ValueError:
                raise SharingError(f"netlist line {number_}: the capacitor {words[0]} reads {value!r}") from None
            for end in {first.lower(), second.lower()} & wanted.keys():
                totals[end] += farads
                seen.add(end)
            continue
        raise SharingError(f"netlist line {number_}: {raw!r} names {', '.join(sorted(touched))} and is not read here")
    missing = [wanted[node] for node in wanted if node not in seen]
    if missing:
        raise SharingError(f"the netlist holds no node {missing[0]}")
    return {wanted[node]: value for node, value in totals.items()}


def lattice_capacitances(text, literals, prefix="", nodes=None):
    """node_capacitances of every lattice node, or of those in nodes, under the names that the search uses; prefix
    is the lattice instance's part of the flat names (xlattice_ in a gate)."""
    order = lattice_nodes(literals) if nodes is None else list(nodes)
    found = node_capacitances(text, [prefix + node for node in order])
    return {node: found[prefix + node] for node in order}
