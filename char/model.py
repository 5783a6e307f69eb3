import dataclasses
import re
import tomllib
from pathlib import Path

from .logic import Expression, conjunction, vectors

POWER = ("VGND", "VNB", "VPB", "VPWR")
SLEWS_NS = (0.01, 1.5)
LOADS_FF = (0.5, 60.0)
POINTS = 7


class CellError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Wave:
    """An input of one instance: its level before the first event, and the events at which it toggles."""
    start: int
    events: tuple = ()

    def level(self, event):
        return self.start ^ (sum(1 for at in self.events if at <= event) % 2)


@dataclasses.dataclass
class Slot:
    waves: dict
    state: str = ""


@dataclasses.dataclass
class Edge:
    """An output edge of one slot, made by the related pin's edge at an event."""
    slot: int
    output: str
    related: str
    event: int
    rise: bool


@dataclasses.dataclass
class Arc:
    name: str
    output: str
    related: str
    timing_type: str
    sense: str
    when: str = ""
    rises: list = dataclasses.field(default_factory=list)
    falls: list = dataclasses.field(default_factory=list)


@dataclasses.dataclass
class Group:
    name: str
    slots: list
    arcs: list
    events: int
    quiet: dict = dataclasses.field(default_factory=dict)
    settle: tuple = None


@dataclasses.dataclass
class Cell:
    name: str
    ports: list
    inputs: list
    outputs: list
    functions: dict
    drive: int
    settle: tuple
    legal: Expression
    stacks: list = None
    clocks: tuple = ()
    kit: bool = False
    modes: list = dataclasses.field(default_factory=list)
    moded: list = dataclasses.field(default_factory=list)
    slow: dict = dataclasses.field(default_factory=dict)
    # dynamic nodes: one per stack where a NAND2 takes them, one shared by every stack where an inverter does
    nodes: int = 0

    @property
    def dynamic(self):
        return bool(self.stacks)


def geometric(ends, count=POINTS):
    low, high = ends
    return [low * (high / low) ** (at / (count - 1)) for at in range(count)]


def drive_of(name):
    match = re.search(r"_(\d+)$", name)
    if not match:
        raise CellError(f"{name}: no drive strength at the end of the name")
    return int(match[1])


def subckt_ports(netlist, name):
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise CellError(f"{name}: cannot read the netlist {netlist} ({error.strerror})") from None
    text = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not match or not re.search(r"^\.ends", text, re.MULTILINE | re.IGNORECASE):
        raise CellError(f"{name}: {netlist} holds no complete .subckt {name}")
    return match[1].split()


