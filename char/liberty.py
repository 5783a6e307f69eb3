import itertools
import re
from pathlib import Path

import numpy as np

from .model import POWER, data_pins

PG_TYPES = {"VGND": "primary_ground", "VNB": "pwell", "VPB": "nwell", "VPWR": "primary_power"}
MAX_TRANSITION_NS = 1.5


class LibertyError(ValueError):
    pass


def corner_name(corner):
    temp, vdd = int(corner["temp"]), float(corner["vdd"])
    volts = f"{int(vdd)}v{round(vdd * 100) % 100:02d}"
    degrees = f"n{-temp}" if temp < 0 else f"{temp:03d}"
    return f"{corner['process']}_{degrees}C_{volts}"


def lef_area(path, name):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LibertyError(f"{name}: cannot read {path} ({error.strerror})") from None
    macro = re.search(rf"^MACRO\s+{re.escape(name)}\s*$(.*?)^END\s+{re.escape(name)}\s*$", text, re.MULTILINE | re.DOTALL)
    size = macro and re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", macro[1], re.MULTILINE)
    if not size:
        raise LibertyError(f"{name}: {path} gives no SIZE for the macro")
    return float(size[1]) * float(size[2])


def numbers(values, scale):
    return ", ".join(f"{value * scale:.7g}" for value in values)


def table_lines(kind, template, table, slews, loads, scale, indent):
    pad = " " * indent
    rows = [f'"{numbers(row, scale)}"' for row in table]
    lines = [f'{pad}{kind} ("{template}") {{',
             f'{pad}  index_1 ("{numbers(slews, 1)}");',
             f'{pad}  index_2 ("{numbers(loads, 1e-3)}");',
             f'{pad}  values ({(", " + chr(92) + chr(10) + pad + "          ").join(rows)});',
             f"{pad}}}"]
    return lines


def statetable(cell):
    """Rows for X: low in precharge unless FCLK is high with a stack on, high once evaluated, held otherwise."""
    data = data_pins(cell)
    seen = [pin for stack in cell.stacks for pin in stack]
    if len(seen) != len(set(seen)):
        raise LibertyError(f"{cell.name}: stacks that share an input have no statetable here")

    def off(stack):
        return [{**{pin: "H" for pin in stack[:at]}, stack[at]: "L"} for at in range(len(stack))]

    def on(stack):
        return {pin: "H" for pin in stack}

    everything_off = [dict(item for part in parts for item in part.items()) for parts in itertools.product(*map(off, cell.stacks))]
    some_on = []
    for at, stack in enumerate(cell.stacks):
        for parts in itertools.product(*map(off, cell.stacks[:at])):
            some_on.append({**dict(item for part in parts for item in part.items()), **on(stack)})
    rows = [("L", "L", {}, "L")]
    rows += [("L", "H", pattern, "L") for pattern in everything_off]
    rows += [("L", "H", pattern, "N") for pattern in some_on]
    rows += [("H", "L", {}, "N")]
    rows += [("H", "H", pattern, "H") for pattern in some_on]
    rows += [("H", "H", pattern, "N") for pattern in everything_off]
    text = [" ".join([clock, footer] + [pattern.get(pin, "-") for pin in data]) + f" : - : {after}"
            for clock, footer, pattern, after in rows]
    return f'"CLK FCLK {" ".join(data)}"', text


