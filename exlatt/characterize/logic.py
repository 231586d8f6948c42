"""Liberty function strings: parsing, evaluation and the arcs that they give."""

import dataclasses
import itertools
import re

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]]*)|([01])|(.))")


class FunctionError(Exception):
    pass


def tokens(text):
    position, result = 0, []
    text = text.strip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            break
        name, constant, symbol = match.groups()
        if symbol is not None and symbol not in "!'&*|+^()":
            raise FunctionError(f"function {text!r}: unexpected {symbol!r}")
        result.append(name or constant or symbol)
        position = match.end()
    return result


class Parser:
    """Precedence from low to high: | and +, ^, & and * and juxtaposition, ! and postfix '."""

    def __init__(self, text):
        self.text = text
        self.items = tokens(text)
        self.position = 0

    def peek(self):
        return self.items[self.position] if self.position < len(self.items) else None

    def take(self):
        item = self.peek()
        self.position += 1
        return item

    def parse(self):
        if not self.items:
            raise FunctionError("empty function")
        tree = self.either()
        if self.peek() is not None:
            raise FunctionError(f"function {self.text!r}: unexpected {self.peek()!r}")
        return tree

    def either(self):
        tree = self.exclusive()
        while self.peek() in ("|", "+"):
            self.take()
            tree = ("or", tree, self.exclusive())
        return tree

    def exclusive(self):
        tree = self.both()
        while self.peek() == "^":
            self.take()
            tree = ("xor", tree, self.both())
        return tree

    def both(self):
        tree = self.unary()
        while self.peek() is not None and self.peek() not in ("|", "+", "^", ")", "'"):
            if self.peek() in ("&", "*"):
                self.take()
            tree = ("and", tree, self.unary())
        return tree

    def unary(self):
        item = self.take()
        if item is None:
            raise FunctionError(f"function {self.text!r} ends early")
        if item == "!":
            tree = ("not", self.unary())
        elif item == "(":
            tree = self.either()
            if self.take() != ")":
                raise FunctionError(f"function {self.text!r}: unbalanced parenthesis")
        elif item in ("0", "1"):
            tree = ("const", item == "1")
        elif re.fullmatch(r"[A-Za-z_][A-Za-z0-9_\[\]]*", item):
            tree = ("pin", item)
        else:
            raise FunctionError(f"function {self.text!r}: unexpected {item!r}")
        while self.peek() == "'":
            self.take()
            tree = ("not", tree)
        return tree


def parse(text):
    return Parser(text).parse()


def pins_of(tree):
    if tree[0] == "pin":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(pins_of(branch) for branch in tree[1:]))


def evaluate(tree, values):
    kind = tree[0]
    if kind == "pin":
        if tree[1] not in values:
            raise FunctionError(f"no value for pin {tree[1]}")
        return bool(values[tree[1]])
    if kind == "const":
        return tree[1]
    if kind == "not":
        return not evaluate(tree[1], values)
    left, right = evaluate(tree[1], values), evaluate(tree[2], values)
    return {"and": left and right, "or": left or right, "xor": left != right}[kind]


@dataclasses.dataclass(frozen=True)
class Sensitization:
    side: tuple        # ((pin, level), ...) of the other inputs
    positive: bool     # the output follows the input


def sensitizations(function, inputs, pin):
    """Every state of the other inputs in which the output depends on pin, with the sense there."""
    tree = parse(function)
    unknown = pins_of(tree) - set(inputs)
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
