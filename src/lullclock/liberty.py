"""Liberty reader and writer"""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path


class LibertyError(ValueError):
    """A Liberty file that can't be read, or a figure that can't be written"""


# Reader

@dataclass
class Group:
    """One Liberty group: its kind, its arguments, attributes and subgroups in file order"""

    kind: str
    names: tuple
    attributes: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def find(self, kind, name=None):
        return [group for group in self.groups
                if group.kind == kind and (name is None or (group.names and group.names[0] == name))]

    def one(self, kind, name=None):
        found = self.find(kind, name)
        if len(found) != 1:
            label = f"{kind} ({name})" if name else kind
            raise LibertyError(f"{self.kind} {' '.join(self.names)}: {len(found)} groups {label}, not one")
        return found[0]

    def timing(self, kind):
        """The one timing group of a pin with this timing_type"""
        found = [group for group in self.find("timing") if group.attributes.get("timing_type") == kind]
        if len(found) != 1:
            raise LibertyError(f"{self.kind} {' '.join(self.names)}: {len(found)} {kind} arcs, not one")
        return found[0]

    def number(self, key):
        if key not in self.attributes:
            raise LibertyError(f"{self.kind} {' '.join(self.names)} has no {key}")
        try:
            return float(self.attributes[key])
        except ValueError:
            raise LibertyError(f"{self.kind} {' '.join(self.names)}: {key} is "
                               f"{self.attributes[key]!r}, not a number") from None


TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}();:,])|(\\\n)|([^\s{}();:,"]+))', re.DOTALL)


def tokens(text, source):
    position, line = 0, 1
    while True:
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            rest = text[position:].strip()
            if rest:
                raise LibertyError(f"{source}:{line}: can't read {rest[:20]!r}")
            return
        line += text.count("\n", position, match.end())
        position = match.end()
        comment, string, mark, _, word = match.groups()
        if comment is None and (string or mark or word):
            yield (string[1:-1] if string else mark or word), line, bool(string)


def parse(text, source="liberty"):
    """The top group of a Liberty text"""
    stream = list(tokens(text, source))
    index = 0

    def take(expected=None):
        nonlocal index
        if index >= len(stream):
            raise LibertyError(f"{source}: ends inside a group")
        value, line, quoted = stream[index]
        if expected is not None and (value != expected or quoted):
            raise LibertyError(f"{source}:{line}: expected {expected!r}, found {value!r}")
        index += 1
        return value, line, quoted

    def arguments():
        found = []
        take("(")
        while True:
            value, line, quoted = take()
            if value == ")" and not quoted:
                return tuple(found)
            if value == "," and not quoted:
                continue
            found.append(value)

    def group(kind, names):
        found = Group(kind, names)
        while True:
            value, line, quoted = take()
            if value == "}" and not quoted:
                return found
            name = value
            following, _, _ = stream[index] if index < len(stream) else (None, line, False)
            if following == ":":
                take(":")
                parts = []
                while True:
                    part, _, part_quoted = take()
                    if part == ";" and not part_quoted:
                        break
                    parts.append(part)
                    if index < len(stream) and stream[index][0] in ("}",) and not stream[index][2]:
                        break
                found.attributes[name] = " ".join(parts)
            elif following == "(":
                values = arguments()
                if index < len(stream) and stream[index][0] == "{" and not stream[index][2]:
                    take("{")
                    found.groups.append(group(name, values))
                else:
                    if index < len(stream) and stream[index][0] == ";":
                        take(";")
                    found.complex.setdefault(name, []).append(values)
            else:
                raise LibertyError(f"{source}:{line}: can't read {name!r}")

    kind, _, _ = take()
    names = arguments()
    take("{")
    top = group(kind, names)
    if index != len(stream):
        raise LibertyError(f"{source}:{stream[index][1]}: text after the library's end")
    return top


def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise LibertyError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"{path}: can't read: {error}") from None
    return parse(text, str(path))


def numbers(words, where):
    try:
        return [float(value) for value in ",".join(words).replace(" ", ",").split(",") if value]
    except ValueError:
        raise LibertyError(f"{where}: unreadable numbers {' '.join(words)!r}") from None


def table(group):
    """Index lists and value rows of a table group"""
    where = f"{group.kind} ({' '.join(group.names)})"
    indices = [numbers(group.complex[key][0], where) for key in ("index_1", "index_2") if key in group.complex]
    if "values" not in group.complex:
        raise LibertyError(f"{where} has no values")
    rows = [numbers([row], where) for row in group.complex["values"][0]]
    if len(indices) == 2:
        if len(rows) != len(indices[0]) or any(len(row) != len(indices[1]) for row in rows):
            raise LibertyError(f"{where}: values are not {len(indices[0])} by {len(indices[1])}")
    elif len(indices) == 1:
        rows = [value for row in rows for value in row]
        if len(rows) != len(indices[0]):
            raise LibertyError(f"{where}: {len(rows)} values for {len(indices[0])} index points")
    return indices, rows


# Writer

# Bounds on written figures, in the library's units (ns, pF, pJ, nW)
BOUNDS = {
    "delay": (0.0, 20.0),
    "gate_delay": (-20.0, 20.0),  # a slow input on a light load can switch the output before its own 50%
    "slew": (0.0, 20.0),
    "constraint": (-10.0, 10.0),
    "pulse": (0.0, 20.0),
    "capacitance": (0.0, 0.1),
    "load": (0.0, 10.0),  # an output's max_capacitance, where "capacitance" is an input's
    "energy": (-1.0, 1.0),
    "leakage": (0.0, 10000.0),
    "index": (0.0, 20.0),
}

# Kinds whose lower bound is open: zero itself is refused
OPEN_BELOW = {"delay", "slew", "pulse", "capacitance", "load", "leakage", "index"}


def checked(kind, value, where):
    """A figure within its kind's bounds, refusing anything else"""
    low, high = BOUNDS[kind]
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LibertyError(f"{where}: {kind} {value!r} is not a finite number")
    below = value <= low if kind in OPEN_BELOW else value < low
    if below or value > high:
        raise LibertyError(f"{where}: {kind} {value:.6g} is outside "
                           f"{'(' if kind in OPEN_BELOW else '['}{low:g}, {high:g}]")
    return value


def figure(value):
    return f"{value:.7g}"


def quoted_list(kind, values, where):
    return '"' + ", ".join(figure(checked(kind, value, where)) for value in values) + '"'


def index_lines(name, kind, values, where, indent):
    values = list(values)
    if any(b <= a for a, b in zip(values, values[1:])):
        raise LibertyError(f"{where}: {name} is not strictly increasing")
    return [f"{indent}{name} ({quoted_list(kind, values, where)});"]


def table_lines(group, template, kind, index_1, values, where, indent, index_2=None):
    """A 1-D or 2-D table group with checked indices and values"""
    lines = [f'{indent}{group} ("{template}") {{']
    lines += index_lines("index_1", "index", index_1, where, indent + "  ")
    if index_2 is None:
        if len(values) != len(index_1):
            raise LibertyError(f"{where}: {len(values)} values for {len(index_1)} index points")
        lines.append(f"{indent}  values ({quoted_list(kind, values, where)});")
    else:
        lines += index_lines("index_2", "index", index_2, where, indent + "  ")
        if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
            raise LibertyError(f"{where}: values are not {len(index_1)} by {len(index_2)}")
        rows = [quoted_list(kind, row, where) for row in values]
        lines.append(f"{indent}  values ({(', ' + chr(92) + chr(10) + indent + '          ').join(rows)});")
    return lines + [f"{indent}}}"]
