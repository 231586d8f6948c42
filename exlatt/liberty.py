"""Liberty reader and NLDM table lookup."""

import bisect
import collections
import math
import re
from pathlib import Path

TOKEN = re.compile(r"""
    (?P<space>(?:[ \t\r\f\n]|\\\r?\n)+)
  | (?P<comment>/\*.*?\*/)
  | (?P<string>"[^"\\\n]*(?:\\.[^"\\\n]*)*")
  | (?P<word>[^\s(){}:;,"\\/]+)
  | (?P<punct>[(){}:;,])
""", re.VERBOSE | re.DOTALL)

STRING = r'"[^"\\\n]*(?:\\.[^"\\\n]*)*"'
HIDING = re.compile(r"/\*.*?\*/|" + STRING, re.DOTALL)
BRACES = re.compile(r"/\*.*?\*/|" + STRING + r"|[{}]", re.DOTALL)
CELL_START = re.compile(r'^[ \t]*cell[ \t]*\([ \t]*"?([^"\s)]+)"?[ \t]*\)[ \t]*\{', re.MULTILINE)

RELATED = "related_pin_transition"
CONSTRAINED = "constrained_pin_transition"
TRANSITIONS = {"input_net_transition", "input_transition_time", RELATED, CONSTRAINED}
LOADS = {"total_output_net_capacitance"}
POWER_TABLES = {"rise_power", "fall_power", "power"}

# timing types whose groups hold delay tables, and those that hold rise_constraint and fall_constraint
DELAY_TIMING = {"combinational", "rising_edge", "falling_edge"}
ENABLE_TIMING = {"three_state_enable"}
DISABLE_TIMING = {"three_state_disable"}
CONSTRAINT_TIMING = {"setup_rising", "setup_falling", "hold_rising", "hold_falling"}

TIME_UNITS = {"1ps": 1e-3, "10ps": 1e-2, "100ps": 0.1, "1ns": 1.0}
CAPACITANCE_UNITS = {"pf": 1.0, "ff": 1e-3}
POWER_UNITS = {"1pW": 1e-3, "10pW": 1e-2, "100pW": 0.1, "1nW": 1.0, "1uW": 1e3, "1mW": 1e6}
VOLTAGE_UNITS = {"1V": 1.0, "1mV": 1e-3}


class LibertyError(Exception):
    pass


class Group:
    def __init__(self, kind, names, path, line):
        self.kind = kind
        self.names = names
        self.path = path
        self.line = line
        self.attributes = {}
        self.attribute_lines = {}
        self.complex = {}
        self.groups = []

    @property
    def name(self):
        return self.names[0] if self.names else ""

    def where(self, line=None):
        return f"{self.path}:{self.line if line is None else line}"

    def label(self):
        return f"{self.kind} ({self.name})" if self.names else self.kind

    def has(self, attribute):
        return attribute in self.attributes

    def text(self, attribute):
        if attribute not in self.attributes:
            raise LibertyError(f"{self.where()}: {self.label()} has no attribute {attribute}")
        return self.attributes[attribute]

    def number(self, attribute):
        return parse_number(self.text(attribute), self.path, self.attribute_lines[attribute])

    def subgroups(self, kind, name=None):
        return [group for group in self.groups if group.kind == kind and (name is None or group.name == name)]

    def subgroup(self, kind, name=None):
        found = self.subgroups(kind, name)
        wanted = f"{kind} ({name})" if name is not None else kind
        if not found:
            raise LibertyError(f"{self.where()}: {self.label()} has no {wanted}")
        if len(found) > 1:
            raise LibertyError(f"{found[1].where()}: {self.label()} has more than one {wanted}")
        return found[0]

    def related(self):
        return self.text("related_pin").split()

    def timing_type(self):
        return self.attributes.get("timing_type", "combinational")


def parse_number(text, path, line):
    try:
        number = float(text)
    except ValueError:
        raise LibertyError(f"{path}:{line}: '{text}' is not a number") from None
    if not math.isfinite(number):
        raise LibertyError(f"{path}:{line}: '{text}' is not a finite number")
    return number


def unquote(text):
    if text.startswith('"'):
        return text[1:-1].replace("\\\r\n", "").replace("\\\n", "")
    return text


