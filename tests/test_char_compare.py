import csv
from pathlib import Path

import pytest

from char import compare, libparse

ROOT = Path(__file__).resolve().parent.parent
HEADER = """library ("{name}") {{
  time_unit : "1ns";
  nom_voltage : 1.8;
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, "pf");
  lu_table_template ("delay_7x7") {{
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("0.01, 0.02, 0.05, 0.12, 0.28, 0.65, 1.5");
    index_2 ("0.0005, 0.0011, 0.0025, 0.0055, 0.012, 0.027, 0.06");
  }}
  power_lut_template ("energy_7x7") {{
    variable_1 : "input_transition_time";
    variable_2 : "total_output_net_capacitance";
    index_1 ("0.01, 0.02, 0.05, 0.12, 0.28, 0.65, 1.5");
    index_2 ("0.0005, 0.0011, 0.0025, 0.0055, 0.012, 0.027, 0.06");
  }}
{cells}
}}
"""


def table(kind, template, middle):
    rows = ", ".join('"' + ", ".join(f"{middle if (i, j) == (3, 3) else 0.001:g}" for j in range(7)) + '"' for i in range(7))
    return f'{kind} ("{template}") {{ values ({rows}); }}'


PIN_PF = 0.001


def inputs(*names):
    return "".join(f'pin ("{name}") {{ direction : "input"; capacitance : {PIN_PF}; }}\n' for name in names)


def static_cell(name, arcs, area=10, leakage=0.01):
    """arcs: [(related, rise ns, fall ns, rise pJ, fall pJ)] to X."""
    timing = "".join(f'timing () {{ related_pin : "{related}"; timing_sense : "positive_unate"; '
                     f'{table("cell_rise", "delay_7x7", rise)} {table("cell_fall", "delay_7x7", fall)} }}\n'
                     f'internal_power () {{ related_pin : "{related}"; {table("rise_power", "energy_7x7", up)} '
                     f'{table("fall_power", "energy_7x7", down)} }}\n'
                     for related, rise, fall, up, down in arcs)
    return (f'cell ("{name}") {{ area : {area}; cell_leakage_power : {leakage};\n{inputs("A", "B")}'
            f'pin ("X") {{ direction : "output"; function : "A & B";\n{timing}}} }}\n')


def dynamic_cell(name, data, clock, energies, area=20, leakage=0.02):
    """data: {pin: evaluate ns}; clock: evaluate ns; energies: (evaluate pJ, [precharge pJ])."""
    timing = "".join(f'timing () {{ related_pin : "{pin}"; timing_type : "combinational_rise"; '
                     f'{table("cell_rise", "delay_7x7", value)} }}\n' for pin, value in data.items())
    timing += (f'timing () {{ related_pin : "CLK"; timing_type : "combinational_rise"; {table("cell_rise", "delay_7x7", clock)} }}\n'
               f'timing () {{ related_pin : "A"; timing_type : "combinational_fall"; when : "!CLK&FCLK&B"; '
               f'{table("cell_fall", "delay_7x7", 5.0)} }}\n')
    power = f'internal_power () {{ related_pin : "CLK"; {table("rise_power", "energy_7x7", energies[0])} }}\n'
    power += "".join(f'internal_power () {{ related_pin : "CLK"; when : "S{at}"; {table("fall_power", "energy_7x7", value)} }}\n'
                     for at, value in enumerate(energies[1]))
    return (f'cell ("{name}") {{ area : {area}; cell_leakage_power : {leakage};\n{inputs("A", "B", "CLK", "FCLK")}'
            f'statetable ("CLK FCLK A B", "IQ") {{ table : "H H H H : - : H"; }}\n'
            f'pin ("X") {{ direction : "output"; function : "IQ";\n{timing}{power}}} }}\n')


def write(tmp_path, name, cells):
    path = tmp_path / f"{name}.lib"
    path.write_text(HEADER.format(name=name, cells="".join(cells)))
    return path


def figures_of(tmp_path, windo, kit):
    windo_path = write(tmp_path, "windo__tt_025C_1v80", [windo])
    kit_path = write(tmp_path, "kit__tt_025C_1v80", [kit])
    found = compare.rows([("windo_dand2f_1", "kit_and2_1", None)], {"tt_025C_1v80": compare.cells_of(windo_path)},
                         {"tt_025C_1v80": compare.cells_of(kit_path)})
    return {row[3]: row[4:] for row in found}


KIT = static_cell("kit_and2_1", [("A", 0.100, 0.120, 0.010, 0.002), ("B", 0.110, 0.090, 0.011, 0.003)])


