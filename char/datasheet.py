import argparse
import csv
import fnmatch
import os
import re
import sys
import tempfile
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import libparse, logic
from .libparse import LibertyError

COMMAND = "make datasheets (python3 -m char.datasheet)"
SVG_LIMIT = 100_000
SVG_SCALE = 40
CLOCKS = ("CLK", "FCLK")
SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
HVT_PFET = "sky130_fd_pr__pfet_01v8_hvt"

# drawing order, bottom first
LAYERS = [
    ("nwell", (64, 20), {"fill": "none", "stroke": "#7a5a00", "stroke-width": "2", "stroke-dasharray": "8,4"}),
    ("diff", (65, 20), {"fill": "#3a9a3a", "fill-opacity": "0.55"}),
    ("tap", (65, 44), {"fill": "#1f6f6f", "fill-opacity": "0.55"}),
    ("poly", (66, 20), {"fill": "#c83232", "fill-opacity": "0.6"}),
    ("licon", (66, 44), {"fill": "#202020"}),
    ("li1", (67, 20), {"fill": "#3c64c8", "fill-opacity": "0.4"}),
    ("mcon", (67, 44), {"fill": "#5a2a8a"}),
    ("met1", (68, 20), {"fill": "#a050d0", "fill-opacity": "0.35"}),
]
LABEL_LAYER = (255, 0)
LEGEND = ("N-well dashed, diffusion green, tap teal, poly red, licon black, li1 blue, mcon dark purple, "
          "met1 light purple")

STATUS_WORDS = ("met", "missed", "not measured")
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


class DatasheetError(ValueError):
    pass


def fail(text):
    raise DatasheetError(text)


# inputs

def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        fail(f"{path}: no such file")
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        fail(f"{path}: cannot be read ({error})")


def configuration(path, root):
    """A signoff configuration with its included files, lists of tables joined."""
    found = {}

    def merge(table):
        for key, value in table.items():
            if key == "include":
                continue
            if isinstance(value, list) and isinstance(found.get(key), list):
                found[key] = found[key] + value
            elif isinstance(value, dict) and isinstance(found.get(key), dict):
                found[key] = {**found[key], **value}
            else:
                found[key] = value

    def load(file, seen):
        if file in seen:
            fail(f"{file} includes itself")
        table = read_toml(file)
        includes = table.get("include", [])
        for included in [includes] if isinstance(includes, str) else includes:
            load(Path(root) / included, seen | {file})
        merge(table)

    load(Path(path), frozenset())
    found.setdefault("name", Path(path).stem)
    return found


@dataclass
class Pending:
    rows: list  # (key pattern, reason)

    def reason(self, key):
        for pattern, reason in self.rows:
            if pattern == key:
                return reason
        for pattern, reason in self.rows:
            if fnmatch.fnmatchcase(key, pattern):
                return reason
        return None


def read_text(path, missing):
    """The text of a file; a missing file fails with the words given."""
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        fail(f"{path}: {missing}")
    except (OSError, UnicodeDecodeError) as error:
        fail(f"{path}: cannot be read ({error})")


def read_pending(path):
    text = read_text(path, "no such pending list")
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2 or parts[0].count(":") < 1:
            fail(f"{path}:{number}: a pending row is a key and a reason, found {line.strip()!r}")
        rows.append((parts[0], parts[1].strip()))
    return Pending(rows)


# signoff's specification table

@dataclass
class SpecRow:
    name: str
    figure: str
    unit: str
    about: str
    low: float = None
    high: float = None

    def limit(self):
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}"
        return f"at most {self.high:g}" if self.high is not None else f"at least {self.low:g}"

    def margin(self, value):
        bounds = []
        if self.high is not None:
            bounds.append(self.high - value)
        if self.low is not None:
            bounds.append(value - self.low)
        return min(bounds)


def spec_rows(config):
    found = []
    for row in config.get("spec", []):
        if "name" not in row or "figure" not in row:
            fail(f"a [[spec]] row lacks its name or figure: {row}")
        if "min" not in row and "max" not in row:
            fail(f"spec row {row['name']} has neither min nor max")
        found.append(SpecRow(row["name"], row["figure"], row.get("unit", ""), row.get("about", row["name"]),
                             row.get("min"), row.get("max")))
    return found


def table_cells(line):
    text = line.strip()
    if not (text.startswith("|") and text.endswith("|")):
        return None
    return [cell.strip() for cell in text[1:-1].split("|")]


