"""The one periodic strap order of a ROM array: the first of a fixed list of orders with which every bit's lattice
routes, asking synthesis for another lattice of a bit that routes with none."""

import dataclasses
import random

from exlatt.slice import SliceError
from exlatt.slice.router import strap_order

ORDER_COUNT = 2000
ORDER_SEED = 1
RESYNTHESIS_LIMIT = 4

# the period that routes the paper's lattice in xl_gate_paper, tried second
PAPER_ORDER = ("D", "VGND", "C_N", "VPWR", "D_N", "A", "B", "C", "B_N", "A_N")


@dataclasses.dataclass(frozen=True)
class Found:
    order: tuple
    tried: int              # orders of the list tried in the last pass, the one found included
    lattices: dict          # bit -> literal matrix, after any re-synthesis
    resynthesised: tuple    # bits in the order that synthesis was asked for another lattice


def candidate_orders(names, count=ORDER_COUNT, seed=ORDER_SEED):
    """The plain order, the paper's gate's order when it holds the same nets, then shuffles of the plain order by
    a fixed seed, without repeats, count in all."""
    plain = tuple(strap_order(names))
    orders = [plain]
    if sorted(PAPER_ORDER) == sorted(plain) and PAPER_ORDER != plain:
        orders.append(PAPER_ORDER)
    seen = set(orders)
    generator = random.Random(seed)
    draws = 0
    while len(orders) < count:
        shuffled = list(plain)
        generator.shuffle(shuffled)
        shuffled = tuple(shuffled)
        draws += 1
        if shuffled not in seen:
            seen.add(shuffled)
            orders.append(shuffled)
        if draws > 100 * count:
            raise SliceError(f"{len(orders)} distinct orders of {len(plain)} straps, fewer than the {count} asked")
    return orders[:count]


def routing(bit, matrix, order, routes):
    try:
        routes(bit, matrix, order)
    except SliceError:
        return False
    return True


def search(lattices, routes, resynthesise, orders, limit=RESYNTHESIS_LIMIT):
    """The first order of orders with which routes(bit, matrix, order) passes for every bit. When none does, the
    bit that routes with the fewest orders (the lowest such bit on a tie) gets another lattice of the same size
    from resynthesise(bit, tried), which returns None when synthesis has no other; at most limit lattices are asked
    for in all. routes raises SliceError for a lattice that does not route."""
    if not orders:
        raise SliceError("no strap order to try")
    lattices = dict(lattices)
    tried = {bit: [matrix] for bit, matrix in lattices.items()}
    asked = []
    while True:
        routed = {bit: 0 for bit in lattices}
        for count, order in enumerate(orders, start=1):
            passing = [bit for bit, matrix in sorted(lattices.items()) if routing(bit, matrix, order, routes)]
            for bit in passing:
                routed[bit] += 1
            if len(passing) == len(lattices):
                return Found(tuple(order), count, lattices, tuple(asked))

        failing = min(sorted(routed), key=lambda bit: routed[bit])
        summary = (f"{len(orders)} orders tried, from {' '.join(orders[0])} to {' '.join(orders[-1])}, and bit "
                   f"{failing} routes with {routed[failing]} of them")
        if len(asked) >= limit:
            raise SliceError(f"bit {failing}: no strap order routes every lattice ({summary}), and the "
                             f"{limit} other lattices that synthesis may be asked for are used up")
        replacement = resynthesise(failing, list(tried[failing]))
        if replacement is None:
            raise SliceError(f"bit {failing}: no strap order routes every lattice ({summary}), and synthesis "
                             f"has no other lattice of its size")
        if replacement in tried[failing]:
            raise SliceError(f"bit {failing}: synthesis returned a lattice already tried")
        asked.append(failing)
        tried[failing].append(replacement)
        lattices[failing] = replacement
