"""Liberty reader"""

import bisect
import re
from dataclasses import dataclass, field
from pathlib import Path

TOKEN = re.compile(r"""
    (?P<newline>\n)
  | (?P<space>[ \t\r\f]+)
  | (?P<continuation>\\[ \t\r]*\n)
  | (?P<comment>/\*)
  | (?P<string>")
  | (?P<punctuation>[(){}:;,])
  | (?P<word>(?:[^\s(){}:;,"\\/]|/(?!\*))+)
""", re.VERBOSE)
ESCAPE = re.compile(r'\\(\r?\n|["\\])')

AXIS_MEANINGS = {
    "input_net_transition": "slew",
    "input_transition_time": "slew",
    "total_output_net_capacitance": "load",
}
PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}
UNIT = re.compile(r"^\s*(\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)\s*([a-zA-Z]+)\s*$")


class LibertyError(Exception):
    pass


@dataclass
class Group:
    kind: str
    args: list
    source: str = "<text>"
    line: int = 0
    attributes: dict = field(default_factory=dict, repr=False)
    every: list = field(default_factory=list, repr=False)
    groups: list = field(default_factory=list, repr=False)

    @property
    def name(self):
        return self.args[0] if self.args else ""

    def all(self, kind):
        return [g for g in self.groups if g.kind == kind]

    def first(self, kind, name=None):
        """The first child group of this kind (and name), or None."""
        for group in self.groups:
            if group.kind == kind and (name is None or group.name == name):
                return group
        return None

    def get(self, key, default=None):
        return self.attributes.get(key, default)

    def number(self, key):
        """A simple attribute as a float; a missing or non-numeric one raises LibertyError."""
        value = self.attributes.get(key)
        if value is None:
            raise LibertyError(f"{self.where()}: {self.label()} has no {key}")
        try:
            return float(value)
        except (TypeError, ValueError):
            raise LibertyError(f"{self.where()}: {key} of {self.label()} is not a number: {value!r}") from None

    def cell(self, name):
        found = self.first("cell", name)
        if found is None:
            raise LibertyError(f"{self.source}: no cell {name}")
        return found

    def label(self):
        return f"{self.kind} ({self.name})" if self.name else f"{self.kind} ()"

    def where(self):
        return f"{self.source}, line {self.line}"


@dataclass(frozen=True)
class Token:
    kind: str
    text: str
    line: int


def _tokens(text, source):
    tokens = []
    line = 1
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            raise LibertyError(f"{source}, line {line}: unexpected character {text[position]!r}")
        kind = match.lastgroup
        position = match.end()
        if kind in ("newline", "continuation"):
            line += 1
        elif kind == "comment":
            end = text.find("*/", position)
            if end < 0:
                raise LibertyError(f"{source}, line {line}: unterminated comment")
            line += text.count("\n", position, end)
            position = end + 2
        elif kind == "string":
            start = line
            value, position, line = _string(text, position, line, source)
            tokens.append(Token("string", value, start))
        elif kind == "punctuation":
            tokens.append(Token(match.group(), match.group(), line))
        elif kind == "word":
            tokens.append(Token("word", match.group(), line))
    return tokens


def _string(text, position, line, source):
    """Read a quoted string from just past its opening quote; a backslash before a newline continues it."""
    start = line
    index = position
    while True:
        if index >= len(text) or text[index] == "\n":
            raise LibertyError(f"{source}, line {start}: unterminated string")
        if text[index] == "\\" and index + 1 < len(text):
            if text[index + 1] == "\n":
                line += 1
            elif text.startswith("\r\n", index + 1):
                line += 1
                index += 1
            index += 2
            continue
        if text[index] == '"':
            break
        index += 1
    raw = text[position:index]
    value = ESCAPE.sub(lambda m: m.group(1) if m.group(1) in '"\\' else "", raw)
    return value, index + 1, line


