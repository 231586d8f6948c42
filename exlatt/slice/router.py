"""Routing of a slice: the periodic strap order, the stubs from the gate pads to the straps on the tracks of
each lattice row, and the met3 lines of the literal and clock nets with a met2 jog at each pin."""

import dataclasses

import klayout.db as db

from exlatt import draw, rules, template
from exlatt.slice import SliceError

STRAP_PITCH = template.LI_TRACK_PITCH
HALF = draw.HALF



# straps

def strap_order(names):
    """The periodic order of the straps: each variable, then its complement, then the two rails."""
    return [port for name in names for port in (name.upper(), name.upper() + "_N")] + ["VPWR", "VGND"]


def strap_positions(order, left, count):
    """(x, net) of count straps from left, repeating order."""
    return [(round(left + STRAP_PITCH / 2 + index * STRAP_PITCH, 3), order[index % len(order)])
            for index in range(count)]


def nearest_strap(straps, net, x):
    candidates = [strap for strap, name in straps if name == net]
    if not candidates:
        raise SliceError(f"no strap carries {net}")
    return min(candidates, key=lambda strap: (round(abs(strap - x), 6), strap))


# stub router

@dataclasses.dataclass
class Stub:
    net: str
    strap: float
    pads: list              # (row, column, x) of each gate pad that the stub serves
    track: int = None

    @property
    def landings(self):
        return sorted({self.strap, *(x for _, _, x in self.pads)})

    @property
    def left(self):
        return round(self.landings[0] - draw.LANDING_WIDTH / 2, 3)

    @property
    def right(self):
        return round(self.landings[-1] + draw.LANDING_WIDTH / 2, 3)


def row_stubs(pads, straps):
    """One stub for each net and strap: pads of one net whose nearest strap is the same share its via."""
    stubs = {}
    for row, column, x, net in pads:
        try:
            strap = nearest_strap(straps, net, x)
        except SliceError as error:
            raise SliceError(f"lattice row {row}: switch ({row}, {column}): {error}") from None
        stubs.setdefault((net, strap), Stub(net, strap, [])).pads.append((row, column, x))
    return list(stubs.values())


def landings_clash(stub, others):
    """Two landings on neighbouring tracks must keep the met1 spacing, so a landing blocks the neighbouring
    track over its width for any other landing."""
    reach = draw.LANDING_WIDTH + rules.MET1_SPACE
    return any(abs(mine - theirs) < reach - 1e-9 for other in others for mine in stub.landings
               for theirs in other.landings)


def assign_tracks(stubs, track_count, row):
    """Left-edge assignment, track 0 first; raises with the switch and track named when a stub finds none."""
    pending = sorted(stubs, key=lambda stub: (stub.left, stub.right, stub.net))
    placed = [[] for _ in range(track_count)]
    for track in range(track_count):
        last = None
        for stub in list(pending):
            if last is not None and stub.left < last + rules.MET1_SPACE - 1e-9:
                continue
            neighbours = [other for index in (track - 1, track + 1) if 0 <= index < track_count
                          for other in placed[index]]
            if landings_clash(stub, neighbours):
                continue
            stub.track = track
            placed[track].append(stub)
            pending.remove(stub)
            last = stub.right
    if pending:
        stub = pending[0]
        switches = ", ".join(f"({r}, {c})" for r, c, _ in stub.pads)
        raise SliceError(f"lattice row {row}: the stub of switch {switches} ({stub.net}) finds no track "
                         f"among the row's {track_count} tracks")
    return stubs


def route_lattice(ports, pad_x, straps, track_counts):
    """Stubs of every lattice row, each with its track; ports holds the net of every gate pad, row by row, and
    pad_x the pads' x in each column."""
    routed = []
    for row, nets in enumerate(ports):
        pads = [(row, column, pad_x[column], net) for column, net in enumerate(nets)]
        routed.append(assign_tracks(row_stubs(pads, straps), track_counts[row], row))
    return routed


# literal and clock nets on met3, with a met2 jog at each pin

def contact_point(box, y, name):
    """Centre of an mcon on an li1 pin box, on the li track nearest the box and as near y as the box allows."""
    low_x, high_x = box.left + HALF, box.right - HALF
    low_y, high_y = box.bottom + HALF, box.top - HALF
    if low_x > high_x + 1e-9 or low_y > high_y + 1e-9:
        raise SliceError(f"the pin {name} ({box}) has no room for an mcon")
    track = draw.nearest_track(box.center().x)
    x = min(max(track, low_x), high_x)
    return template.snap(x), template.snap(min(max(y, low_y), high_y))


@dataclasses.dataclass
class Terminal:
    net: str
    x: float
    box: db.DBox = None     # li1 pin box, or None for a via on the rail at rail_y
    rail_y: float = None

    def pin_y(self, track):
        if self.box is None:
            return self.rail_y
        return contact_point(self.box, track, self.net)[1]

    def column(self, track):
        """The met2 jog's y span for a line on track."""
        reach = rules.VIA2_SIZE / 2 + rules.VIA2_MET2_ENCLOSURE_END
        low, high = sorted((self.pin_y(track), track))
        return low - reach, high + reach

    def landing(self, track):
        y = self.pin_y(track)
        return db.DBox(self.x - draw.LANDING_WIDTH / 2, y - draw.LANDING_HEIGHT / 2, self.x + draw.LANDING_WIDTH / 2,
                       y + draw.LANDING_HEIGHT / 2)


def spaced(first, second, space):
    """True when two boxes keep space apart."""
    return (first.left >= second.right + space - 1e-9 or second.left >= first.right + space - 1e-9
            or first.bottom >= second.top + space - 1e-9 or second.bottom >= first.top + space - 1e-9)


def assign_lines(terminals, tracks, fixed):
    """A met3 track for every net, so that no two jogs of different nets share a met2 column and no pin
    landing crowds met1 of another net. fixed holds (net, box) of the met1 already drawn."""
    nets = sorted({terminal.net for terminal in terminals})
    by_net = {net: [terminal for terminal in terminals if terminal.net == net] for net in nets}

    def fits(net, track, chosen):
        for terminal in by_net[net]:
            landing = terminal.landing(track)
            if any(other != net and not spaced(landing, box, rules.MET1_SPACE) for other, box in fixed):
                return False
            low, high = terminal.column(track)
            for other, other_track in chosen.items():
                for neighbour in by_net[other]:
                    if abs(neighbour.x - terminal.x) >= draw.STRAP_WIDTH + rules.MET2_SPACE - 1e-9:
                        continue
                    other_low, other_high = neighbour.column(other_track)
                    if low < other_high + rules.MET2_SPACE - 1e-9 and other_low < high + rules.MET2_SPACE - 1e-9:
                        return False
                if not all(spaced(landing, neighbour.landing(other_track), rules.MET1_SPACE)
                           for neighbour in by_net[other]):
                    return False
        return True

    def search(index, chosen):
        if index == len(nets):
            return dict(chosen)
        net = nets[index]
        middle = sum(terminal.pin_y(0) for terminal in by_net[net]) / len(by_net[net])
        for track in sorted(tracks, key=lambda y: (abs(y - middle), y)):
            if track in chosen.values() or not fits(net, track, chosen):
                continue
            chosen[net] = track
            found = search(index + 1, chosen)
            if found:
                return found
            del chosen[net]
        return None

    found = search(0, {})
    if found is None:
        raise SliceError(f"the nets {', '.join(nets)} find no met3 tracks among {len(tracks)}")
    return found
