import re
from dataclasses import dataclass, field
from pathlib import Path


class LibertyError(Exception):
    pass


@dataclass
class Attribute:
    name: str
    value: object  # str for a simple attribute, list of str for a complex one
    line: int
    lines: list = field(default_factory=list)  # the line of each argument of a complex attribute


@dataclass
class Group:
    kind: str
    args: list
    path: str
    line: int
    attributes: list = field(default_factory=list)
    groups: list = field(default_factory=list)
    parent: object = field(default=None, repr=False)

    @property
    def name(self):
        return self.args[0] if self.args else ""

    def attribute(self, name):
        found = [attribute for attribute in self.attributes if attribute.name == name]
        return found[-1] if found else None

    def get(self, name, default=None):
        found = self.attribute(name)
        return default if found is None else found.value

    def all(self, *kinds):
        return [group for group in self.groups if group.kind in kinds]

    def where(self, line=None):
        return f"{self.path}:{self.line if line is None else line}"

    def error(self, text, line=None):
        return LibertyError(f"{self.where(line)}: {text}")

    def library(self):
        group = self
        while group.parent is not None:
            group = group.parent
        return group


@dataclass
class Token:
    text: str
    line: int
    quoted: bool = False


# parents a known group may have, since one found elsewhere most often follows a missing '}'
PARENTS = {
    "library": {"file"},
    "cell": {"library"},
    "pin": {"cell", "bus", "bundle", "test_cell"},
    "bus": {"cell"},
    "bundle": {"cell"},
    "pg_pin": {"cell"},
    "statetable": {"cell", "test_cell"},
    "ff": {"cell", "test_cell"},
    "latch": {"cell", "test_cell"},
    "leakage_power": {"cell"},
    "timing": {"pin", "bus", "bundle"},
    "internal_power": {"pin", "bus", "bundle"},
    "lu_table_template": {"library"},
    "power_lut_template": {"library"},
    "operating_conditions": {"library"},
    **dict.fromkeys(["cell_rise", "cell_fall", "rise_transition", "fall_transition",
                     "rise_constraint", "fall_constraint"], {"timing"}),
    **dict.fromkeys(["rise_power", "fall_power", "power"], {"internal_power"}),
}

_SPACE = re.compile(r"[ \t\r\f]+|\\[ \t\r]*\n|\n")
_WORD = re.compile(r"[^\s(){}:;,\"\\]+")


def tokens(text, path):
    found = []
    at, line = 0, 1
    while at < len(text):
        space = _SPACE.match(text, at)
        if space:
            line += space[0].count("\n")
            at = space.end()
            continue
        if text.startswith("/*", at):
            end = text.find("*/", at + 2)
            if end < 0:
                raise LibertyError(f"{path}:{line}: comment is not closed")
            line += text.count("\n", at, end)
            at = end + 2
            continue
        if text[at] == '"':
            end = at + 1
            while end < len(text) and text[end] != '"':
                end += 2 if text[end] == "\\" else 1
            if end >= len(text):
                raise LibertyError(f"{path}:{line}: string is not closed")
            raw = text[at + 1:end]
            found.append(Token(raw, line, quoted=True))
            line += raw.count("\n")
            at = end + 1
            continue
        if text[at] in "(){}:;,":
            found.append(Token(text[at], line))
            at += 1
            continue
        word = _WORD.match(text, at)
        if not word:
            raise LibertyError(f"{path}:{line}: unexpected {text[at]!r}")
        found.append(Token(word[0], line))
        at = word.end()
    return found


def is_mark(token, mark):
    return token is not None and not token.quoted and token.text == mark


def parse(text, path):
    """The top group of the text (normally one library group)."""
    stream = tokens(text, path)
    top = Group("file", [], str(path), 1)
    group, at = top, 0

    def peek(offset=0):
        return stream[at + offset] if at + offset < len(stream) else None

    while at < len(stream):
        token = stream[at]
        if is_mark(token, ";"):
            at += 1
            continue
        if is_mark(token, "}"):
            if group is top:
                raise LibertyError(f"{path}:{token.line}: '}}' closes no group")
            group = group.parent
            at += 1
            continue
        if token.quoted or token.text in "(){}:;,":
            raise LibertyError(f"{path}:{token.line}: expected an attribute or a group, found {token.text!r}")
        name, line = token.text, token.line
        at += 1
        if is_mark(peek(), ":"):
            at += 1
            words = []
            while peek() is not None and not is_mark(peek(), ";") and not is_mark(peek(), "}") and (not words or peek().line == line):
                if not peek().quoted and peek().text in "(){}:,":
                    raise LibertyError(f"{path}:{peek().line}: unexpected {peek().text!r} in the value of {name}")
                words.append(peek().text)
                at += 1
            if not words:
                raise LibertyError(f"{path}:{line}: attribute {name} has no value")
            group.attributes.append(Attribute(name, " ".join(words), line))
            continue
        if not is_mark(peek(), "("):
            raise LibertyError(f"{path}:{line}: expected ':' or '(' after {name}")
        at += 1
        args, lines = [], []
        while not is_mark(peek(), ")"):
            if peek() is None:
                raise LibertyError(f"{path}:{line}: '(' after {name} is not closed")
            if is_mark(peek(), ","):
                at += 1
                continue
            if not peek().quoted and peek().text in "(){}:;":
                raise LibertyError(f"{path}:{peek().line}: unexpected {peek().text!r} in the arguments of {name}")
            args.append(peek().text)
            lines.append(peek().line)
            at += 1
        at += 1
        if is_mark(peek(), "{"):
            at += 1
            if name in PARENTS and group.kind not in PARENTS[name]:
                raise LibertyError(f"{path}:{line}: {name} ({', '.join(args)}) cannot lie inside {group.kind} ({', '.join(group.args)}), "
                                   f"so the group opened at line {group.line} may lack its '}}'")
            child = Group(name, args, str(path), line, parent=group)
            group.groups.append(child)
            group = child
        else:
            group.attributes.append(Attribute(name, args, line, lines))
    if group is not top:
        raise LibertyError(f"{path}:{group.line}: group {group.kind} ({', '.join(group.args)}) is not closed")
    return top