def read_cells(table_path):
    try:
        return tomllib.loads(Path(table_path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CellError(f"cannot read the cell table {table_path}: {error}") from None


def legal_rules(config_path):
    """{cell: legal expression} from the [[cell]] entries of a signoff configuration."""
    try:
        config = tomllib.loads(Path(config_path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CellError(f"cannot read {config_path}: {error}") from None
    return {entry["name"]: entry["legal"] for entry in config.get("cell", []) if "legal" in entry}


def settle_of(entry):
    """How long an output needs to settle after its input's ramp: (ns, ns per fF of load per drive, ns per ns of ramp)."""
    return (float(entry.get("settle_ns", 0.45)), float(entry.get("settle_ns_per_ff", 0.027)),
            float(entry.get("settle_per_ramp", 0.0)))


def make_cell(name, entry, netlist, legal="1"):
    ports = subckt_ports(netlist, name)
    missing = [pin for pin in POWER if pin not in ports]
    if missing:
        raise CellError(f"{name}: {netlist} lacks the supply ports {' '.join(missing)}")
    if "stacks" in entry:
        data = [pin for stack in entry["stacks"] for pin in stack]
        inputs = [pin for pin in ports if pin in data or pin in ("CLK", "FCLK")]
        outputs = ["X"]
        terms = " | ".join("(" + " & ".join(stack) + ")" for stack in entry["stacks"])
        functions = {"X": terms}
    else:
        functions = dict(entry["functions"])
        outputs = [pin for pin in ports if pin in functions]
        inputs = [pin for pin in ports if pin not in functions and pin not in POWER]
    if sorted(outputs) != sorted(entry.get("functions", {"X": 0})) or ("stacks" in entry and "X" not in ports):
        raise CellError(f"{name}: the outputs of the cell table are not all ports of {netlist}")
    expressions = {pin: Expression(text) for pin, text in functions.items()}
    for pin, expression in expressions.items():
        strangers = [other for other in expression.names if other not in inputs]
        if strangers:
            raise CellError(f"{name}: the function of {pin} names {strangers[0]}, which is no input")
    if "stacks" in entry and not {"CLK", "FCLK"} <= set(ports):
        raise CellError(f"{name}: a dynamic cell needs CLK and FCLK ports")
    cell = Cell(name, ports, inputs, outputs, expressions, drive_of(name), settle_of(entry),
                Expression(legal), entry.get("stacks"), ("CLK", "FCLK") if "stacks" in entry else (),
                bool(entry.get("kit")), list(entry.get("modes", [])), list(entry.get("moded", [])),
                {pin: settle_of(entry["slow"][pin]) for pin in entry.get("slow", {})})
    for pin in list(cell.legal.names) + list(cell.slow):
        if pin not in inputs:
            raise CellError(f"{name}: {pin} of the cell table or legal is no input")
    if cell.dynamic:
        cell.nodes = entry.get("nodes", len(cell.stacks))
        if cell.nodes not in (1, len(cell.stacks)) or isinstance(cell.nodes, bool):
            raise CellError(f"{name}: nodes = {cell.nodes!r}, where the cell table allows 1 (every stack on one "
                            f"dynamic node) or {len(cell.stacks)} (a node for each stack)")
    elif "nodes" in entry:
        raise CellError(f"{name}: nodes is given for a cell without stacks")
    return cell


def data_pins(cell):
    return [pin for pin in cell.inputs if pin not in cell.clocks]


def const(levels):
    return {pin: Wave(level) for pin, level in levels.items()}


def dynamic_groups(cell):
    data = data_pins(cell)
    function = cell.functions["X"]
    groups = []

    def evaluating(levels):
        return cell.legal(dict(levels, CLK=1, FCLK=1))

    # every evaluated state, precharged with FCLK switching with CLK
    slots, arcs = [], []
    states = [levels for levels in vectors(data) if evaluating(levels) and function(levels)]
    lone = []
    for levels in states:
        slot = len(slots)
        slots.append(Slot({"CLK": Wave(0, (1, 2)), "FCLK": Wave(0, (1, 2)), **const(levels)}, conjunction(levels)))
        rise, fall = Edge(slot, "X", "CLK", 1, True), Edge(slot, "X", "CLK", 2, False)
        if sum(all(levels[pin] for pin in stack) for stack in cell.stacks) == 1:
            lone.append(rise)
        arcs.append(Arc(f"CLK-X precharge when {conjunction(levels)}", "X", "CLK", "combinational_fall", "positive_unate",
                        conjunction(levels), falls=[fall]))
    if not lone:
        raise CellError(f"{cell.name}: no evaluating state with one stack alone")
    arcs.insert(0, Arc("CLK-X evaluate", "X", "CLK", "combinational_rise", "positive_unate", rises=lone))
    groups.append(Group("clock", slots, arcs, 2))

    # FCLK decides X only when it rises after CLK, so CLK has settled high first. Rising together,
    # an in-cell inverter on CLK (windo_cdlao22_1's clock-bar nfet) would add its delay, which the CLK arc carries
    slots, rises = [], []
    for levels in states:
        if sum(all(levels[pin] for pin in stack) for stack in cell.stacks) == 1:
            slots.append(Slot({"CLK": Wave(0, (1,)), "FCLK": Wave(0, (2,)), **const(levels)}, conjunction(levels)))
            rises.append(Edge(len(slots) - 1, "X", "FCLK", 2, True))
    groups.append(Group("footer", slots, [Arc("FCLK-X evaluate", "X", "FCLK", "combinational_rise", "positive_unate",
                                               rises=rises)], 2, quiet={1: 0.5}))

    # a data pin evaluates X and then ripples it low again just after CLK has fallen with FCLK still high.
    # the stack falls before the precharge device can win the fight, which is the slowest ripple
    for pin in data:
        stack = next(stack for stack in cell.stacks if pin in stack)
        partners = [other for other in stack if other != pin]
        rest = [other for other in data if other not in stack]
        slots, rises, falls = [], [], []
        for side in vectors(rest):
            levels = dict(side, **dict.fromkeys(stack, 1))
            others_off = all(not all(levels[other] for other in each) for each in cell.stacks if each is not stack)
            if others_off and evaluating(levels):
                slots.append(Slot({"CLK": Wave(0, (1, 3)), "FCLK": Wave(0, (1,)), pin: Wave(0, (2, 4)),
                                   **const({other: 1 for other in partners}), **const(side)}, conjunction(side)))
                rises.append(Edge(len(slots) - 1, "X", pin, 2, True))
                falls.append(Edge(len(slots) - 1, "X", pin, 4, False))
        if not slots:
            raise CellError(f"{cell.name}: no side state lets {pin} evaluate X")
        when = conjunction({"CLK": 0, "FCLK": 1, **dict.fromkeys(partners, 1)})
        groups.append(Group(pin, slots, [Arc(f"{pin}-X evaluate", "X", pin, "combinational_rise", "positive_unate", rises=rises),
                                         Arc(f"{pin}-X ripple", "X", pin, "combinational_fall", "positive_unate", when,
                                             falls=falls)], 4, quiet={1: 0.3, 3: 0.0}))
    return groups


def matters(cell, pin, side, other, moved):
    """Whether a side input can change an arc. One that no moving output's function names is held low.
    One that leaves the levels alone can still move an inner node (windo_tclkmux2_1's CTRL2 arc to FT2 was
    7.5% slower with TAP2 high), so it is kept."""
    return any(other in cell.functions[output].names for output in moved)


def static_groups(cell):
    groups = []
    modes = [Expression(text) for text in cell.modes]
    for pin in cell.inputs:
        others = [other for other in cell.inputs if other != pin]
        slots, found = [], {}
        for side in vectors(others):
            high, low = dict(side, **{pin: 1}), dict(side, **{pin: 0})
            if not (cell.legal(high) and cell.legal(low)):
                continue
            moved = [output for output in cell.outputs if cell.functions[output](high) != cell.functions[output](low)]
            if not moved:
                continue
            if any(side[other] and not matters(cell, pin, side, other, moved) for other in others):
                continue
            slots.append(Slot({pin: Wave(0, (1, 2)), **const(side)}, conjunction(side)))
            mode = ""
            if pin in cell.moded:
                mode = next((text for text, expression in zip(cell.modes, modes) if expression(side)), None)
                if mode is None:
                    raise CellError(f"{cell.name}: the side state {conjunction(side)} of {pin} is in no mode")
            for output in moved:
                sense = "positive_unate" if cell.functions[output](high) else "negative_unate"
                key = (output, mode, sense)
                if key not in found:
                    label = f"{pin}-{output}" + (f" when {mode}" if mode else "") + ("" if sense == "positive_unate" else " inverting")
                    found[key] = Arc(label, output, pin, "combinational", sense, mode)
                slot = len(slots) - 1
                positive = sense == "positive_unate"
                found[key].rises.append(Edge(slot, output, pin, 1 if positive else 2, True))
                found[key].falls.append(Edge(slot, output, pin, 2 if positive else 1, False))
        if slots:
            groups.append(Group(pin, slots, list(found.values()), 2, settle=cell.slow.get(pin, cell.settle)))
    return groups


def leakage_states(cell):
    """[(when, slot)] for every legal static state, reached from precharge for a dynamic cell."""
    found = []
    for levels in vectors(cell.inputs):
        if not cell.legal(levels):
            continue
        if cell.dynamic:
            data = {pin: levels[pin] for pin in data_pins(cell)}
            clocks = {pin: Wave(0, (1,)) if levels[pin] else Wave(0) for pin in cell.clocks}
            evaluated = int(levels["CLK"] and levels["FCLK"] and cell.functions["X"](data))
            when = conjunction(levels) + ("&X" if evaluated else "&!X")
            found.append((when, Slot({**clocks, **const(data)}, when)))
        else:
            found.append((conjunction(levels), Slot(const(levels), conjunction(levels))))
    return found


def rising_outputs(cell, slot, event):
    """How many outputs of a static cell's slot rise at the event."""
    before = {pin: wave.level(event - 1) for pin, wave in slot.waves.items()}
    after = {pin: wave.level(event) for pin, wave in slot.waves.items()}
    return sum(1 for pin in cell.outputs if cell.functions[pin](after) and not cell.functions[pin](before))


def groups_of(cell):
    groups = dynamic_groups(cell) if cell.dynamic else static_groups(cell)
    for group in groups:
        group.settle = group.settle or cell.settle
    return groups


def grid(cell):
    slews = geometric(SLEWS_NS)
    loads = [load * cell.drive for load in geometric(LOADS_FF)]
    check_grid(slews, loads, cell.drive)
    return slews, loads


def check_grid(slews, loads, drive):
    """The plan's grid: 7 rising points of slew within 10 ps to 1.5 ns and of load within 0.5 to 60 fF per drive."""
    for name, values, (low, high) in (("slew", slews, SLEWS_NS), ("load", loads, tuple(end * drive for end in LOADS_FF))):
        if len(values) != POINTS or any(later <= earlier for earlier, later in zip(values, values[1:])):
            raise CellError(f"the {name} index must be {POINTS} rising points, not {values}")
        outside = [value for value in values if not low * (1 - 1e-9) <= value <= high * (1 + 1e-9)]
        if outside:
            raise CellError(f"the {name} index holds {outside[0]:.6g}, outside {low:g} to {high:g}")
