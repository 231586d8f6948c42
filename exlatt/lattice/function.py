"""Boolean functions of named inputs, and the sum-of-products file that gives them."""

from itertools import product
from pathlib import Path

from exlatt.lattice import evaluate


class FunctionError(Exception):
    pass


class Function:
    """f over the inputs names, with table[k] the value at address k and names[0] the most significant bit."""

    def __init__(self, names, table):
        names = tuple(names)
        table = tuple(table)
        if len(set(names)) != len(names):
            raise FunctionError(f"inputs {' '.join(names)}: an input is named twice")
        if len(table) != 1 << len(names):
            raise FunctionError(f"{len(names)} inputs need {1 << len(names)} table entries, not {len(table)}")
        if any(value not in (0, 1) for value in table):
            raise FunctionError("table entries must be 0 or 1")
        self.names = names
        self.table = tuple(int(value) for value in table)

    def __eq__(self, other):
        return isinstance(other, Function) and (self.names, self.table) == (other.names, other.table)

    def __hash__(self):
        return hash((self.names, self.table))

    def __repr__(self):
        return f"Function({self.names!r}, {''.join(map(str, self.table))})"

    @property
    def width(self):
        return len(self.names)

    def assignment(self, address):
        return evaluate.assignment_of(self.names, address)

    def address(self, assignment):
        address = 0
        for name in self.names:
            address = (address << 1) | int(assignment[name])
        return address

    def value(self, assignment):
        return self.table[self.address(assignment)]

    def ones(self):
        return [address for address, value in enumerate(self.table) if value]

    def zeros(self):
        return [address for address, value in enumerate(self.table) if not value]

    def support(self):
        """The inputs that f depends on, in input order."""
        width = len(self.names)
        used = []
        for index, name in enumerate(self.names):
            bit = 1 << (width - 1 - index)
            if any(self.table[address] != self.table[address | bit] for address in range(len(self.table)) if not address & bit):
                used.append(name)
        return tuple(used)


def _products(expression, names, where):
    """The products of a sum, each a list of (name, polarity), the constant 1 being the empty product."""
    terms = []
    for term in expression.split("+"):
        text = "".join(term.split())
        if not text:
            raise FunctionError(f"{where}: empty product in '{expression.strip()}'")
        if text == "0":
            continue
        if text == "1":
            terms.append([])
            continue
        literals = []
        position = 0
        while position < len(text):
            token = text[position]
            if not token.isalpha():
                raise FunctionError(f"{where}: bad token '{token}' in product '{text}'")
            if token not in names:
                raise FunctionError(f"{where}: unknown variable '{token}' in product '{text}'")
            position += 1
            polarity = 1
            if position < len(text) and text[position] == "'":
                polarity = 0
                position += 1
                if position < len(text) and text[position] == "'":
                    raise FunctionError(f"{where}: bad token \"{token}''\" in product '{text}'")
            literals.append((token, polarity))
        terms.append(literals)
    return terms


def products(expression, names):
    """The products of a sum of products over names, each a list of (name, polarity)."""
    return _products(expression, tuple(names), "<expression>")


def parse(text, source="<text>"):
    """The Function of a file with an 'inputs' line and an 'f =' line."""
    names = None
    expression = None
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        where = f"{source}:{number}"
        keyword = line.split()[0]
        if keyword == "inputs":
            if names is not None:
                raise FunctionError(f"{where}: a second 'inputs' line")
            names = line.split()[1:]
            if not names:
                raise FunctionError(f"{where}: 'inputs' names no input")
            for name in names:
                if len(name) != 1 or not name.isalpha():
                    raise FunctionError(f"{where}: bad input name '{name}', inputs are single letters")
            duplicated = [name for name in names if names.count(name) > 1]
            if duplicated:
                raise FunctionError(f"{where}: input '{duplicated[0]}' is named twice")
        elif line.startswith("f") and line[1:].lstrip().startswith("="):
            if names is None:
                raise FunctionError(f"{where}: 'f =' comes before the 'inputs' line")
            if expression is not None:
                raise FunctionError(f"{where}: a second 'f =' line")
            expression = (line[1:].lstrip()[1:], where)
        else:
            raise FunctionError(f"{where}: bad token '{keyword}', expected 'inputs' or 'f ='")

    if names is None:
        raise FunctionError(f"{source}: no 'inputs' line")
    if expression is None:
        raise FunctionError(f"{source}: no 'f =' line")

    terms = _products(expression[0], names, expression[1])
    table = []
    for bits in product((0, 1), repeat=len(names)):
        assignment = dict(zip(names, bits))
        table.append(int(any(all(assignment[name] == polarity for name, polarity in term) for term in terms)))
    return Function(names, table)


def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise FunctionError(f"{path}: {error.strerror or error}") from None
    return parse(text, str(path))