@pytest.mark.parametrize("a, b", [(0.2, 0.3), (0.3, 0.2)])
def test_slowest_data_arc_in_either_order(tmp_path, a, b):
    windo = dynamic_cell("windo_dand2f_1", {"A": a, "B": b}, 0.25, (0.02, [0.01]))
    found = figures_of(tmp_path, windo, KIT)
    ours, theirs, ratio = found["data_delay_ps"]
    assert ours == pytest.approx(300) and theirs == pytest.approx(120) and ratio == pytest.approx(2.5)


def test_clock_arc_is_set_beside_the_kit_delay(tmp_path):
    found = figures_of(tmp_path, dynamic_cell("windo_dand2f_1", {"A": 0.2, "B": 0.2}, 0.06, (0.02, [0.01])), KIT)
    assert found["clk_delay_ps"] == pytest.approx((60, 120, 0.5))


@pytest.mark.parametrize("precharge", [[0.004, 0.009], [0.009, 0.004]])
def test_cycle_energy_takes_the_largest_precharge(tmp_path, precharge):
    found = figures_of(tmp_path, dynamic_cell("windo_dand2f_1", {"A": 0.2, "B": 0.2}, 0.2, (0.02, precharge)), KIT)
    ours, theirs, _ = found["cycle_energy_fj"]
    pins = 1.8 ** 2 * PIN_PF * 1000
    assert ours == pytest.approx(29 + 2 * pins) and theirs == pytest.approx(12 + pins)


def test_kit_energy_follows_its_slowest_arc(tmp_path):
    kit = static_cell("kit_and2_1", [("A", 0.100, 0.120, 0.010, 0.002), ("B", 0.130, 0.090, 0.020, 0.005)])
    found = figures_of(tmp_path, dynamic_cell("windo_dand2f_1", {"A": 0.2, "B": 0.2}, 0.2, (0.02, [0.01])), kit)
    assert found["cycle_energy_fj"][1] == pytest.approx(25 + 1.8 ** 2 * PIN_PF * 1000)


def test_area_and_leakage(tmp_path):
    found = figures_of(tmp_path, dynamic_cell("windo_dand2f_1", {"A": 0.2}, 0.2, (0.02, [0.01])), KIT)
    assert found["area_um2"] == pytest.approx((20, 10, 2.0)) and found["leakage_nw"] == pytest.approx((0.02, 0.01, 2.0))


def test_missing_library_fails(tmp_path):
    with pytest.raises(libparse.LibertyError):
        compare.cells_of(tmp_path / "absent.lib")


def test_garbled_library_fails(tmp_path):
    path = write(tmp_path, "windo__tt_025C_1v80", [KIT])
    path.write_text(path.read_text().replace('values ("', 'values ("0.1 0.2, ', 1))
    with pytest.raises(libparse.LibertyError):
        compare.cells_of(path)


def test_cell_without_data_arc_fails(tmp_path):
    windo = dynamic_cell("windo_dand2f_1", {}, 0.2, (0.02, [0.01]))
    with pytest.raises(compare.CompareError, match="no data arc"):
        figures_of(tmp_path, windo, KIT)


def test_missing_kit_cell_fails(tmp_path):
    with pytest.raises(compare.CompareError, match="not characterised"):
        figures_of(tmp_path, dynamic_cell("windo_dand2f_1", {"A": 0.2}, 0.2, (0.02, [0.01])), static_cell("other", [("A", 1, 1, 1, 1)]))


def test_committed_comparison_is_current():
    """doc/kit_comparison.csv against the libraries that make lib has just written, within the 1% of signoff's rebuilt."""
    libraries = {name: ROOT / "build" / "lib" / f"windo__{name}.lib" for name in ("tt_025C_1v80", "ss_100C_1v60")}
    kits = {name: ROOT / "build" / "kit" / f"kit__{name}.lib" for name in libraries}
    for path in [*libraries.values(), *kits.values()]:
        assert path.is_file(), f"{path} is missing; make lib writes it"
    found = compare.rows(compare.read_pairs(ROOT / "char" / "cells.toml"),
                         {name: compare.cells_of(path) for name, path in libraries.items()},
                         {name: compare.cells_of(path) for name, path in kits.items()})
    lines = [line for line in (ROOT / "doc" / "kit_comparison.csv").read_text().splitlines() if not line.startswith("#")]
    committed = {tuple(row[:4]): float(row[4]) for row in list(csv.reader(lines))[1:]}
    fresh = {row[:4]: row[4] for row in found}
    assert set(committed) == set(fresh)
    stale = [key for key, value in fresh.items() if abs(value - committed[key]) > 0.01 * abs(value) + 1e-9]
    assert not stale, f"doc/kit_comparison.csv is stale for {stale[:3]}; run make kit-comparison"
