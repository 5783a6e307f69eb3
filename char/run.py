import collections
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from .deck import METER_FARADS, Deck, edge_key
from .model import groups_of, leakage_states, rising_outputs

VALUE = re.compile(r"^(m\d+)\s*=\s*(\S+)")
FAILED = re.compile(r"^(?:Error|error)\b.*?\b(m\d+)\b")
SETTLED = 0.1
KINDS = {"delay": "delay", "slew": "slew", "meter_begin": "supply charge", "meter_end": "supply charge", "final": "final level"}


class RunError(RuntimeError):
    pass


def parse(lines, deck, label):
    """{measure name: value}; a measure that ngspice did not print, or printed unreadably, stops the run."""
    values = {}
    for line in lines:
        match = VALUE.match(line.strip())
        if match:
            try:
                values[match[1]] = float(match[2])
            except ValueError:
                raise RunError(f"{label}: ngspice printed {line.strip()!r}, which is not a number") from None
    for measure in deck.measures:
        if measure.name not in values:
            raise RunError(f"{label}: {where(deck, measure)} was not measured ({measure.name})")
    return values


def where(deck, measure):
    run = deck.runs[measure.run]
    if measure.kind == "leakage":
        return f"leakage in state {measure.key}"
    if measure.kind.startswith("input"):
        return f"the charge of {measure.key[0]} ({measure.key[1]}) at slew {deck.slews[0]:.4g} ns"
    arcs = [arc.name for group in run.groups for arc in group.arcs
            if group.name == measure.key[0] and any(edge_key(group, edge) == measure.key for edge in arc.rises + arc.falls)]
    i, j = measure.point
    return (f"the {KINDS[measure.kind]} of arc {' and '.join(arcs)} (state slot {measure.key[1]}) at slew {deck.slews[i]:.4g} ns, "
            f"load {deck.loads[j]:.4g} fF")