class _Parser:
    def __init__(self, tokens, source):
        self.tokens = tokens
        self.source = source
        self.index = 0

    def peek(self):
        return self.tokens[self.index] if self.index < len(self.tokens) else None

    def take(self):
        token = self.peek()
        self.index += 1
        return token

    def fail(self, line, message):
        raise LibertyError(f"{self.source}, line {line}: {message}")

    def body(self, group, opened=None):
        while True:
            token = self.take()
            if token is None:
                if opened is not None:
                    self.fail(opened.line, f"{opened.label()} is not closed: unbalanced braces")
                return
            if token.kind == "}":
                if opened is None:
                    self.fail(token.line, "unbalanced braces: } without a group")
                return
            if token.kind == ";":
                continue
            if token.kind != "word":
                self.fail(token.line, f"expected an attribute or group name, found {token.text!r}")
            self.statement(group, token)

    def statement(self, group, key):
        following = self.take()
        if following is None:
            self.fail(key.line, f"{key.text} ends the file")
        if following.kind == ":":
            value = self.simple_value(key)
            self.end(key, value[-1])
            text = " ".join(t.text for t in value)
            group.attributes[key.text] = text
            group.every.append((key.text, text))
        elif following.kind == "(":
            args, closing = self.arguments(key)
            after = self.peek()
            if after is not None and after.kind == "{":
                self.take()
                child = Group(key.text, args, self.source, key.line)
                self.body(child, child)
                group.groups.append(child)
            else:
                self.end(key, closing)
                group.attributes[key.text] = args
                group.every.append((key.text, args))
        else:
            self.fail(following.line, f"expected : or ( after {key.text}, found {following.text!r}")

    def simple_value(self, key):
        value = []
        while True:
            token = self.peek()
            if token is None or token.kind not in ("word", "string") or (value and token.line != value[-1].line):
                break
            value.append(self.take())
        if not value:
            self.fail(key.line, f"attribute {key.text} has no value")
        return value

    def arguments(self, key):
        args = []
        current = []
        glued = False
        while True:
            token = self.take()
            if token is None:
                self.fail(key.line, f"( after {key.text} is not closed")
            if token.kind in ("word", "string"):
                if glued:
                    current[-1] += token.text
                else:
                    current.append(token.text)
                glued = False
            # keep a bus range such as A[9:0] in one argument
            elif token.kind == ":" and current and not glued:
                current[-1] += ":"
                glued = True
            elif token.kind == ",":
                args.append(" ".join(current))
                current = []
            elif token.kind == ")":
                if current or args:
                    args.append(" ".join(current))
                return args, token
            else:
                self.fail(token.line, f"unexpected {token.text!r} in the arguments of {key.text}")

    def end(self, key, last):
        """Take the semicolon after an attribute; a line break may stand in for it."""
        token = self.peek()
        if token is not None and token.kind == ";":
            self.take()
        elif token is not None and token.line == last.line and token.kind != "}":
            self.fail(token.line, f"expected ; after {key.text}, found {token.text!r}")


def parse(text, source="<text>"):
    """The one top-level group of a Liberty text, usually library (...)."""
    tokens = _tokens(text, source)
    if not tokens:
        raise LibertyError(f"{source}, line 1: empty Liberty file")
    root = Group("", [], source, 0)
    _Parser(tokens, source).body(root)
    if root.attributes or len(root.groups) != 1:
        found = f"{len(root.groups)} groups and {len(root.attributes)} attributes"
        line = root.groups[1].line if len(root.groups) > 1 else 1
        raise LibertyError(f"{source}, line {line}: expected one top-level group, found {found}")
    return root.groups[0]


def read(path):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"cannot read {path}: {error}") from error
    return parse(text, str(path))


# units

@dataclass(frozen=True)
class Units:
    """SI value of one library unit of each kind."""
    time: float
    capacitance: float
    voltage: float
    leakage_power: float
    energy: float


def _scale(text, base, key, library):
    match = UNIT.match(text) if isinstance(text, str) else None
    prefix = match.group(2)[:-len(base)] if match and match.group(2).lower().endswith(base.lower()) else None
    if prefix not in PREFIXES:
        raise LibertyError(f"{library.where()}: unknown {key} {text!r}")
    return float(match.group(1)) * PREFIXES[prefix]


def library_units(library):
    def unit(key, base):
        if key not in library.attributes:
            raise LibertyError(f"{library.where()}: {library.label()} states no {key}")
        return _scale(library.attributes[key], base, key, library)

    # read the load unit from its complex attribute, such as (1, pf)
    load = library.get("capacitive_load_unit")
    if load is None:
        raise LibertyError(f"{library.where()}: {library.label()} states no capacitive_load_unit")
    if not isinstance(load, list) or len(load) != 2:
        raise LibertyError(f"{library.where()}: unknown capacitive_load_unit {load!r}")
    if load[1].strip().lower() not in ("ff", "pf"):
        raise LibertyError(f"{library.where()}: unknown capacitive_load_unit {load!r}")
    capacitance = _scale(f"{load[0]}{load[1].strip().lower()}", "f", "capacitive_load_unit", library)
    voltage = unit("voltage_unit", "V")
    return Units(
        time=unit("time_unit", "s"),
        capacitance=capacitance,
        voltage=voltage,
        leakage_power=unit("leakage_power_unit", "W"),
        energy=capacitance * voltage ** 2,
    )


