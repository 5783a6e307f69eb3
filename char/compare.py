import argparse
import csv
import io
import sys
import tomllib
from pathlib import Path

from . import libparse
from .libparse import LibertyError

FIGURES = ("area_um2", "data_delay_ps", "clk_delay_ps", "cycle_energy_fj", "leakage_nw")
WORDS = {
    "area_um2": ("area", "um2"),
    "data_delay_ps": ("slowest arc from a data input", "ps"),
    "clk_delay_ps": ("evaluate arc from CLK", "ps"),
    "cycle_energy_fj": ("energy of one rise and fall, with the input pins", "fJ"),
    "leakage_nw": ("leakage, mean over states", "nW"),
}
CLOCKS = ("CLK", "FCLK")


class CompareError(ValueError):
    pass


def cells_of(path):
    library = libparse.read(path)
    return library, {cell.name: cell for cell in library.all("cell")}


def scale(library, attribute, units):
    text = str(library.get(attribute, "")).strip('"').lower()
    if text not in units:
        raise CompareError(f"{library.path}: {attribute} is {text or 'missing'}, which is not one of {', '.join(units)}")
    return units[text]


def number(group, name):
    value = group.get(name)
    try:
        return float(str(value).strip('"'))
    except (TypeError, ValueError):
        raise CompareError(f"{group.where()}: {group.kind} {group.name} has no number {name}") from None


def middle(group, kind):
    found = group.all(kind)
    return libparse.middle_entry(found[0]) if found else None


def timings(cell):
    for pin in cell.all("pin"):
        for timing in pin.all("timing"):
            yield pin, timing


def powers(cell):
    for pin in cell.all("pin"):
        for power in pin.all("internal_power"):
            yield pin, power


def is_dynamic(cell):
    return bool(cell.all("statetable"))


def data_delay(cell, time, inputs=None):
    """The slowest arc at the middle slew and load: from a data input to the output rising for a dynamic cell
    (its evaluate arcs), from any input through either edge for a static one. A cell may name the inputs that count."""
    dynamic = is_dynamic(cell)
    found = []
    for pin, timing in timings(cell):
        related = str(timing.get("related_pin", "")).strip('"')
        kind = str(timing.get("timing_type", "combinational")).strip('"')
        if dynamic and (related in CLOCKS or kind != "combinational_rise") or inputs and related not in inputs:
            continue
        for edge in ("cell_rise", "cell_fall"):
            value = middle(timing, edge)
            if value is not None:
                found.append((value * time, f"{related} to {pin.name} {edge[5:]}"))
    if not found:
        raise CompareError(f"{cell.where()}: cell {cell.name} has no data arc")
    return max(found)


def clock_delay(cell, time):
    for pin, timing in timings(cell):
        if str(timing.get("related_pin", "")).strip('"') == "CLK" and str(timing.get("timing_type", "")).strip('"') == "combinational_rise":
            return middle(timing, "cell_rise") * time
    raise CompareError(f"{cell.where()}: dynamic cell {cell.name} has no evaluate arc from CLK")


def pin_capacitance(cell, name):
    pins = [pin for pin in cell.all("pin") if pin.name == name]
    if not pins:
        raise CompareError(f"{cell.where()}: cell {cell.name} has no pin {name}")
    return number(pins[0], "capacitance")


def cycle_energy(cell, energy, arc, volts):
    """Energy of one rise and one fall at the middle slew and load: the internal energy and the charging of the
    input pins that switch. A dynamic cell takes its evaluate arc from CLK and the largest of its precharge arcs,
    with CLK and FCLK switching, and a static cell the arc that sets its delay."""
    related = arc.split(" to ")[0]
    switching = list(CLOCKS) if is_dynamic(cell) else [related]
    # a pass gate's load is charged through its input, so the pins' part carries it
    pins = sum(pin_capacitance(cell, name) for name in switching) * volts ** 2
    if is_dynamic(cell):
        rise = [middle(power, "rise_power") for pin, power in powers(cell)
                if str(power.get("related_pin", "")).strip('"') == "CLK" and power.all("rise_power")]
        fall = [middle(power, "fall_power") for pin, power in powers(cell)
                if str(power.get("related_pin", "")).strip('"') == "CLK" and power.all("fall_power")]
    else:
        output = arc.split(" to ")[1].split()[0]
        chosen = [power for pin, power in powers(cell) if pin.name == output
                  and str(power.get("related_pin", "")).strip('"') == related]
        rise = [middle(power, "rise_power") for power in chosen if power.all("rise_power")]
        fall = [middle(power, "fall_power") for power in chosen if power.all("fall_power")]
    if not rise or not fall:
        raise CompareError(f"{cell.where()}: cell {cell.name} lacks a rise or fall energy for {arc}")
    return (max(rise) + max(fall) + pins) * energy


def figures(cell, library, inputs=None):
    time = 1000.0 * libparse.time_ns(library)
    # energy tables are in pF V2, which is pJ
    energy = 1000.0
    leakage = scale(library, "leakage_power_unit", {"1nw": 1.0, "1pw": 1e-3})
    delay, arc = data_delay(cell, time, inputs)
    found = {"area_um2": number(cell, "area"), "data_delay_ps": delay, "arc": arc,
             "cycle_energy_fj": cycle_energy(cell, energy, arc, number(library, "nom_voltage")), "leakage_nw": number(cell, "cell_leakage_power") * leakage}
    if is_dynamic(cell):
        found["clk_delay_ps"] = clock_delay(cell, time)
    return found