def simulate(deck, folder, progress=None):
    """Run the deck in its own folder with one thread; returns ngspice's output lines."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "char.cir").write_text(deck.text())
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    label = f"{deck.cell.name} {deck.corner['name']}"
    try:
        process = subprocess.Popen(["ngspice", "-b", "char.cir"], cwd=folder, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, env=environment)
    except OSError as error:
        raise RunError(f"{label}: cannot start ngspice ({error.strerror})") from None
    lines = []
    with open(folder / "ngspice.log", "w") as log:
        for line in process.stdout:
            log.write(line)
            lines.append(line)
            done = re.match(r"char: run (\d+) done", line.strip())
            if done and progress:
                progress(int(done[1]))
    process.wait()
    if process.returncode != 0 or not any(line.strip() == "char: finished" for line in lines):
        stopped = next((line.strip() for line in lines if re.search(r"(?i)error|could not find|singular|too small", line)), "no message")
        runs = sum(1 for line in lines if line.startswith("char: run "))
        run = deck.runs[min(runs, len(deck.runs) - 1)]
        arcs = ", ".join(arc.name for group in run.groups for arc in group.arcs) or "leakage"
        raise RunError(f"{label}: ngspice stopped (exit {process.returncode}) in the run of {arcs}: {stopped}; "
                       f"see {folder / 'ngspice.log'}")
    return lines


def results(deck, values):
    """Tables and figures of one cell at one corner, from the measured values."""
    cell, vdd = deck.cell, deck.vdd
    label = f"{cell.name} {deck.corner['name']}"
    rising = {edge_key(group, edge): int(edge.rise) if cell.dynamic else rising_outputs(cell, group.slots[edge.slot], edge.event)
              for run in deck.runs for group in run.groups for arc in group.arcs for edge in arc.rises + arc.falls}
    edges = collections.defaultdict(dict)
    for measure in deck.measures:
        if measure.point is not None and not measure.kind.startswith("input"):
            edges[measure.key, measure.point][measure.kind] = values[measure.name]
    for (key, point), found in edges.items():
        i, j = point
        rise = found["final"] > vdd / 2
        target = vdd if rise else 0.0
        if abs(found["final"] - target) > SETTLED * vdd:
            raise RunError(f"{label}: the output of state slot {key[1]} in {key[0]} ends at {found['final']:.3g} V, "
                           f"not within 10% of a rail, at slew {deck.slews[i]:.4g} ns, load {deck.loads[j]:.4g} fF")
        if not found["slew"] > 0:
            raise RunError(f"{label}: the slew of state slot {key[1]} in {key[0]} is {found['slew']:.4g} s "
                           f"at slew {deck.slews[i]:.4g} ns, load {deck.loads[j]:.4g} fF")
        # leakage over a window of a few ns is under a thousandth of a fJ and is left in, because the current at
        # a window's end is still the edge's tail, and taking it for leakage moved a pass gate's cycle by 0.4 fJ
        drawn = -vdd * (found["meter_end"] - found["meter_begin"]) * METER_FARADS
        load = deck.loads[j] * 1e-15 * vdd * vdd
        # a pass gate charges the load from its input, so the supply's energy holds no share of it
        loads = rising[key] * load
        charged = drawn > 0.5 * loads
        found["energy"] = drawn - (loads if charged else 0.0)

    arcs = []
    for run in deck.runs:
        for group in run.groups:
            for arc in group.arcs:
                tables = {}
                for edge_name, candidates in (("rise", arc.rises), ("fall", arc.falls)):
                    if not candidates:
                        continue
                    keys = [edge_key(group, edge) for edge in candidates]
                    tables[edge_name] = slowest(keys, edges, deck)
                arcs.append((arc, tables))

    meters = collections.defaultdict(dict)
    for measure in deck.measures:
        if measure.kind.startswith("input"):
            meters[measure.key][measure.kind] = values[measure.name]
    inputs = collections.defaultdict(list)
    for (pin, way, _, _), found in meters.items():
        inputs[pin, way].append(abs(found["input_end"] - found["input_begin"]) * METER_FARADS / vdd)
    capacitance = {}
    for pin in cell.inputs:
        rises, falls = inputs.get((pin, "rise"), []), inputs.get((pin, "fall"), [])
        if not rises and not falls:
            raise RunError(f"{label}: {pin} never switched, so its capacitance is unknown")
        capacitance[pin] = {"rise": float(np.mean(rises or falls)), "fall": float(np.mean(falls or rises))}

    leakage = {}
    for measure in deck.measures:
        if measure.kind == "leakage":
            leakage[measure.key] = -vdd * values[measure.name]
    return {"arcs": arcs, "capacitance": capacitance, "leakage": leakage}


def slowest(keys, edges, deck):
    """Per grid point, the candidate with the largest delay, with its slew and energy."""
    size = (len(deck.slews), len(deck.loads))
    table = {kind: np.zeros(size) for kind in ("delay", "slew", "energy")}
    state = np.zeros(size, dtype=int)
    for i in range(size[0]):
        for j in range(size[1]):
            chosen = max(range(len(keys)), key=lambda at: (edges[keys[at], (i, j)]["delay"], -at))
            state[i, j] = chosen
            for kind in table:
                table[kind][i, j] = edges[keys[chosen], (i, j)][kind]
    table["state"] = state
    return table


def characterise(cell, corner, netlist, pdk, folder, progress=print):
    groups = groups_of(cell)
    deck = Deck(cell, corner, netlist, pdk, groups, leakage_states(cell))
    arcs = [arc for run in deck.runs for group in run.groups for arc in group.arcs]
    count = [0]

    def finished(index):
        for group in deck.runs[index].groups:
            for arc in group.arcs:
                count[0] += 1
                progress(f"{cell.name} {corner['name']}: {arc.name} ({count[0]} of {len(arcs)})")
        sys.stdout.flush()

    lines = simulate(deck, folder, finished)
    values = parse(lines, deck, f"{cell.name} {corner['name']}")
    return results(deck, values)
