import pytest

from exlatt.slice import SliceError, order

NAMES = ("a", "b", "c", "d")
ORDERS = order.candidate_orders(NAMES, 5)
LATTICE = (("a",),)
OTHER = (("b",),)
THIRD = (("c",),)


def only_with(allowed):
    """A router that passes the lattices of allowed (bit -> orders and matrices) and refuses the rest."""
    def routes(bit, matrix, strap_order):
        if (strap_order, matrix) not in allowed.get(bit, ()):
            raise SliceError(f"bit {bit} does not route")
    return routes


def no_synthesis(bit, tried):
    return None


def test_the_list_starts_with_the_plain_and_the_paper_orders_and_repeats_none():
    assert ORDERS[0] == ("A", "A_N", "B", "B_N", "C", "C_N", "D", "D_N", "VPWR", "VGND")
    assert ORDERS[1] == order.PAPER_ORDER
    assert len(set(ORDERS)) == 5
    assert order.candidate_orders(NAMES, 5) == ORDERS


def test_a_short_strap_set_cannot_give_more_orders_than_it_has():
    with pytest.raises(SliceError, match="24 distinct orders of 4 straps, fewer than the 30 asked"):
        order.candidate_orders(("a",), 30)


def test_a_lattice_that_routes_only_with_the_second_order_takes_it():
    routes = only_with({0: {(ORDERS[1], LATTICE)}, 1: {(strap, OTHER) for strap in ORDERS}})
    found = order.search({0: LATTICE, 1: OTHER}, routes, no_synthesis, ORDERS)
    assert (found.order, found.tried, found.resynthesised) == (ORDERS[1], 2, ())


def test_a_lattice_that_routes_with_no_order_stops_the_search_naming_its_bit():
    routes = only_with({0: {(strap, LATTICE) for strap in ORDERS}})
    with pytest.raises(SliceError, match=r"bit 3: .*5 orders tried, from A A_N .* and bit 3 routes with 0 of them"):
        order.search({0: LATTICE, 3: OTHER}, routes, no_synthesis, ORDERS)


@pytest.mark.parametrize("worse", [2, 5])
def test_synthesis_is_asked_for_the_bit_that_routes_with_the_fewest_orders(worse):
    better = 7 - worse
    allowed = {better: {(ORDERS[0], LATTICE)}, worse: set()}
    asked = []

    def resynthesise(bit, tried):
        asked.append((bit, tuple(tried)))
        return None

    with pytest.raises(SliceError, match=f"bit {worse}: "):
        order.search({2: LATTICE, 5: LATTICE}, only_with(allowed), resynthesise, ORDERS)
    assert asked == [(worse, (LATTICE,))]


def replacements(*lattices):
    queue = list(lattices)

    def resynthesise(bit, tried):
        return queue.pop(0) if queue else None
    return resynthesise


def test_the_last_lattice_that_the_bound_allows_is_taken():
    routes = only_with({0: {(ORDERS[3], THIRD)}})
    found = order.search({0: LATTICE}, routes, replacements(OTHER, THIRD), ORDERS, limit=2)
    assert (found.order, found.tried, found.resynthesised, found.lattices) == (ORDERS[3], 4, (0, 0), {0: THIRD})


def test_a_lattice_one_past_the_bound_is_never_asked_for():
    routes = only_with({0: {(ORDERS[3], THIRD)}})
    with pytest.raises(SliceError, match="bit 0: .*the 1 other lattices that synthesis may be asked for are used up"):
        order.search({0: LATTICE}, routes, replacements(OTHER, THIRD), ORDERS, limit=1)


def test_a_lattice_returned_twice_is_refused():
    with pytest.raises(SliceError, match="already tried"):
        order.search({0: LATTICE}, only_with({}), replacements(LATTICE), ORDERS)


def test_an_empty_list_of_orders_fails():
    with pytest.raises(SliceError, match="no strap order"):
        order.search({0: LATTICE}, only_with({}), no_synthesis, [])


def test_the_papers_lattice_routes_only_with_the_second_order_of_the_list():
    from exlatt.lattice import library
    from exlatt.slice import floorplan

    pitch, field = floorplan.rom_outline([library.PAPER])

    def routes(bit, matrix, strap_order):
        floorplan.lattice_routes(matrix, strap_order, field, pitch)

    with pytest.raises(SliceError, match=r"lattice row 0: the stub of switch"):
        routes(0, library.PAPER, ORDERS[0])
    found = order.search({0: library.PAPER}, routes, no_synthesis, ORDERS)
    assert (found.order, found.tried) == (order.PAPER_ORDER, 2)
