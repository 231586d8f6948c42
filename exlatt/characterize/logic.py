"""Arcs of a Liberty function: the states of the other inputs in which the output follows a pin."""

import dataclasses
import itertools

from exlatt import liberty


class FunctionError(Exception):
    pass


def parse(text):
    try:
        return liberty.parse_function(text)
    except liberty.LibertyError as error:
        raise FunctionError(str(error)) from None


def evaluate(tree, values):
    missing = liberty.support(tree) - set(values)
    if missing:
        raise FunctionError(f"no value for pin {', '.join(sorted(missing))}")
    return bool(liberty.evaluate(tree, {name: int(bool(level)) for name, level in values.items()}))


@dataclasses.dataclass(frozen=True)
class Sensitization:
    side: tuple        # ((pin, level), ...) of the other inputs
    positive: bool     # the output follows the input


def sensitizations(function, inputs, pin):
    """Every state of the other inputs in which the output depends on pin, with the sense there."""
    tree = parse(function)
    unknown = liberty.support(tree) - set(inputs)
    if unknown:
        raise FunctionError(f"function {function!r} reads {', '.join(sorted(unknown))}, which are not inputs")
    others = [name for name in inputs if name != pin]
    result = []
    for levels in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, levels))
        low, high = evaluate(tree, {**side, pin: 0}), evaluate(tree, {**side, pin: 1})
        if low != high:
            result.append(Sensitization(tuple(side.items()), high))
    return result


def timing_sense(items):
    senses = {item.positive for item in items}
    if not senses:
        raise FunctionError("no state of the other inputs makes the output depend on this pin")
    if senses == {True}:
        return "positive_unate"
    if senses == {False}:
        return "negative_unate"
    return "non_unate"


def when(state):
    """A Liberty condition for a full input state, e.g. A&!B."""
    return "&".join(name if level else f"!{name}" for name, level in state)
