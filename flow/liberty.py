"""Liberty reading for the sequencer's netlist conversions: groups, tables and functions."""

import bisect
import re
from pathlib import Path


class LibertyError(Exception):
    pass


class Group:
    def __init__(self, kind, args):
        self.kind = kind
        self.args = args
        self.attributes = {}
        self.groups = []

    def attribute(self, name, default=None):
        values = self.attributes.get(name)
        return values[-1] if values else default

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def child(self, kind, name):
        for group in self.groups:
            if group.kind == kind and group.args and group.args[0] == name:
                return group
        return None


# parsing

TOKEN = re.compile(r'\s+|/\*.*?\*/|\\\n|"((?:[^"\\]|\\.)*)"|([(){}:;,])|([^\s(){}:;,"]+)', re.DOTALL)


def tokens(text, source):
    position = 0
    line = 1
    found = []
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise LibertyError(f"{source}:{line}: cannot read {text[position:position + 20]!r}")
        quoted, punctuation, word = match.groups()
        if quoted is not None:
            found.append(("string", quoted.replace("\\\n", ""), line))
        elif punctuation:
            found.append((punctuation, punctuation, line))
        elif word:
            found.append(("word", word, line))
        line += match.group(0).count("\n")
        position = match.end()
    return found


def parse(text, source="<liberty>"):
    """The top group of a Liberty text (normally the library)."""
    stream = tokens(text, source)
    index = 0

    def expect(kind):
        nonlocal index
        if index >= len(stream) or stream[index][0] != kind:
            where = stream[index][2] if index < len(stream) else "end"
            got = stream[index][1] if index < len(stream) else "end of file"
            raise LibertyError(f"{source}:{where}: expected {kind!r}, found {got!r}")
        index += 1
        return stream[index - 1]

    def body(group):
        nonlocal index
        while True:
            if index >= len(stream):
                raise LibertyError(f"{source}: group {group.kind} is not closed")
            if stream[index][0] == "}":
                index += 1
                return
            name = expect("word")[1]
            if index < len(stream) and stream[index][0] == ":":
                index += 1
                if index >= len(stream) or stream[index][0] not in ("word", "string"):
                    raise LibertyError(f"{source}:{stream[index - 1][2]}: attribute {name} has no value")
                value = stream[index][1]
                index += 1
                expect(";")
                group.attributes.setdefault(name, []).append(value)
                continue
            expect("(")
            args = []
            while stream[index][0] != ")":
                if stream[index][0] in ("word", "string"):
                    args.append(stream[index][1])
                elif stream[index][0] != ",":
                    raise LibertyError(f"{source}:{stream[index][2]}: unexpected {stream[index][1]!r} in {name}")
                index += 1
                if index >= len(stream):
                    raise LibertyError(f"{source}: {name} is not closed")
            index += 1
            if index < len(stream) and stream[index][0] == "{":
                index += 1
                child = Group(name, args)
                body(child)
                group.groups.append(child)
            else:
                expect(";")
                group.attributes.setdefault(name, []).append(args)

    name = expect("word")[1]
    expect("(")
    args = []
    while index < len(stream) and stream[index][0] != ")":
        if stream[index][0] != ",":
            args.append(stream[index][1])
        index += 1
    expect(")")
    expect("{")
    top = Group(name, args)
    body(top)
    if index != len(stream):
        raise LibertyError(f"{source}:{stream[index][2]}: text after the library group")
    return top


# tables

def numbers(text, what):
    try:
        return [float(value) for value in text.replace("\\", " ").split(",") if value.strip()]
    except ValueError:
        raise LibertyError(f"{what} holds a value that is not a number") from None


class Table:
    """A delay or transition table against input slew and output load, in ns and pF."""

    def __init__(self, slews, loads, values):
        self.slews = slews
        self.loads = loads
        self.values = values

    def __call__(self, slew, load):
        row = [interpolate(self.loads, line, load) for line in self.values]
        return interpolate(self.slews, row, slew)


def interpolate(points, values, x):
    """Linear interpolation, extrapolated from the last two points as STA does."""
    if len(points) == 1:
        return values[0]
    index = min(max(bisect.bisect_right(points, x), 1), len(points) - 1)
    x0, x1 = points[index - 1], points[index]
    y0, y1 = values[index - 1], values[index]
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