# tables

def _numbers(text, group, what):
    try:
        return [float(v) for v in text.split(",") if v.strip()]
    except ValueError:
        raise LibertyError(f"{group.where()}: {what} of {group.kind} holds a value that is not a number") from None


def _axis(index, group, key):
    if not isinstance(index, list) or len(index) != 1:
        raise LibertyError(f"{group.where()}: {key} of {group.kind} is not one quoted list")
    values = _numbers(index[0], group, key)
    if not values or any(b <= a for a, b in zip(values, values[1:])):
        raise LibertyError(f"{group.where()}: {key} of {group.kind} is empty or not rising")
    return tuple(values)


def _position(index, x):
    """Segment of the axis for x and the fraction along it; outside the grid the end segment extends."""
    if len(index) == 1:
        return 0, 0.0
    segment = min(max(bisect.bisect_right(index, x) - 1, 0), len(index) - 2)
    return segment, (x - index[segment]) / (index[segment + 1] - index[segment])


def _blend(values, positions):
    if not positions:
        return values
    (segment, fraction), rest = positions[0], positions[1:]
    low = _blend(values[segment], rest)
    if fraction == 0.0:
        return low
    # return a grid entry itself at the last index, rather than low plus the whole step
    if fraction == 1.0:
        return _blend(values[segment + 1], rest)
    return low + fraction * (_blend(values[segment + 1], rest) - low)


class Table:
    """A lookup table, each axis known by its meaning: slew, load or else its Liberty variable."""

    def __init__(self, group, library):
        self.group = group
        self.kind = group.kind
        self.axes = []

        # take each axis from the template, unless the table states its own index
        if group.name != "scalar":
            template = library.first("lu_table_template", group.name) or library.first("power_lut_template",
                                                                                       group.name)
            if template is None:
                raise LibertyError(f"{group.where()}: {group.kind} names no template of the library: {group.name!r}")
            if "variable_3" in template.attributes:
                raise LibertyError(f"{group.where()}: template {group.name} has three axes, which are not read")
            for number in (1, 2):
                variable = template.get(f"variable_{number}")
                index = group.get(f"index_{number}", template.get(f"index_{number}"))
                if variable is None:
                    if f"index_{number}" in group.attributes:
                        raise LibertyError(f"{group.where()}: {group.kind} has index_{number} beyond its template")
                    continue
                if index is None:
                    raise LibertyError(f"{group.where()}: {group.kind} has no index_{number}")
                self.axes.append((AXIS_MEANINGS.get(variable, variable), _axis(index, group, f"index_{number}")))

        # check the values against the index sizes
        rows = group.get("values")
        if not isinstance(rows, list) or not rows:
            raise LibertyError(f"{group.where()}: {group.kind} has no values")
        sizes = [len(index) for _, index in self.axes]
        if len(sizes) == 2:
            self.values = [_numbers(row, group, "values") for row in rows]
            if len(self.values) != sizes[0] or any(len(row) != sizes[1] for row in self.values):
                found = "x".join(str(len(row)) for row in self.values)
                raise LibertyError(f"{group.where()}: values of {group.kind} do not fit its {sizes[0]}x{sizes[1]} "
                                   f"index (rows of {found})")
        else:
            flat = [v for row in rows for v in _numbers(row, group, "values")]
            if len(flat) != (sizes[0] if sizes else 1):
                raise LibertyError(f"{group.where()}: {group.kind} holds {len(flat)} values for "
                                   f"{sizes[0] if sizes else 1} index entries")
            self.values = flat if sizes else flat[0]

    @property
    def meanings(self):
        return [meaning for meaning, _ in self.axes]

    def _points(self, point):
        unknown = set(point) - set(self.meanings) - {"slew", "load"}
        if unknown:
            raise LibertyError(f"{self.group.where()}: {self.kind} has no axis {', '.join(sorted(unknown))}")
        missing = [m for m in self.meanings if m not in point]
        if missing:
            raise LibertyError(f"{self.group.where()}: {self.kind} needs a value for {', '.join(missing)}")
        return [(index, float(point[meaning])) for meaning, index in self.axes]

    def at(self, **point):
        """Bilinear interpolation in the library's units, extrapolated linearly outside the grid.

        A value given for an axis the table does not have (load, on a table of slew alone) is ignored.
        """
        return _blend(self.values, [_position(index, x) for index, x in self._points(point)])

    def covers(self, **point):
        return all(index[0] <= x <= index[-1] for index, x in self._points(point))
