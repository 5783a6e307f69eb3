import dataclasses
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from char.logic import vectors  # noqa: E402
from char.model import CellError, legal_rules, make_cell, read_cells  # noqa: E402

PREFIX = "windo_"
CELLS = "char/cells.toml"
CONFIG = "signoff/windo.toml"
HISTORIES = ("at_fall", "after_fall", "window_at_fall", "window_after_fall")


class BenchError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Node:
    dyn: str
    feedback: str
    stack: int


@dataclasses.dataclass(frozen=True)
class StaticArc:
    """An input toggling in one instance, with every output that follows it and whether it inverts."""
    held: tuple
    pin: str
    outputs: tuple


def load_cell(bench, netlist, root=ROOT):
    name = PREFIX + bench
    try:
        table = read_cells(root / CELLS)
        if name not in table:
            raise BenchError(f"{name} is not in {CELLS}")
        legal = legal_rules(root / CONFIG).get(name, "1")
        return make_cell(name, table[name], netlist, legal)
    except CellError as error:
        raise BenchError(str(error)) from None


def label(levels):
    return " ".join(f"{pin}={level}" for pin, level in levels.items()) or "none"


# dynamic cells

def data_pins(cell):
    return [pin for pin in cell.inputs if pin not in cell.clocks]


def whole_stack(cell, levels):
    return any(all(levels[pin] for pin in stack) for stack in cell.stacks)


def evaluating_states(cell):
    """Data states that evaluate X with CLK and FCLK high."""
    return [levels for levels in vectors(data_pins(cell))
            if cell.legal(dict(levels, CLK=1, FCLK=1)) and cell.functions["X"](levels)]


def idle_states(cell):
    """Legal data states that leave X low with CLK and FCLK high."""
    return [levels for levels in vectors(data_pins(cell))
            if cell.legal(dict(levels, CLK=1, FCLK=1)) and not cell.functions["X"](levels)]


def fullest_state(cell):
    """The evaluating state with the most inputs high, the first in vector order among equals."""
    states = evaluating_states(cell)
    if not states:
        raise BenchError(f"{cell.name}: no legal state evaluates X")
    return max(states, key=lambda levels: sum(levels.values()))


def precharge_states(cell):
    """Legal low-phase states as (data levels, FCLK), FCLK low first."""
    return [(levels, footer) for footer in (0, 1) for levels in vectors(data_pins(cell))
            if cell.legal(dict(levels, CLK=0, FCLK=footer))]


def share_pairs(cell):
    """(history, previous, present) for every charge-sharing case.

    at_fall and after_fall: the previous vector's inputs fall together as CLK and FCLK start to fall, or once
    they have fallen, and the present non-evaluating vector rises after CLK has risen. window_at_fall and
    window_after_fall: the same falls, then FCLK falls while CLK is still high (the end of a test window) and a
    vector with a whole stack rises after it.
    """
    previous = evaluating_states(cell)
    pairs = [(history, before, now) for history in HISTORIES[:2] for before in previous for now in idle_states(cell)]
    stacked = [levels for levels in vectors(data_pins(cell))
               if whole_stack(cell, levels) and cell.legal(dict(levels, CLK=1, FCLK=0))]
    pairs += [(history, before, now) for history in HISTORIES[2:] for before in previous for now in stacked]
    return pairs


def noise_cases(cell):
    """(name, noisy pins): each stack alone, then every stack at once where there is more than one."""
    cases = [(f"stack{index + 1}", tuple(stack)) for index, stack in enumerate(cell.stacks)]
    if len(cell.stacks) > 1:
        cases.append(("all", tuple(pin for stack in cell.stacks for pin in stack)))
    return cases


NET = re.compile(r"^[A-Za-z_][\w$#\[\].<>:/-]*$")


def subckt_nets(text, name):
    """Every net that a device line of the subcircuit names."""
    text = re.sub(r"\n\+", " ", text)
    found = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*?)^\.ends", text, re.MULTILINE | re.IGNORECASE | re.DOTALL)
    if not found:
        raise BenchError(f"the netlist holds no complete .subckt {name}")
    nets = set()
    for line in found[1].splitlines()[1:]:
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        kind = words[0][0].lower()
        if kind in "mx":
            terminals = [word for word in words[1:] if "=" not in word][:-1]
            nets.update(terminals[:4] if kind == "m" else terminals)
        elif kind in "crl":
            nets.update(words[1:3])
    return {net.lower() for net in nets if NET.match(net)}


def inner_nodes(text, cell):
    """The dynamic nodes (dyn where every stack shares one, else dyn1, dyn2, ... by stack) and the feedback node
    of the same suffix."""
    nets = subckt_nets(text, cell.name)
    dynamic = sorted(net for net in nets if re.fullmatch(r"dyn\d*", net))
    feedback = sorted(net for net in nets if re.fullmatch(r"fb\d*", net))
    wanted = ["dyn"] if cell.nodes == 1 else [f"dyn{index + 1}" for index in range(cell.nodes)]
    missing = [net for net in wanted if net not in nets]
    if missing:
        raise BenchError(f"{cell.name}: the netlist has no dynamic node {' '.join(missing)} "
                         f"(it has {' '.join(dynamic) or 'none'}), so the keeper benches cannot probe it")
    strangers = [net for net in dynamic if net not in wanted]
    if strangers:
        raise BenchError(f"{cell.name}: the netlist has the dynamic node {strangers[0]}, which belongs to no stack "
                         f"of {len(cell.stacks)} on {cell.nodes} node{'s' if cell.nodes > 1 else ''}")
    orphans = [net for net in feedback if "dyn" + net[2:] not in wanted]
    if orphans:
        raise BenchError(f"{cell.name}: the feedback node {orphans[0]} has no dynamic node of its suffix")
    return [Node(dyn, "fb" + dyn[3:] if "fb" + dyn[3:] in feedback else "", index) for index, dyn in enumerate(wanted)]


# static cells

def arc_inputs(cell):
    """Inputs whose arcs count; a cell with modes holds its other inputs static."""
    return list(cell.moded) if cell.moded else list(cell.inputs)


def static_arcs(cell):
    moving = arc_inputs(cell)
    held = [pin for pin in cell.inputs if pin not in moving]
    arcs = []
    for setting in vectors(held):
        for pin in moving:
            others = [other for other in moving if other != pin]
            for side in vectors(others):
                low, high = dict(setting, **side, **{pin: 0}), dict(setting, **side, **{pin: 1})
                if not (cell.legal(low) and cell.legal(high)):
                    continue
                outputs = tuple((output, bool(cell.functions[output](low)))
                                for output in cell.outputs if cell.functions[output](low) != cell.functions[output](high))
                if outputs:
                    arcs.append(StaticArc(tuple(dict(setting, **side).items()), pin, outputs))
    if not arcs:
        raise BenchError(f"{cell.name}: no input moves an output")
    return arcs