class Library:
    def __init__(self, path):
        self.path = Path(path)
        try:
            text = self.path.read_text()
        except OSError as error:
            raise LibertyError(f"cannot read Liberty {path}: {error.strerror}") from None
        self.top = parse(text, str(path))
        if self.top.kind != "library":
            raise LibertyError(f"{path}: top group is {self.top.kind}, not library")
        self.name = self.top.args[0] if self.top.args else self.path.stem
        self.voltage = self.number(self.top, "nom_voltage")
        self.temperature = self.number(self.top, "nom_temperature")
        if self.top.attribute("time_unit") != "1ns":
            raise LibertyError(f"{path}: time unit {self.top.attribute('time_unit')} is not 1ns")
        if self.top.attribute("capacitive_load_unit") != ["1", "pf"]:
            raise LibertyError(f"{path}: capacitance unit is not 1 pF")
        self.templates = {group.args[0]: group for group in self.top.children("lu_table_template")}
        self.cells = {group.args[0]: group for group in self.top.children("cell")}

    def number(self, group, name):
        value = group.attribute(name)
        try:
            return float(value)
        except (TypeError, ValueError):
            raise LibertyError(f"{self.path}: {group.kind} {group.args} has no number {name}") from None

    def cell(self, name):
        cell = self.cells.get(name)
        if cell is None:
            raise LibertyError(f"cell {name} is not in {self.path}")
        return cell

    def table(self, group, where):
        """A cell_rise-style group as a Table, whatever order its template gives the axes."""
        if not group.args or group.args[0] == "scalar":
            values = numbers(" ".join(group.attribute("values", [])), where)
            if len(values) != 1:
                raise LibertyError(f"{where}: scalar table with {len(values)} values")
            return Table([0.0], [0.0], [values])
        template = self.templates.get(group.args[0])
        if template is None:
            raise LibertyError(f"{where}: no template {group.args[0]}")
        axes = {}
        for number in (1, 2):
            variable = template.attribute(f"variable_{number}")
            if variable is None:
                continue
            index = group.attribute(f"index_{number}") or template.attribute(f"index_{number}")
            if index is None:
                raise LibertyError(f"{where}: no index_{number}")
            axes[variable] = (number, numbers(" ".join(index), where))
        rows = [numbers(row, where) for row in group.attribute("values", [])]
        slew = axes.get("input_net_transition")
        load = axes.get("total_output_net_capacitance")
        if set(axes) - {"input_net_transition", "total_output_net_capacitance"}:
            raise LibertyError(f"{where}: table axes {sorted(axes)} are not slew and load")
        slews = slew[1] if slew else [0.0]
        loads = load[1] if load else [0.0]
        if slew and load and slew[0] == 2:
            rows = [list(column) for column in zip(*rows)]
        elif not slew:
            rows = [value for row in rows for value in row]
            rows = [rows]
        elif not load:
            rows = [[value] for row in rows for value in row]
        if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
            raise LibertyError(f"{where}: values do not fit the table's indices")
        return Table(slews, loads, rows)


# functions

FUNCTION_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]\.]*)|([01])|(.))")


def parse_function(text):
    """A Liberty function as a tree: ('var', name), ('const', 0|1), ('not', x), ('and'|'or'|'xor', [x, ...]).

    Precedence from high to low: postfix and prefix complement, ^, * & and juxtaposition, + |.
    """
    items = []
    for match in FUNCTION_TOKEN.finditer(text):
        name, constant, symbol = match.groups()
        if name:
            items.append(("name", name))
        elif constant:
            items.append(("const", int(constant)))
        elif symbol:
            items.append(("op", symbol))
    position = 0

    def peek():
        return items[position] if position < len(items) else (None, None)

    def take():
        nonlocal position
        position += 1
        return items[position - 1]

    def unary():
        kind, value = peek()
        if kind == "op" and value == "!":
            take()
            node = ("not", unary())
        elif kind == "op" and value == "(":
            take()
            node = either()
            if peek() != ("op", ")"):
                raise LibertyError(f"function {text!r}: missing ')'")
            take()
        elif kind == "name":
            take()
            node = ("var", value)
        elif kind == "const":
            take()
            node = ("const", value)
        else:
            raise LibertyError(f"function {text!r}: unexpected {value!r}")
        while peek() == ("op", "'"):
            take()
            node = ("not", node)
        return node

    def exclusive():
        terms = [unary()]
        while peek() == ("op", "^"):
            take()
            terms.append(unary())
        return terms[0] if len(terms) == 1 else ("xor", terms)

    def both():
        terms = [exclusive()]
        while True:
            kind, value = peek()
            if kind == "op" and value in "*&":
                take()
            elif not (kind in ("name", "const") or (kind == "op" and value in "!(")):
                break
            terms.append(exclusive())
        return terms[0] if len(terms) == 1 else ("and", terms)

    def either():
        terms = [both()]
        while peek()[0] == "op" and peek()[1] in "+|":
            take()
            terms.append(both())
        return terms[0] if len(terms) == 1 else ("or", terms)

    if not items:
        raise LibertyError("empty function")
    tree = either()
    if position != len(items):
        raise LibertyError(f"function {text!r}: unexpected {items[position][1]!r}")
    return tree


def evaluate(tree, values):
    kind = tree[0]
    if kind == "var":
        return values[tree[1]]
    if kind == "const":
        return tree[1]
    if kind == "not":
        return 1 - evaluate(tree[1], values)
    results = [evaluate(term, values) for term in tree[1]]
    if kind == "and":
        return int(all(results))
    if kind == "or":
        return int(any(results))
    return sum(results) % 2


def variables(tree):
    if tree[0] == "var":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    if tree[0] == "not":
        return variables(tree[1])
    return set().union(*(variables(term) for term in tree[1]))