def read(path):
    """The library group of a Liberty file, with every table's shape checked."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise LibertyError(f"{path}: no such Liberty file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"{path}: cannot be read ({error})") from None
    top = parse(text, path)
    libraries = top.all("library")
    if len(libraries) != 1 or top.attributes or len(top.groups) != 1:
        raise LibertyError(f"{path}: holds {len(libraries)} library groups and {len(top.groups) - len(libraries)} others, not one library")
    library = libraries[0]
    library.parent = None
    check_tables(library)
    return library


# tables

@dataclass
class Table:
    group: Group
    variables: list
    indices: list  # list of lists of float, one per variable
    values: list  # nested lists of float, one level per variable

    def entry(self, *at):
        value = self.values
        for index in at:
            value = value[index]
        return value


def numbers(text, group, line):
    words = [word for word in re.split(r"[,\s\\]+", text) if word]
    try:
        return [float(word) for word in words]
    except ValueError:
        raise group.error(f"{group.kind} holds something that is not a number: {text.strip()!r}", line) from None


def template_of(group):
    library = group.library()
    name = group.name
    for template in library.groups:
        if template.kind.endswith("_template") and template.name == name:
            return template
    return None


def table(group):
    """The lookup table of a group that holds values, with its axes from the group or its template."""
    values = group.attribute("values")
    if values is None or not isinstance(values.value, list):
        raise group.error(f"{group.kind} has no values")
    template = template_of(group)
    if template is None and group.name != "scalar":
        raise group.error(f"{group.kind} names template {group.name!r}, which the library does not define")
    variables, indices = [], []
    for dimension in (1, 2, 3):
        variable = template.get(f"variable_{dimension}") if template else None
        index = group.attribute(f"index_{dimension}") or (template.attribute(f"index_{dimension}") if template else None)
        if variable is None and index is None:
            break
        if variable is None or index is None:
            raise group.error(f"{group.kind} has index_{dimension} or variable_{dimension} of template {group.name!r} alone")
        variables.append(variable)
        indices.append(numbers(" ".join(index.value), group, index.line))
    rows = [numbers(row, group, line) for line, row in zip(values.lines, values.value)]
    if not indices:
        if sum(map(len, rows)) != 1:
            raise group.error(f"{group.kind} of template {group.name!r} must hold one value", values.line)
        return Table(group, [], [], rows[0][0])
    width = len(indices[-1])
    count = 1
    for index in indices[:-1]:
        count *= len(index)
    if len(rows) != count:
        raise group.error(f"{group.kind} has {len(rows)} rows of values, and its index gives {count}", values.line)
    for line, row in zip(values.lines, rows):
        if len(row) != width:
            raise group.error(f"a values row of {group.kind} holds {len(row)} numbers, and its last index has {width}", line)
    flat = [value for row in rows for value in row]
    return Table(group, variables, indices, nest(flat, [len(index) for index in indices]))


def nest(flat, shape):
    if len(shape) == 1:
        return flat
    size = len(flat) // shape[0]
    return [nest(flat[at:at + size], shape[1:]) for at in range(0, len(flat), size)]


def groups_below(group):
    for child in group.groups:
        yield child
        yield from groups_below(child)


def check_tables(library):
    for group in groups_below(library):
        if group.attribute("values") is not None and not group.kind.endswith("_template"):
            table(group)


# the entry that the models and the comparison take

SLEW = "input_net_transition"
LOAD = "total_output_net_capacitance"
SLEW_INDEX = 3
LOAD_INDEX = 3
NANOSECONDS = {"1ps": 1e-3, "10ps": 1e-2, "100ps": 0.1, "1ns": 1.0, "10ns": 10.0, "100ns": 100.0}


def middle_entry(table_group):
    """The entry at the 4th slew and the 4th load of a table over both."""
    found = table(table_group)
    variables = [variable.strip('"') for variable in found.variables]
    if not {SLEW, LOAD} <= set(variables) and not {"input_transition_time", LOAD} <= set(variables):
        raise table_group.error(f"{table_group.kind} is not indexed by slew and load")
    at = [LOAD_INDEX if variable == LOAD else SLEW_INDEX for variable in variables]
    for index, place in zip(found.indices, at):
        if place >= len(index):
            raise table_group.error(f"{table_group.kind} has {len(index)} points on an axis, and the entry taken is "
                                    f"at slew index {SLEW_INDEX + 1}, load index {LOAD_INDEX + 1}")
    return found.entry(*at)


def time_ns(library):
    unit = library.get("time_unit")
    if unit is None:
        raise library.error("the library has no time_unit")
    if unit not in NANOSECONDS:
        raise library.error(f"time_unit {unit!r} is not one of {', '.join(NANOSECONDS)}", library.attribute("time_unit").line)
    return NANOSECONDS[unit]