class Parser:
    def __init__(self, text, path, newlines):
        self.text = text
        self.path = path
        self.newlines = newlines
        self.position = 0
        self.token = None

    def line(self, offset):
        # the end of a file that ends in a newline is its last line
        offset = min(offset, len(self.text) - 1)
        return bisect.bisect_left(self.newlines, offset) + 1

    def fail(self, offset, message):
        raise LibertyError(f"{self.path}:{self.line(offset)}: {message}")

    def advance(self):
        text = self.text
        while True:
            if self.position >= len(text):
                self.token = ("end", "", len(text))
                return self.token
            match = TOKEN.match(text, self.position)
            if match is None:
                start = self.position
                if text.startswith('"', start):
                    self.fail(start, "string not closed on its line")
                if text.startswith("/*", start):
                    self.fail(start, "comment not closed")
                self.fail(start, f"unexpected character {text[start]!r}")
            self.position = match.end()
            kind = match.lastgroup
            if kind in ("space", "comment"):
                continue
            self.token = (kind, match.group(), match.start())
            return self.token

    def expect(self, value):
        kind, text, offset = self.token
        if kind != "punct" or text != value:
            found = "the end of the file" if kind == "end" else repr(text)
            self.fail(offset, f"expected '{value}', found {found}")
        self.advance()

    def start(self, offset):
        self.position = offset
        self.advance()

    def statement(self, parent, stop_at_cell=False):
        """Reads one statement into parent; returns a group that stop_at_cell held back, else None."""
        kind, name, offset = self.token
        if kind != "word":
            found = "the end of the file" if kind == "end" else repr(name)
            self.fail(offset, f"expected an attribute or group name, found {found}")
        self.advance()
        punct, text, _ = self.token
        if punct == "punct" and text == ":":
            self.advance()
            kind, value, value_offset = self.token
            if kind not in ("word", "string"):
                self.fail(value_offset, f"attribute {name} has no value")
            self.advance()
            self.expect(";")
            if name in parent.attributes:
                self.fail(offset, f"attribute {name} given twice in {parent.label()}")
            parent.attributes[name] = unquote(value)
            parent.attribute_lines[name] = self.line(offset)
            return None
        if punct == "punct" and text == "(":
            self.advance()
            arguments = self.arguments()
            self.expect(")")
            kind, text, brace = self.token
            if kind == "punct" and text == "{":
                if stop_at_cell and name == "cell":
                    return offset
                group = Group(name, arguments, self.path, self.line(offset))
                self.advance()
                self.body(group, brace)
                parent.groups.append(group)
                return None
            self.expect(";")
            parent.complex.setdefault(name, []).append((arguments, self.line(offset)))
            return None
        found = "the end of the file" if punct == "end" else repr(text)
        self.fail(offset, f"cannot parse the statement that starts with {name!r} (found {found} after it)")

    def arguments(self):
        values = []
        kind, text, offset = self.token
        if kind == "punct" and text == ")":
            return values
        while True:
            kind, text, offset = self.token
            if kind not in ("word", "string"):
                found = "the end of the file" if kind == "end" else repr(text)
                self.fail(offset, f"expected a value, found {found}")
            values.append(unquote(text))
            self.advance()
            kind, text, offset = self.token
            if kind == "punct" and text == ",":
                self.advance()
                continue
            return values

    def body(self, group, brace, stop_at_cell=False):
        while True:
            kind, text, offset = self.token
            if kind == "punct" and text == "}":
                self.advance()
                return None
            if kind == "end":
                self.fail(offset, f"the file ends inside {group.label()}, opened at line {self.line(brace)}")
            held = self.statement(group, stop_at_cell)
            if held is not None:
                return held

    def group(self, kind_wanted):
        kind, name, offset = self.token
        if kind != "word" or name != kind_wanted:
            found = "the end of the file" if kind == "end" else repr(name)
            self.fail(offset, f"expected a {kind_wanted} group, found {found}")
        holder = Group("", [], self.path, self.line(offset))
        self.statement(holder)
        if not holder.groups:
            self.fail(offset, f"{kind_wanted} is not a group")
        return holder.groups[0]