def cell_lines(cell, result, area, slews, loads):
    lines = [f'  cell ("{cell.name}") {{', f"    area : {area:.4f};"]
    leakage = result["leakage"]
    lines.append(f"    cell_leakage_power : {np.mean(list(leakage.values())) * 1e9:.6g};")
    for when, watts in leakage.items():
        lines += ["    leakage_power () {", f'      when : "{when}";', f"      value : {watts * 1e9:.6g};", "    }"]
    for pin in [pin for pin in cell.ports if pin in POWER]:
        lines += [f'    pg_pin ("{pin}") {{', f'      pg_type : "{PG_TYPES[pin]}";', f'      voltage_name : "{pin}";', "    }"]
    if cell.dynamic:
        names, rows = statetable(cell)
        joined = (", " + chr(92) + chr(10) + " " * 15).join(rows)
        lines += [f'    statetable ({names}, "IQ") {{', f'      table : "{joined}";', "    }"]
    for pin in cell.inputs:
        farads = result["capacitance"][pin]
        lines += [f'    pin ("{pin}") {{', '      direction : "input";']
        if pin == "CLK" and cell.dynamic:
            lines.append('      clock : "true";')
        lines += [f"      capacitance : {(farads['rise'] + farads['fall']) / 2 * 1e12:.6g};",
                  f"      rise_capacitance : {farads['rise'] * 1e12:.6g};",
                  f"      fall_capacitance : {farads['fall'] * 1e12:.6g};",
                  f"      max_transition : {MAX_TRANSITION_NS};",
                  '      related_power_pin : "VPWR";', '      related_ground_pin : "VGND";', "    }"]
    for pin in cell.outputs:
        function = "IQ" if cell.dynamic else cell.functions[pin].text
        lines += [f'    pin ("{pin}") {{', '      direction : "output";', f'      function : "{function}";',
                  f"      max_capacitance : {loads[-1] * 1e-3:.7g};",
                  '      related_power_pin : "VPWR";', '      related_ground_pin : "VGND";']
        for arc, tables in result["arcs"]:
            if arc.output != pin:
                continue
            lines += ["      timing () {", f'        related_pin : "{arc.related}";', f'        timing_sense : "{arc.sense}";',
                      f'        timing_type : "{arc.timing_type}";']
            if arc.when:
                lines.append(f'        when : "{arc.when}";')
            for edge in ("rise", "fall"):
                if edge in tables:
                    lines += table_lines(f"cell_{edge}", "delay_7x7", tables[edge]["delay"], slews, loads, 1e9, 8)
                    lines += table_lines(f"{edge}_transition", "delay_7x7", tables[edge]["slew"], slews, loads, 1e9, 8)
            lines.append("      }")
        for arc, tables in result["arcs"]:
            if arc.output != pin:
                continue
            lines += ["      internal_power () {", f'        related_pin : "{arc.related}";']
            if arc.when:
                lines.append(f'        when : "{arc.when}";')
            for edge in ("rise", "fall"):
                if edge in tables:
                    lines += table_lines(f"{edge}_power", "energy_7x7", tables[edge]["energy"], slews, loads, 1e12, 8)
            lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return lines


def library_text(name, corner, cells, command):
    """cells: [(cell, result, area)] in the library's order."""
    vdd, temp = float(corner["vdd"]), float(corner["temp"])
    slews, loads = None, None
    conditions = corner_name(corner)
    lines = [f"/* written by {command} */",
             f'library ("{name}") {{',
             '  technology ("cmos");',
             '  delay_model : "table_lookup";',
             '  time_unit : "1ns";',
             '  voltage_unit : "1V";',
             '  current_unit : "1mA";',
             '  leakage_power_unit : "1nW";',
             '  pulling_resistance_unit : "1kohm";',
             '  capacitive_load_unit (1, "pf");']
    for edge in ("rise", "fall"):
        lines += [f"  input_threshold_pct_{edge} : 50;", f"  output_threshold_pct_{edge} : 50;",
                  f"  slew_lower_threshold_pct_{edge} : 20;", f"  slew_upper_threshold_pct_{edge} : 80;"]
    lines += ["  slew_derate_from_library : 1;",
              f"  nom_process : 1;", f"  nom_temperature : {temp:g};", f"  nom_voltage : {vdd:g};",
              f"  default_max_transition : {MAX_TRANSITION_NS};",
              f'  operating_conditions ("{conditions}") {{', "    process : 1;", f"    temperature : {temp:g};",
              f"    voltage : {vdd:g};", "  }", f'  default_operating_conditions : "{conditions}";']
    first = cells[0][0]
    from .model import grid
    slews, loads = grid(first)
    lines += ['  lu_table_template ("delay_7x7") {', '    variable_1 : "input_net_transition";',
              '    variable_2 : "total_output_net_capacitance";',
              f'    index_1 ("{numbers(slews, 1)}");', f'    index_2 ("{numbers(loads, 1e-3)}");', "  }",
              '  power_lut_template ("energy_7x7") {', '    variable_1 : "input_transition_time";',
              '    variable_2 : "total_output_net_capacitance";',
              f'    index_1 ("{numbers(slews, 1)}");', f'    index_2 ("{numbers(loads, 1e-3)}");', "  }"]
    for cell, result, area in cells:
        cell_slews, cell_loads = grid(cell)
        lines += cell_lines(cell, result, area, cell_slews, cell_loads)
    lines.append("}")
    return "\n".join(lines) + "\n"