def read_spec_table(path, rows):
    """Status of each spec row, from signoff's table.md, whose rows follow the configuration's order."""
    text = read_text(path, "no spec table; signoff run leaves it in the spec folder of its build")
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) < 2 or table_cells(lines[0]) != TABLE_HEADER:
        fail(f"{path}: the first line is not the header | {' | '.join(TABLE_HEADER)} |")
    if not re.fullmatch(r"\|(\s*:?-+:?\s*\|)+", lines[1].strip()):
        fail(f"{path}:2: the header's rule line is missing")
    body = lines[2:]
    if len(body) != len(rows):
        fail(f"{path}: holds {len(body)} rows and the configuration {len(rows)}, so the table is stale")
    status = {}
    for number, (line, row) in enumerate(zip(body, rows), 3):
        cells = table_cells(line)
        if cells is None or len(cells) != len(TABLE_HEADER):
            fail(f"{path}:{number}: cannot read {line.strip()!r}")
        about, limit, unit, word = cells[0], cells[1], cells[3], cells[7]
        # the table names a row by its about text alone, so the order is checked against the configuration
        if about != row.about or unit != row.unit or limit != row.limit():
            fail(f"{path}:{number}: row {about!r} ({limit}, {unit}) is not {row.name} ({row.limit()}, {row.unit}), "
                 f"so the table is stale")
        if word not in STATUS_WORDS:
            fail(f"{path}:{number}: status {word!r} of {row.name} is not one of {', '.join(STATUS_WORDS)}")
        status[row.name] = word
    return status


@dataclass
class Measured:
    value: float
    netlist: str