def check_units(library):
    load = library.get("capacitive_load_unit")
    if not isinstance(load, list) or [word.strip('"').lower() for word in load] not in (["1", "pf"], ["1.0", "pf"], ["1.0000000000", "pf"]):
        raise CompareError(f"{library.path}: capacitive_load_unit is not 1 pf, so energies can't be read in pJ")


def rows(pairs, windo_libraries, kit_libraries):
    """(cell, kit cell, corner, figure, Windo value, kit value, ratio) for every pair at every corner."""
    found = []
    for corner in windo_libraries:
        if corner not in kit_libraries:
            raise CompareError(f"no kit library at corner {corner}")
        (windo_library, windo_cells), (kit_library, kit_cells) = windo_libraries[corner], kit_libraries[corner]
        for library in (windo_library, kit_library):
            check_units(library)
        for cell, kit, inputs in pairs:
            if cell not in windo_cells or kit not in kit_cells:
                raise CompareError(f"{corner}: {cell if cell not in windo_cells else kit} is not characterised")
            ours, theirs = figures(windo_cells[cell], windo_library, inputs), figures(kit_cells[kit], kit_library)
            for figure in FIGURES:
                if figure not in ours:
                    continue
                # the evaluate arc from CLK is set beside the kit cell's slowest arc
                other = theirs["data_delay_ps"] if figure == "clk_delay_ps" else theirs[figure]
                if other <= 0:
                    raise CompareError(f"{corner}: {kit} gives {figure} {other:.4g}, so no ratio can be taken")
                found.append((cell, kit, corner, figure, ours[figure], other, ours[figure] / other))
    return found


def csv_text(found, run):
    out = io.StringIO()
    out.write(f"# written by python3 -m char.compare (make kit-comparison) from {run}\n")
    writer = csv.writer(out, lineterminator="\n")
    writer.writerow(["cell", "kit cell", "corner", "figure", "Windo value", "kit value", "ratio"])
    for cell, kit, corner, figure, ours, theirs, ratio in found:
        writer.writerow([cell, kit, corner, figure, f"{ours:.4g}", f"{theirs:.4g}", f"{ratio:.3f}"])
    return out.getvalue()


def markdown_text(found, run):
    lines = [f"<!-- written by python3 -m char.compare (make kit-comparison) from {run} -->",
             "# Windo cells beside the kit",
             "",
             "Each Windo cell is set beside the sky130_fd_sc_hd cell of the nearest function. Both were characterised by "
             "the project's characteriser (char) on the netlist that `signoff extract` writes, with the kit's combined "
             f"device models, in one run: {run}. Delays and energies are taken at the middle slew (122 ps) and the "
             "middle load of each cell's grid (5.48 fF at drive 1).",
             "",
             "A dynamic cell is compared by its slowest evaluate arc from a data input, which every stage after the first "
             "sees. Its evaluate arc from CLK, which a first stage sees, is set beside the same kit delay. The kit cell "
             "gives its slowest arc from an input to its output, either edge. Energy is that of one evaluate and the "
             "largest precharge of a dynamic cell, and of one rise and fall of the static cell's slowest arc: the internal "
             "energy and the charging of the input pins that switch (CLK and FCLK, or the arc's input), without the load's "
             "own. windo_tclkmux2_1 passes its inputs to its outputs through transmission gates, so its supply gives almost "
             "nothing and its input pins carry the energy. A ratio above 1.0 means that the Windo cell is the larger, "
             "slower or "
             "costlier.",
             ""]
    for corner in dict.fromkeys(row[2] for row in found):
        lines += [f"## {corner}", "", "| Windo cell | kit cell | figure | Windo | kit | ratio |", "|---|---|---|---|---|---|"]
        for cell, kit, row_corner, figure, ours, theirs, ratio in found:
            if row_corner == corner:
                words, unit = WORDS[figure]
                lines.append(f"| {cell} | {kit} | {words} ({unit}) | {ours:.4g} | {theirs:.4g} | {ratio:.2f} |")
        lines.append("")
    return "\n".join(lines)


def read_pairs(path):
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CompareError(f"cannot read {path}: {error}") from None
    return [(name, entry["kit_peer"], entry.get("compared_inputs")) for name, entry in table.items() if "kit_peer" in entry]


def corner_of(path):
    return Path(path).stem.split("__", 1)[-1]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m char.compare")
    parser.add_argument("--cells", default="char/cells.toml")
    parser.add_argument("--lib", action="append", required=True, help="a Windo library, one per corner")
    parser.add_argument("--kit", action="append", required=True, help="the kit cells' library at the same corner")
    parser.add_argument("--run", required=True, help="the run that made the libraries, as the documents name it")
    parser.add_argument("--csv", required=True)
    parser.add_argument("--markdown", required=True)
    options = parser.parse_args(argv)
    try:
        pairs = read_pairs(options.cells)
        if not pairs:
            raise CompareError(f"{options.cells} pairs no cell with a kit_peer")
        windo = {corner_of(path): cells_of(path) for path in options.lib}
        kit = {corner_of(path): cells_of(path) for path in options.kit}
        found = rows(pairs, windo, kit)
    except (CompareError, LibertyError) as error:
        sys.exit(f"char.compare: {error}")
    Path(options.csv).write_text(csv_text(found, options.run))
    Path(options.markdown).write_text(markdown_text(found, options.run))


if __name__ == "__main__":
    main()