class Table:
    def __init__(self, kind, template, variables, indices, values, where):
        self.kind = kind
        self.template = template
        self.variables = variables
        self.indices = indices
        self.values = values
        self.where = where

    def axes(self):
        return list(zip(self.variables, self.indices))

    def index(self, variable):
        for name, index in self.axes():
            if name == variable:
                return index
        raise LibertyError(f"{self.where}: {self.kind} has no index of {variable}")

    def slews(self):
        return self.index(self.transition_variable())

    def loads(self):
        return self.index(self.load_variable())

    def transition_variable(self):
        found = [name for name in self.variables if name in TRANSITIONS]
        if len(found) != 1:
            raise LibertyError(f"{self.where}: {self.kind} has no single transition index ({', '.join(self.variables)})")
        return found[0]

    def load_variable(self):
        found = [name for name in self.variables if name in LOADS]
        if len(found) != 1:
            raise LibertyError(f"{self.where}: {self.kind} has no load index ({', '.join(self.variables)})")
        return found[0]

    def value_range(self):
        flat = [value for row in self.values for value in row]
        return min(flat), max(flat)

    def lookup(self, *point, extrapolate=False):
        """Bilinear in the table's own index order; linear past the ends only when extrapolate is set."""
        if len(point) != len(self.indices):
            raise LibertyError(f"{self.where}: {self.kind} has {len(self.indices)} indices, not {len(point)}")
        if not self.indices:
            return self.values[0][0]
        weights = [self.segment(variable, index, x, extrapolate)
                   for variable, index, x in zip(self.variables, self.indices, point)]
        if len(weights) == 1:
            (i, t), = weights
            row = self.values[0]
            return row[i] if t == 0 else (1 - t) * row[i] + t * row[i + 1]
        (i, t), (j, u) = weights
        grid = self.values
        if t == 0 and u == 0:
            return grid[i][j]
        return ((1 - t) * (1 - u) * grid[i][j] + t * (1 - u) * grid[i + 1][j]
                + (1 - t) * u * grid[i][j + 1] + t * u * grid[i + 1][j + 1])

    def middle(self):
        """The value at the middle point of every index, the lower middle of an even index."""
        point = [index[(len(index) - 1) // 2] for index in self.indices]
        return self.lookup(*point), point

    def at(self, slew=None, load=None, related=None, constrained=None, extrapolate=False):
        """Lookup by meaning: the load index takes load, the transition of the related and of the constrained
        pin take related and constrained, and every other transition index, or one of those not given, slew."""
        point = []
        for variable in self.variables:
            if variable == RELATED and related is not None:
                wanted, what = related, "a transition"
            elif variable == CONSTRAINED and constrained is not None:
                wanted, what = constrained, "a transition"
            elif variable in TRANSITIONS:
                wanted, what = slew, "a transition"
            elif variable in LOADS:
                wanted, what = load, "a load"
            else:
                raise LibertyError(f"{self.where}: {self.kind} has an index of {variable}, which is neither a transition nor a load")
            if wanted is None:
                raise LibertyError(f"{self.where}: {self.kind} needs {what} for its index of {variable}")
            point.append(wanted)
        return self.lookup(*point, extrapolate=extrapolate)

    def segment(self, variable, index, x, extrapolate):
        if len(index) == 1:
            if x != index[0] and not extrapolate:
                raise LibertyError(f"{self.where}: {self.kind} has the single {variable} {index[0]:g}, not {x:g}")
            return 0, 0.0
        low, high = index[0], index[-1]
        slack = 1e-9 * (high - low)
        if (x < low - slack or x > high + slack) and not extrapolate:
            raise LibertyError(f"{self.where}: {variable} {x:g} lies outside the range {low:g} to {high:g} of {self.kind}")
        if low - slack <= x <= high + slack:
            x = min(max(x, low), high)
        i = min(max(bisect.bisect_right(index, x) - 1, 0), len(index) - 2)
        if x == index[i]:
            return i, 0.0
        return i, (x - index[i]) / (index[i + 1] - index[i])


Latch = collections.namedtuple("Latch", "state inverted enable data")


class Library:
    def __init__(self, path, whole=False):
        self.path = Path(path)
        if not self.path.is_file():
            raise LibertyError(f"{self.path}: no such Liberty file")
        try:
            self.text = self.path.read_text()
        except UnicodeDecodeError as error:
            raise LibertyError(f"{self.path}: not a text file ({error.reason})") from None
        self.newlines = [match.start() for match in re.finditer("\n", self.text)]
        self.parser = Parser(self.text, str(self.path), self.newlines)
        self.check_braces()

        self.parser.start(0)
        self.header, held = self.read_header()
        self.offsets = {}
        for match in CELL_START.finditer(self.text):
            self.offsets.setdefault(match.group(1), match.start())
        self.cells = {}
        self.whole = whole
        if whole:
            self.read_whole(held)

    @property
    def name(self):
        return self.header.name

    def check_braces(self):
        # a quick pass over the text without strings and comments, and a slow one that finds the line
        bare = HIDING.sub("", self.text)
        depth, closed, last = 0, False, -1
        for match in re.finditer("[{}]", bare):
            if closed:
                break
            depth += 1 if match.group() == "{" else -1
            if depth < 0:
                break
            closed = depth == 0
            last = match.end()
        else:
            if closed and not bare[last:].strip():
                return
        self.locate_brace_fault()

    def locate_brace_fault(self):
        opened = []
        for match in BRACES.finditer(self.text):
            token = match.group()
            if token == "{":
                opened.append(match.start())
            elif token == "}":
                if not opened:
                    self.parser.fail(match.start(), "closing brace without an open group")
                opened.pop()
                if not opened:
                    self.check_tail(match.end())
                    raise LibertyError(f"{self.path}: unbalanced braces")
        if opened:
            self.parser.fail(len(self.text), f"the file ends inside a group opened at line {self.parser.line(opened[-1])}")
        raise LibertyError(f"{self.path}: no library group")

    def check_tail(self, position):
        while position < len(self.text):
            skipped = TOKEN.match(self.text, position)
            if skipped is None or skipped.lastgroup not in ("space", "comment"):
                self.parser.fail(position, "text after the end of the library group")
            position = skipped.end()

    def read_header(self):
        parser = self.parser
        kind, name, offset = parser.token
        if kind != "word" or name != "library":
            found = "the end of the file" if kind == "end" else repr(name)
            parser.fail(offset, f"expected a library group, found {found}")
        parser.advance()
        parser.expect("(")
        names = parser.arguments()
        parser.expect(")")
        brace = parser.token[2]
        parser.expect("{")
        header = Group("library", names, str(self.path), parser.line(offset))
        self.brace = brace
        held = parser.body(header, brace, stop_at_cell=True)
        return header, held

    def read_whole(self, held):
        parser = self.parser
        while held is not None:
            parser.start(held)
            cell = parser.group("cell")
            if cell.name in self.cells:
                raise LibertyError(f"{cell.where()}: cell {cell.name} given twice")
            self.cells[cell.name] = cell
            held = parser.body(self.header, self.brace, stop_at_cell=True)

    def cell_names(self):
        return list(self.cells if self.whole else self.offsets)

    def has_cell(self, name):
        return name in (self.cells if self.whole else self.offsets)

    def cell(self, name):
        if name not in self.cells:
            if self.whole or name not in self.offsets:
                raise LibertyError(f"{self.path}: no cell {name}")
            self.parser.start(self.offsets[name])
            cell = self.parser.group("cell")
            if cell.name != name:
                raise LibertyError(f"{cell.where()}: expected cell {name}, found {cell.name}")
            self.cells[name] = cell
        return self.cells[name]

    def pin(self, cell, name):
        if isinstance(cell, str):
            cell = self.cell(cell)
        return cell.subgroup("pin", name)

    def template(self, table_kind, name):
        kind = "power_lut_template" if table_kind in POWER_TABLES else "lu_table_template"
        found = self.header.subgroups(kind, name)
        if not found:
            raise LibertyError(f"{self.header.where()}: the library has no {kind} {name}")
        return found[0]

    def table(self, group, kind):
        """The one table of this kind in group (a timing or internal_power group)."""
        found = group.subgroups(kind)
        if not found:
            raise LibertyError(f"{group.where()}: {group.label()} has no {kind} table")
        if len(found) > 1:
            raise LibertyError(f"{found[1].where()}: {group.label()} has more than one {kind} table")
        return self.read_table(found[0])

    def read_table(self, group):
        where = group.where()
        if group.name == "scalar":
            values = self.numbers(group, "values")
            if len(values) != 1 or len(values[0]) != 1:
                raise LibertyError(f"{where}: a scalar {group.kind} holds exactly one value")
            return Table(group.kind, "scalar", [], [], values, where)
        template = self.template(group.kind, group.name)
        variables, indices = [], []
        for number in (1, 2, 3):
            variable = f"variable_{number}"
            if not template.has(variable):
                break
            attribute = f"index_{number}"
            source = group if attribute in group.complex else template
            if attribute not in source.complex:
                raise LibertyError(f"{where}: {group.kind} has no {attribute}, nor has template {template.name}")
            rows = self.numbers(source, attribute)
            if len(rows) != 1:
                raise LibertyError(f"{source.where(source.complex[attribute][0][1])}: {attribute} is one list of numbers")
            index = rows[0]
            for earlier, later in zip(index, index[1:]):
                if later <= earlier:
                    raise LibertyError(f"{source.where(source.complex[attribute][0][1])}: {attribute} of {group.kind} "
                                       f"is not strictly increasing ({later:g} after {earlier:g})")
            variables.append(template.text(variable))
            indices.append(index)
        if not variables:
            raise LibertyError(f"{template.where()}: template {template.name} has no variable_1")
        if len(indices) > 2:
            raise LibertyError(f"{where}: {group.kind} has three indices, which this reader does not interpolate")
        values = self.numbers(group, "values")
        rows = len(indices[0]) if len(indices) == 2 else 1
        columns = len(indices[-1])
        if len(values) != rows or any(len(row) != columns for row in values):
            shape = f"{rows} x {columns}" if len(indices) == 2 else f"one row of {columns}"
            raise LibertyError(f"{where}: values of {group.kind} do not form {shape}")
        return Table(group.kind, template.name, variables, indices, values, where)

    def numbers(self, group, attribute):
        if attribute not in group.complex:
            raise LibertyError(f"{group.where()}: {group.label()} has no {attribute}")
        entries = group.complex[attribute]
        if len(entries) > 1:
            raise LibertyError(f"{group.where(entries[1][1])}: {attribute} given twice in {group.label()}")
        arguments, line = entries[0]
        rows = []
        for argument in arguments:
            rows.append([parse_number(item.strip(), group.path, line) for item in argument.split(",")])
        if not rows:
            raise LibertyError(f"{group.where(line)}: {attribute} is empty")
        return rows

    def timing(self, cell, output, related):
        """Every timing group of the output pin whose related_pin names related."""
        pin = self.pin(cell, output)
        return [group for group in pin.subgroups("timing") if related in group.related()]

    def constraints(self, cell, pin_name, related, timing_type):
        """Every timing group of the constrained pin of this timing type whose related_pin names related."""
        pin = self.pin(cell, pin_name)
        return [group for group in pin.subgroups("timing")
                if group.timing_type() == timing_type and related in group.related()]

    def latch(self, cell):
        """The cell's latch group as (state, inverted state, enable, data), or None for a cell without one."""
        if isinstance(cell, str):
            cell = self.cell(cell)
        found = cell.subgroups("latch")
        if not found:
            return None
        if len(found) > 1:
            raise LibertyError(f"{found[1].where()}: {cell.label()} has more than one latch")
        group = found[0]
        if len(group.names) != 2:
            raise LibertyError(f"{group.where()}: a latch group names its state and inverted state, "
                               f"not {', '.join(group.names) or 'nothing'}")
        others = sorted(set(group.attributes) - {"enable", "data_in"})
        if others:
            raise LibertyError(f"{group.where()}: the latch of {cell.name} has {', '.join(others)}, "
                               "which this reader does not take")
        return Latch(*group.names, group.text("enable"), group.text("data_in"))

    def internal_power(self, cell, pin_name, related):
        pin = self.pin(cell, pin_name)
        return [group for group in pin.subgroups("internal_power")
                if group.has("related_pin") and related in group.related()]

    # units and slew measurement

    def unit(self, attribute, table):
        text = self.header.text(attribute).replace(" ", "")
        if text not in table:
            raise LibertyError(f"{self.header.where(self.header.attribute_lines[attribute])}: unknown {attribute} {text}")
        return table[text]

    def time_scale(self):
        """ns per library time unit."""
        return self.unit("time_unit", TIME_UNITS)

    def leakage_scale(self):
        """nW per library leakage unit."""
        return self.unit("leakage_power_unit", POWER_UNITS)

    def voltage_scale(self):
        return self.unit("voltage_unit", VOLTAGE_UNITS)

    def capacitance_scale(self):
        """pF per library capacitance unit."""
        entries = self.header.complex.get("capacitive_load_unit")
        if not entries:
            raise LibertyError(f"{self.header.where()}: the library has no capacitive_load_unit")
        arguments, line = entries[0]
        if len(arguments) != 2 or arguments[1].lower() not in CAPACITANCE_UNITS:
            raise LibertyError(f"{self.path}:{line}: capacitive_load_unit {', '.join(arguments)} is not understood")
        return parse_number(arguments[0], self.path, line) * CAPACITANCE_UNITS[arguments[1].lower()]

    def energy_scale(self):
        """pJ per library internal-energy unit: the capacitance unit times the voltage unit squared."""
        return self.capacitance_scale() * self.voltage_scale() ** 2

    def slew_measure(self):
        """Lower and upper slew thresholds (fractions) and the derate from table values to threshold times."""
        levels = []
        for edge in ("rise", "fall"):
            levels.append((self.header.number(f"slew_lower_threshold_pct_{edge}"),
                           self.header.number(f"slew_upper_threshold_pct_{edge}")))
        if levels[0] != levels[1]:
            raise LibertyError(f"{self.header.where()}: rise and fall slew thresholds differ ({levels[0]} and {levels[1]})")
        lower, upper = levels[0]
        if not 0 <= lower < upper <= 100:
            raise LibertyError(f"{self.header.where()}: slew thresholds {lower:g} % and {upper:g} % are not in order")
        derate = self.header.number("slew_derate_from_library")
        if derate <= 0:
            raise LibertyError(f"{self.header.where()}: slew_derate_from_library {derate:g} is not positive")
        return lower / 100, upper / 100, derate

    def index_of_slew(self, time_20_80):
        """Table value of a ramp whose 20 % to 80 % time is given, in library time units."""
        lower, upper, derate = self.slew_measure()
        return time_20_80 * (upper - lower) / (0.8 - 0.2) / derate

    def slew_of_index(self, value):
        """20 % to 80 % time of the ramp that a table value stands for."""
        lower, upper, derate = self.slew_measure()
        return value * derate * (0.8 - 0.2) / (upper - lower)


# Liberty functions

FUNCTION_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]]*)|([01])|([!'()&*|+^]))")


def parse_function(text):
    """Expression tree of a Liberty function: ("var", name), ("const", 0|1), ("not", x), (op, a, b)."""
    tokens, position = [], 0
    text = text.strip()
    while position < len(text):
        match = FUNCTION_TOKEN.match(text, position)
        if match is None or match.end() == position:
            raise LibertyError(f"function '{text}': cannot read '{text[position:]}'")
        position = match.end()
        name, constant, operator = match.groups()
        if name:
            tokens.append(("var", name))
        elif constant:
            tokens.append(("const", int(constant)))
        elif operator:
            tokens.append(("op", operator))
    tokens.append(("end", None))
    state = {"at": 0}

    def peek():
        return tokens[state["at"]]

    def take():
        token = tokens[state["at"]]
        state["at"] += 1
        return token

    def either():
        node = conjunction()
        while peek() in (("op", "|"), ("op", "+")):
            take()
            node = ("or", node, conjunction())
        return node

    def starts_operand(token):
        return token[0] in ("var", "const") or token in (("op", "!"), ("op", "("))

    def conjunction():
        node = exclusive()
        while peek() in (("op", "&"), ("op", "*")) or starts_operand(peek()):
            if peek()[0] == "op" and peek()[1] in "&*":
                take()
            node = ("and", node, exclusive())
        return node

    def exclusive():
        node = negation()
        while peek() == ("op", "^"):
            take()
            node = ("xor", node, negation())
        return node

    def negation():
        if peek() == ("op", "!"):
            take()
            node = ("not", negation())
        else:
            node = operand()
        while peek() == ("op", "'"):
            take()
            node = ("not", node)
        return node

    def operand():
        token = take()
        if token[0] in ("var", "const"):
            return token
        if token == ("op", "("):
            node = either()
            if take() != ("op", ")"):
                raise LibertyError(f"function '{text}': unbalanced parentheses")
            return node
        found = "its end" if token[0] == "end" else repr(token[1])
        raise LibertyError(f"function '{text}': expected a pin or constant, found {found}")

    if tokens[0][0] == "end":
        raise LibertyError("empty function")
    tree = either()
    if peek()[0] != "end":
        raise LibertyError(f"function '{text}': cannot read past '{peek()[1]}'")
    return tree


def support(tree):
    if tree[0] == "var":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(support(child) for child in tree[1:]))


def evaluate(tree, values):
    kind = tree[0]
    if kind == "var":
        return values[tree[1]]
    if kind == "const":
        return tree[1]
    if kind == "not":
        return 1 - evaluate(tree[1], values)
    left, right = evaluate(tree[1], values), evaluate(tree[2], values)
    return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]


def same_function(first, second):
    names = sorted(support(first) | support(second))
    for number in range(2 ** len(names)):
        values = {name: (number >> bit) & 1 for bit, name in enumerate(names)}
        if evaluate(first, values) != evaluate(second, values):
            return False
    return True
