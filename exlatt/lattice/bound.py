"""The path bound of a function, the switches in series that its weakest address needs at least, and the
head that it takes."""

from itertools import combinations

from exlatt.slice.gates import HEAD_RATINGS


class BoundError(ValueError):
    pass


def _implies(function, address, fixed):
    """True when every address that agrees with address on the inputs fixed has f = 1."""
    free = [position for position in range(function.width) if position not in fixed]
    for pattern in range(1 << len(free)):
        other = address
        for index, position in enumerate(free):
            bit = 1 << (function.width - 1 - position)
            other = (other | bit) if (pattern >> index) & 1 else (other & ~bit)
        if not function.table[other]:
            return False
    return True


def degree(function, address):
    """The fewest literals of a product that contains address and implies function."""
    if not function.table[address]:
        raise BoundError(f"f is 0 at address {address:0{function.width}b}, so no product containing it implies f")
    for count in range(function.width + 1):
        for fixed in combinations(range(function.width), count):
            if _implies(function, address, set(fixed)):
                return count
    raise AssertionError("the full minterm always implies f")


def path_bound(function):
    """(bound, address): the largest degree over the addresses where f = 1, and the lowest address that has it.

    A constant-0 function has bound 0 and no address. A constant-1 function has bound 0 at address 0,
    the empty product, drawn as one switch tied to VPWR.
    """
    worst = (0, None)
    for address in function.ones():
        count = degree(function, address)
        if worst[1] is None or count > worst[0]:
            worst = (count, address)
    return worst


def head_for(bound):
    """The head with the smallest rating that covers bound, and that rating."""
    covering = sorted((rating, head) for head, rating in HEAD_RATINGS.items() if rating >= bound)
    if not covering:
        highest = max(HEAD_RATINGS.values())
        raise BoundError(f"a path bound of {bound} exceeds every head's rating, the highest being {highest}")
    rating, head = covering[0]
    return head, rating