def read_values(path, rows, corners):
    """The worst value of each row at each corner, from signoff's values.csv."""
    by_name = {row.name: row for row in rows}
    text = read_text(path, "no values file beside the spec table")
    reader = csv.reader(text.splitlines())
    header = next(reader, None)
    if header != VALUES_HEADER:
        fail(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    found = {}
    for number, record in enumerate(reader, 2):
        if not record:
            continue
        if len(record) != len(VALUES_HEADER):
            fail(f"{path}:{number}: holds {len(record)} fields, not {len(VALUES_HEADER)}")
        name, where, value, unit, netlist = record
        if name not in by_name:
            fail(f"{path}:{number}: row {name} is not in the configuration")
        row = by_name[name]
        corner = where.split()[0] if where.split() else ""
        if corner not in corners:
            fail(f"{path}:{number}: {where!r} of {name} names no corner of the configuration")
        if unit != row.unit:
            fail(f"{path}:{number}: {name} is given in {unit!r}, and its row in {row.unit!r}")
        try:
            number_value = float(value)
        except ValueError:
            fail(f"{path}:{number}: value {value!r} of {name} is not a number")
        key = (name, corner)
        if key not in found or row.margin(number_value) < row.margin(found[key].value):
            found[key] = Measured(number_value, netlist)
    return found


# Liberty

@dataclass
class Arc:
    output: str
    related: str
    kind: str
    when: str
    sense: str
    delay: dict = field(default_factory=dict)  # edge of the output: ps
    energy: dict = field(default_factory=dict)  # edge of the output: fJ


def text_of(group, name, default=""):
    return str(group.get(name, default)).strip('"')


def float_of(group, name):
    value = group.get(name)
    try:
        return float(str(value).strip('"'))
    except (TypeError, ValueError):
        raise group.error(f"{group.kind} {group.name} has no number {name}") from None


def middle_point(table_group):
    found = libparse.table(table_group)
    variables = [variable.strip('"') for variable in found.variables]
    slew = next((index for variable, index in zip(variables, found.indices) if variable != libparse.LOAD), None)
    load = next((index for variable, index in zip(variables, found.indices) if variable == libparse.LOAD), None)
    if slew is None or load is None:
        raise table_group.error(f"{table_group.kind} is not indexed by slew and load")
    return libparse.middle_entry(table_group), slew[libparse.SLEW_INDEX], load[libparse.LOAD_INDEX]


@dataclass
class CornerCell:
    library: object
    cell: object
    pins: dict
    arcs: list
    leakage: list  # (state, nW)
    mean_leakage: float
    middle: tuple  # (slew ns, load pF)
    volts: float
    degrees: float


def arc_kind(dynamic, related, timing_type):
    if not dynamic:
        return "static"
    if timing_type == "combinational_rise":
        return "evaluate"
    if timing_type == "combinational_fall":
        return "precharge" if related == "CLK" else "ripple"
    return timing_type


def corner_cell(library, name, dynamic):
    cells = [cell for cell in library.all("cell") if cell.name == name]
    if not cells:
        fail(f"{library.path}: cell {name} is built but not in the Liberty")
    cell = cells[0]
    time = 1000.0 * libparse.time_ns(library)
    load_unit = library.get("capacitive_load_unit")
    if not isinstance(load_unit, list) or [word.strip('"').lower() for word in load_unit] not in (["1", "pf"], ["1.0", "pf"]):
        fail(f"{library.path}: capacitive_load_unit is not 1 pf, so capacitance and energy can't be read")
    leakage_scale = {"1nw": 1.0, "1pw": 1e-3, "1uw": 1e3}.get(text_of(library, "leakage_power_unit").lower())
    if leakage_scale is None:
        fail(f"{library.path}: leakage_power_unit is {text_of(library, 'leakage_power_unit') or 'missing'}")
    if dynamic and not cell.all("statetable"):
        fail(f"{cell.where()}: {name} has stacks in the cells file, and its Liberty has no statetable")
    pins = {pin.name: pin for pin in cell.all("pin")}
    arcs, middles = [], set()
    for pin in cell.all("pin"):
        timings, powers = {}, {}
        for timing in pin.all("timing"):
            key = (text_of(timing, "related_pin"), text_of(timing, "when"))
            timings.setdefault(key, []).append(timing)
        for power in pin.all("internal_power"):
            key = (text_of(power, "related_pin"), text_of(power, "when"))
            powers.setdefault(key, []).append(power)
        for key, groups in timings.items():
            # the characteriser writes timing and internal_power in the same order, one of each per arc
            if len(powers.get(key, [])) != len(groups):
                fail(f"{groups[0].where()}: {name} has {len(groups)} arcs from {key[0]} to {pin.name}"
                     f"{' when ' + key[1] if key[1] else ''} and {len(powers.get(key, []))} internal_power groups")
            for timing, power in zip(groups, powers[key]):
                related, when = key
                arc = Arc(pin.name, related, arc_kind(dynamic, related, text_of(timing, "timing_type", "combinational")),
                          when, text_of(timing, "timing_sense"))
                for edge in ("rise", "fall"):
                    delays = timing.all(f"cell_{edge}")
                    energies = power.all(f"{edge}_power")
                    if not delays:
                        continue
                    if not energies:
                        fail(f"{power.where()}: the {edge} arc from {related} to {pin.name} of {name} has no internal energy")
                    delay, slew, load = middle_point(delays[0])
                    energy, energy_slew, energy_load = middle_point(energies[0])
                    middles |= {(slew, load), (energy_slew, energy_load)}
                    arc.delay[edge] = delay * time
                    arc.energy[edge] = energy * 1000.0
                if not arc.delay:
                    fail(f"{timing.where()}: the arc from {related} to {pin.name} of {name} has no delay table")
                arcs.append(arc)
        for key in powers:
            if key not in timings:
                fail(f"{powers[key][0].where()}: {name} has internal energy from {key[0]} to {pin.name} and no arc")
    if not arcs:
        fail(f"{cell.where()}: {name} has no timing arc")
    if len(middles) != 1:
        fail(f"{cell.where()}: the tables of {name} have different middle points: "
             + ", ".join(f"{slew * 1000:.4g} ps and {load * 1000:.4g} fF" for slew, load in sorted(middles)))
    states = [(text_of(group, "when"), float_of(group, "value") * leakage_scale) for group in cell.all("leakage_power")]
    if not states:
        fail(f"{cell.where()}: {name} has no leakage state")
    return CornerCell(library, cell, pins, arcs, states, float_of(cell, "cell_leakage_power") * leakage_scale,
                      middles.pop(), float_of(library, "nom_voltage"), float_of(library, "nom_temperature"))


def arc_key(arc):
    return (arc.output, arc.related, arc.kind, arc.when, arc.sense)


def paired_arcs(corners):
    """The arcs of the first corner, each with the same arc at every corner."""
    names = list(corners)
    found = []
    lists = {corner: [arc_key(arc) for arc in corners[corner].arcs] for corner in names}
    first = lists[names[0]]
    for corner in names[1:]:
        if sorted(lists[corner]) != sorted(first):
            missing = set(first) ^ set(lists[corner])
            fail(f"the arcs of {corners[corner].cell.name} differ between {names[0]} and {corner}: {sorted(missing)}")
    for index, arc in enumerate(corners[names[0]].arcs):
        ordinal = first[:index].count(arc_key(arc))
        same = {}
        for corner in names:
            matches = [other for other in corners[corner].arcs if arc_key(other) == arc_key(arc)]
            same[corner] = matches[ordinal]
        found.append(same)
    return found


def leakage_extremes(states):
    """(least, greatest) as (state, nW); the first state found wins a tie."""
    least = greatest = states[0]
    for state in states[1:]:
        if state[1] < least[1]:
            least = state
        if state[1] > greatest[1]:
            greatest = state
    return least, greatest


# layout views

def lef_macro(path, name):
    text = read_text(path, "no such LEF")
    macro = re.search(rf"^MACRO\s+{re.escape(name)}\s*$(.*?)^END\s+{re.escape(name)}\s*$", text, re.MULTILINE | re.DOTALL)
    if not macro:
        fail(f"{path}: no MACRO {name}")
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", macro[1], re.MULTILINE)
    if not size:
        fail(f"{path}: MACRO {name} gives no SIZE")
    pins = {}
    for pin in re.finditer(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", macro[1], re.MULTILINE | re.DOTALL):
        direction = re.search(r"DIRECTION\s+(\w+)", pin[2])
        use = re.search(r"USE\s+(\w+)", pin[2])
        pins[pin[1]] = ((direction[1] if direction else "").lower(), (use[1] if use else "SIGNAL").lower())
    return float(size[1]), float(size[2]), pins


@dataclass
class Device:
    name: str
    model: str
    nets: list
    width: float
    length: float


def read_cdl(path, name):
    """(description, ports, devices, reasons) of one subcircuit; reasons are comment lines '* WORD XNAME: text'."""
    raw = read_text(path, "no such netlist").splitlines()
    lines = []
    for line in raw:
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    description, ports, devices, reasons, inside = "", None, [], [], False
    for line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0].upper()
        if line.startswith("*"):
            comment = line.lstrip("*").strip()
            reason = re.fullmatch(r"(\w+)\s+(X\w+)\s*:\s*(\S.*)", comment)
            if reason:
                reasons.append((reason[1], reason[2], reason[3].strip()))
            elif not description and comment.startswith(name + " "):
                description = comment[len(name):].strip()
            continue
        if head == ".SUBCKT" and len(words) > 1 and words[1] == name:
            ports, inside = words[2:], True
        elif head == ".ENDS":
            inside = False
        elif inside and head[0] in "XM":
            positional = [word for word in words[1:] if "=" not in word]
            params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            if len(positional) < 5:
                fail(f"{path}: device {words[0]} has too few nets")
            try:
                width, length = float(params["w"]), float(params["l"])
            except (KeyError, ValueError):
                fail(f"{path}: device {words[0]} has no w and l")
            devices.append(Device(words[0], positional[-1], positional[:-1], width, length))
    if ports is None:
        fail(f"{path}: no .SUBCKT {name}")
    if not devices:
        fail(f"{path}: {name} holds no device")
    names = {device.name for device in devices}
    for word, device, _ in reasons:
        if device not in names:
            fail(f"{path}: the reason for {word} {device} names a device that {name} does not hold")
    for device in devices:
        if "pfet" in device.model and device.model != HVT_PFET:
            short = device.model.split("__")[-1]
            if not any(word == short and named == device.name for word, named, _ in reasons):
                fail(f"{path}: {device.name} is a {short} with no written reason; "
                     f"add a comment line '* {short} {device.name}: reason'")
    return description, ports, devices, reasons


def svg_size_ok(text):
    return len(text.encode()) <= SVG_LIMIT


def layout_svg(path, name, pins, source):
    import gdstk

    try:
        library = gdstk.read_gds(str(path))
    except OSError as error:
        fail(f"{path}: cannot read the GDS ({error})")
    cells = [cell for cell in library.cells if cell.name == name]
    if not cells:
        fail(f"{path}: no cell {name}")
    flat = cells[0].copy(name).flatten()
    picture = gdstk.Cell(name)
    drawn = 0
    for _, (layer, datatype), _ in LAYERS:
        shapes = [polygon for polygon in flat.polygons if (polygon.layer, polygon.datatype) == (layer, datatype)]
        if shapes:
            merged = gdstk.boolean(shapes, [], "or", layer=layer, datatype=datatype)
            picture.add(*merged)
            drawn += len(merged)
    if not drawn:
        fail(f"{path}: {name} holds none of the drawn layers {', '.join(label for label, _, _ in LAYERS)}")
    placed = set()
    for label in sorted(flat.labels, key=lambda label: (label.text, label.origin[0], label.origin[1])):
        if label.text in pins and label.text not in placed:
            placed.add(label.text)
            picture.add(gdstk.Label(label.text, label.origin, layer=LABEL_LAYER[0], texttype=LABEL_LAYER[1]))
    styles = {key: style for _, key, style in LAYERS}
    order = {key: index for index, (_, key, _) in enumerate(LAYERS)}
    with tempfile.TemporaryDirectory() as folder:
        target = Path(folder) / "cell.svg"
        picture.write_svg(target, scaling=SVG_SCALE, background="#ffffff", shape_style=styles,
                          label_style={LABEL_LAYER: {"font-size": "12px", "font-family": "sans-serif", "fill": "#000000"}},
                          pad="2%", sort_function=lambda first, second: order[(first.layer, first.datatype)]
                          < order[(second.layer, second.datatype)])
        text = target.read_text()
    # gdstk gives every element its memory address as id, which would change the file on every run
    text = re.sub(r' id="0x[0-9a-fA-F]+"', "", text)
    declaration, _, rest = text.partition("\n")
    if not declaration.startswith("<?xml"):
        fail(f"gdstk wrote an SVG that does not start with an XML declaration for {name}")
    text = f"{declaration}\n<!-- written by {COMMAND} from {source} -->\n{rest}"
    if not svg_size_ok(text):
        fail(f"the layout picture of {name} takes {len(text.encode())} bytes, over the {SVG_LIMIT} allowed")
    return text


# the page

def number(value, digits=4):
    return f"{value:.{digits}g}"


def escaped(text):
    return text.replace("|", "\\|")


def joined(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def stack_text(stack):
    return " & ".join(stack)


def dynamic_function(stacks):
    if len(stacks) == 1:
        return stack_text(stacks[0])
    return " | ".join(f"({stack_text(stack)})" for stack in stacks)


def equivalent(first, second):
    names = sorted(set(first.names) | set(second.names))
    return all(first(levels) == second(levels) for levels in logic.vectors(names))


def follows(function, fixed, others):
    """What an output gives in one mode: VPWR, VGND, an input or its complement."""
    values = [function({**fixed, **levels}) for levels in logic.vectors(others)]
    if all(values):
        return "VPWR"
    if not any(values):
        return "VGND"
    for name in others:
        same = [function({**fixed, **levels}) == levels[name] for levels in logic.vectors(others)]
        if all(same):
            return name
        if not any(same):
            return "!" + name
    return "depends on " + ", ".join(others)


def mode_levels(text, names):
    expression = logic.Expression(text)
    found = [levels for levels in logic.vectors(names) if expression(levels)]
    if len(found) != 1:
        fail(f"mode {text!r} sets {len(found)} combinations of {', '.join(names)}, not one")
    return found[0]


def function_lines(name, entry, corners, outputs):
    lines = ["## Function", ""]
    first = next(iter(corners.values()))
    if "stacks" in entry:
        stacks = entry["stacks"]
        lines += ["| CLK | FCLK | X |", "|---|---|---|",
                  "| 0 | any | 0 (precharge) |",
                  f"| 1 | 1 | {escaped(dynamic_function(stacks))}, rising at most once |",
                  "| 1 | 0 | held |", ""]
        return lines
    functions = entry.get("functions")
    if not functions:
        fail(f"{name} has neither stacks nor functions in the cells file")
    parsed = {}
    for output, text in functions.items():
        parsed[output] = logic.Expression(text)
        pin = first.pins.get(output)
        if pin is None:
            fail(f"{first.library.path}: {name} has no output {output}, which the cells file gives")
        in_liberty = text_of(pin, "function")
        if not in_liberty or not equivalent(parsed[output], logic.Expression(in_liberty)):
            fail(f"{first.library.path}: the function of {name} {output} is {in_liberty!r}, "
                 f"and the cells file gives {text!r}")
    if set(functions) != set(outputs):
        fail(f"{name}: the cells file gives functions of {', '.join(sorted(functions))}, "
             f"and the Liberty has outputs {', '.join(sorted(outputs))}")
    modes = entry.get("modes")
    if modes:
        controls = sorted({name for mode in modes for name in logic.Expression(mode).names},
                          key=lambda pin: list(first.pins).index(pin) if pin in first.pins else 0)
        inputs = [pin for pin in first.pins if text_of(first.pins[pin], "direction") == "input" and pin not in controls]
        lines += ["| " + " | ".join(controls + list(functions)) + " |", "|" + "---|" * (len(controls) + len(functions))]
        for mode in modes:
            levels = mode_levels(mode, controls)
            cells = [str(levels[control]) for control in controls]
            cells += [follows(parsed[output], levels, inputs) for output in functions]
            lines.append("| " + " | ".join(cells) + " |")
        lines.append("")
    lines += ["| output | function |", "|---|---|"]
    lines += [f"| {output} | `{escaped(text)}` |" for output, text in functions.items()]
    lines.append("")
    return lines


def input_rules(name, entry, data):
    """The cell's own input rules in words, each naming at least one of its data inputs."""
    rules = entry.get("rules", [])
    if not isinstance(rules, list) or not all(isinstance(text, str) and text.strip() for text in rules):
        fail(f"{name}: rules in the cells file must be a list of sentences")
    for text in rules:
        if not any(re.search(rf"\b{re.escape(pin)}\b", text) for pin in data):
            fail(f"{name}: the rule {text!r} names none of the inputs {', '.join(data)}")
    return [text.strip() for text in rules]


def legal_lines(name, entry, legal):
    stacks = entry["stacks"]
    data = [pin for stack in stacks for pin in stack]
    if not legal:
        fail(f"{name} is a dynamic cell with no legal rule in the signoff configuration")
    rule = logic.Expression(legal)
    stack_rule = logic.Expression(f"CLK | !FCLK | !({dynamic_function(stacks)})")
    rules = input_rules(name, entry, data)
    lines = ["## Legal states and input rules", ""]
    if equivalent(rule, stack_rule):
        groups = joined([f"({', '.join(stack)})" for stack in stacks])
        each = "the stack" if len(stacks) == 1 else "each stack"
        lines.append(f"While CLK is low, FCLK must be low or at least one input of {each} must be low. "
                     f"The {'stack is' if len(stacks) == 1 else 'stacks are'} {groups}. "
                     f"Its legal setting in signoff is `{legal}`.")
    elif not rules:
        fail(f"{name}: the legal rule `{legal}` is more than the stack rule, so the cells file must give its rules "
             "in words (rules)")
    else:
        lines.append(f"A state is legal where `{legal}` holds.")
    if rules:
        lines.append("")
        lines += [f"- {text}" for text in rules]
    first_stage = "may be high where the rules above allow" if rules else "may be high"
    lines += ["",
              f"| FCLK | {joined(data)} while CLK is low | rule |", "|---|---|---|",
              f"| tied to CLK (first stage) | {first_stage} | stable before CLK rises, because a discharged stack can't recover |",
              "| held high, or driven by FT1 or FT2 | low | may rise once while CLK is high |",
              ""]
    return lines


def pin_lines(corners, ports, lef_pins, name):
    names = list(corners)
    first = corners[names[0]]
    lines = ["## Pins", "", "| pin | direction | " + " | ".join(f"capacitance {corner} (fF)" for corner in names) + " |",
             "|---|---|" + "---|" * len(names)]
    signal = {pin: use for pin, use in lef_pins.items() if use[1] not in ("power", "ground")}
    if set(signal) != set(first.pins):
        fail(f"{name}: the LEF has signal pins {', '.join(sorted(signal))} and the Liberty {', '.join(sorted(first.pins))}")
    for pin, group in first.pins.items():
        direction = text_of(group, "direction")
        if signal[pin][0] != direction:
            fail(f"{name}: pin {pin} is {signal[pin][0]} in the LEF and {direction} in the Liberty")
        word = direction + (", clock" if text_of(group, "clock") == "true" else "")
        values = []
        for corner in names:
            other = corners[corner].pins.get(pin)
            if other is None:
                fail(f"{corners[corner].library.path}: {name} has no pin {pin}")
            values.append(number(float_of(other, "capacitance") * 1000, 3) if direction == "input" else "")
        lines.append(f"| {pin} | {word} | " + " | ".join(values) + " |")
    lines += ["", f"Port order: `{' '.join(ports)}`.", ""]
    return lines


def arc_label(arc):
    rising = {"evaluate": "rise", "precharge": "fall", "ripple": "fall"}
    if arc.kind in rising:
        edge = rising[arc.kind]
        return f"{arc.related} {edge} to {arc.output} {edge}", arc.kind
    sense = {"positive_unate": "non-inverting", "negative_unate": "inverting"}.get(arc.sense, arc.sense or "non-unate")
    return f"{arc.related} to {arc.output}", sense


def edge_values(arc, table):
    values = getattr(arc, table)
    return " / ".join(number(values[edge], 4 if table == "delay" else 3) for edge in ("rise", "fall") if edge in values)


def timing_lines(corners, dynamic):
    names = list(corners)
    first = corners[names[0]]
    slew, load = first.middle
    for corner in names[1:]:
        if corners[corner].middle != first.middle:
            fail(f"{first.cell.name}: the middle point differs between {names[0]} and {corner}")
    lines = ["## Timing and energy", "",
             f"At an input slew of {number(slew * 1000, 3)} ps and a load of {number(load * 1000, 3)} fF. "
             "Energy is the internal energy of the arc, without the load's own.",
             ""]
    if dynamic:
        lines += ["The evaluate arc from CLK is taken with FCLK switching with CLK, and the arc from FCLK with CLK "
                  "already high, each in the slowest state with one stack on. A ripple arc is X falling after a data "
                  "input falls while CLK is low and FCLK is high.", ""]
    else:
        lines += ["A static arc gives the output's rise / fall.", ""]
    header = ["arc", "kind", "when"] + [f"delay {corner} (ps)" for corner in names] + [f"energy {corner} (fJ)" for corner in names]
    lines += ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for same in paired_arcs(corners):
        arc = same[names[0]]
        label, kind = arc_label(arc)
        when = f"`{escaped(arc.when)}`" if arc.when else ""
        cells = [label, kind, when] + [edge_values(same[corner], "delay") for corner in names] \
            + [edge_values(same[corner], "energy") for corner in names]
        lines.append("| " + " | ".join(cells) + " |")
    if any(value < 0 for same in paired_arcs(corners) for arc in same.values() for value in arc.energy.values()):
        lines += ["", "A pass-gate output is charged through its input pin rather than from the supply, so the "
                  "internal energy of such an arc can be negative. The sum of rise and fall is the energy of a cycle."]
    lines.append("")
    return lines


def leakage_lines(corners):
    lines = ["## Leakage", "", "| corner | mean over states (nW) | least (nW) | state | greatest (nW) | state |",
             "|---|---|---|---|---|---|"]
    for corner, found in corners.items():
        least, greatest = leakage_extremes(found.leakage)
        lines.append(f"| {corner} | {number(found.mean_leakage, 3)} | {number(least[1], 3)} | `{escaped(least[0])}` "
                     f"| {number(greatest[1], 3)} | `{escaped(greatest[0])}` |")
    lines.append("")
    return lines


def spec_lines(name, rows, status, values, pending, config_name, corners):
    short = name.split("_", 1)[1] if name.startswith("windo_") else name
    mine = [row for row in rows if row.figure.split(".")[0] == short]
    lines = ["## Specification", ""]
    if not mine:
        return lines + ["No specification row names this cell.", ""]
    lines += ["| row | figure | limit | " + " | ".join(corners) + " | status |", "|---|---|---|" + "---|" * len(corners) + "---|"]
    for row in mine:
        reason = pending.reason(f"{config_name}:spec:{row.name}")
        word = status[row.name]
        if word == "not measured" and not reason:
            fail(f"spec row {row.name} is not measured and signoff/pending gives no reason")
        cells = []
        for corner in corners:
            measured = values.get((row.name, corner))
            if measured is None or word == "not measured":
                cells.append("not measured")
            else:
                note = "" if measured.netlist == "layout" else f" ({measured.netlist})"
                cells.append(f"{number(measured.value, 3)}{note}")
        shown = word if not reason else f"{word}, open: {reason}"
        lines.append(f"| {row.name} | {escaped(row.about)} | {row.limit()} {row.unit} | " + " | ".join(cells)
                     + f" | {escaped(shown)} |")
    lines.append("")
    return lines


def area_lines(name, size, kit_name, kit_size):
    width, height = size
    lines = ["## Area", "", "| cell | width (um) | height (um) | area (um2) | ratio |", "|---|---|---|---|---|",
             f"| {name} | {width:.2f} | {height:.2f} | {width * height:.2f} | 1.00 |"]
    if kit_name:
        kit_width, kit_height = kit_size
        lines.append(f"| {kit_name} | {kit_width:.2f} | {kit_height:.2f} | {kit_width * kit_height:.2f} "
                     f"| {width * height / (kit_width * kit_height):.2f} |")
    lines.append("")
    return lines


def device_lines(devices, reasons):
    counts = {}
    for device in devices:
        short = device.model.split("__")[-1]
        counts[short] = counts.get(short, 0) + 1
    lines = ["## Devices", "", f"{len(devices)} devices: " + ", ".join(f"{count} {model}" for model, count in sorted(counts.items())) + "."]
    if reasons:
        models = {device.name: device for device in devices}
        lines += ["", "| device | model | W / L (um) | reason |", "|---|---|---|---|"]
        for word, device, text in reasons:
            found = models[device]
            lines.append(f"| {device} | {found.model.split('__')[-1]} | {found.width:g} / {found.length:g} | {escaped(text)} |")
    lines.append("")
    return lines


def corner_words(corners):
    return joined(f"{corner} ({found.volts:.2f} V, {found.degrees:g} C)" for corner, found in corners.items())


@dataclass
class Sources:
    root: Path
    config: dict
    cells: dict
    pending: Pending
    status: dict
    values: dict
    rows: list
    libraries: dict  # corner: library group
    kit_lef: Path
    run: str


def built_cells(config, root):
    library = config.get("library", {})
    names = library.get("cells", [])
    if not names:
        fail("the signoff configuration names no cell in [library]")
    schematic = library.get("schematic", "cdl/{cell}.cdl")
    return [name for name in names
            if (root / "sticks" / f"{name}.cpp").is_file() and (root / schematic.format(cell=name)).is_file()]


def page(name, sources):
    config, root = sources.config, sources.root
    library = config.get("library", {})
    entry = sources.cells.get(name)
    if entry is None:
        fail(f"{name} is built but has no entry in the cells file")
    dynamic = "stacks" in entry
    corners = {corner: corner_cell(group, name, dynamic) for corner, group in sources.libraries.items()}
    first = next(iter(corners.values()))
    outputs = [pin for pin, group in first.pins.items() if text_of(group, "direction") == "output"]

    lef_patterns = library.get("lef", ["build/lef/{cell}.lef"])
    lef_path = root / (lef_patterns[0] if isinstance(lef_patterns, list) else lef_patterns).format(cell=name)
    width, height, lef_pins = lef_macro(lef_path, name)
    cdl_path = root / library.get("schematic", "cdl/{cell}.cdl").format(cell=name)
    description, ports, devices, reasons = read_cdl(cdl_path, name)
    gds_path = root / library.get("layout", "build/gds/{cell}.gds").format(cell=name)
    signal = {pin for pin, (_, use) in lef_pins.items() if use not in ("power", "ground")}
    svg = layout_svg(gds_path, name, signal, gds_path.relative_to(root) if gds_path.is_relative_to(root) else gds_path)

    kit_name = entry.get("kit_peer")
    kit_size = None
    if kit_name:
        kit_width, kit_height, _ = lef_macro(sources.kit_lef, kit_name)
        kit_size = (kit_width, kit_height)

    legal = next((cell.get("legal") for cell in config.get("cell", []) if cell.get("name") == name), None)
    intro = f"{description[:1].upper()}{description[1:]}. " if description else ""
    lines = [f"<!-- written by {COMMAND} from {sources.run} -->",
             f"# {name}", "",
             f"{intro}Figures are from {sources.run}, at {corner_words(corners)}.", "",
             f"![layout of {name}]({name}.svg)", "",
             f"Layout layers: {LEGEND}.", ""]
    lines += function_lines(name, entry, corners, outputs)
    lines += pin_lines(corners, ports, lef_pins, name)
    if dynamic:
        lines += legal_lines(name, entry, legal)
    lines += timing_lines(corners, dynamic)
    lines += leakage_lines(corners)
    lines += spec_lines(name, sources.rows, sources.status, sources.values, sources.pending, config["name"], list(corners))
    lines += area_lines(name, (width, height), kit_name, kit_size)
    lines += device_lines(devices, reasons)
    return "\n".join(lines).rstrip() + "\n", svg


def read_sources(options):
    root = Path(options.root)
    config = configuration(options.config, root)
    cells = read_toml(options.cells)
    corners = config.get("corner", [])
    if not corners:
        fail(f"{options.config} gives no [[corner]]")
    libraries = {}
    for corner in corners:
        paths = corner.get("lib", [])
        if len(paths) != 1:
            fail(f"corner {corner.get('name')} names {len(paths)} Liberty files, not one")
        libraries[corner["name"]] = libparse.read(root / paths[0])
    rows = spec_rows(config)
    spec = Path(options.spec)
    status = read_spec_table(spec / "table.md", rows)
    values = read_values(spec / "values.csv", rows, set(libraries))
    return Sources(root, config, cells, read_pending(options.pending), status, values, rows, libraries,
                   Path(options.kit_lef), options.run)


def write(options):
    sources = read_sources(options)
    names = built_cells(sources.config, sources.root)
    if not names:
        fail("no cell of the library is built (a stick and a netlist each)")
    pages = {name: page(name, sources) for name in names}
    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, (text, svg) in pages.items():
        (out / f"{name}.md").write_text(text)
        (out / f"{name}.svg").write_text(svg)
    return names


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m char.datasheet")
    parser.add_argument("--config", default="signoff/windo.toml")
    parser.add_argument("--root", default=".", help="the folder that the configuration's paths start from")
    parser.add_argument("--cells", default="char/cells.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--spec", default="build/signoff/windo/spec", help="the folder holding table.md and values.csv")
    parser.add_argument("--kit-lef", default=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                                          "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"))
    parser.add_argument("--run", required=True, help="the runs that made the figures, as the documents name them")
    parser.add_argument("--out", default="doc/datasheets")
    options = parser.parse_args(argv)
    try:
        names = write(options)
    except (DatasheetError, LibertyError, logic.ExpressionError) as error:
        sys.exit(f"char.datasheet: {error}")
    for name in names:
        print(f"char.datasheet: wrote {options.out}/{name}.md and {name}.svg")


if __name__ == "__main__":
    main()
