import shutil
from pathlib import Path

import gdstk
import pytest

from char import datasheet, libparse

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "datasheet"
RUN = "the datasheet tests"
PINS = {
    "windo_dand2f_1": (4.60, ["A", "B", "CLK", "FCLK", "VGND", "VNB", "VPB", "VPWR", "X"]),
    "windo_tclkmux2_1": (22.54, ["CTRL1", "CTRL2", "CLK", "TAP1", "TAP2", "VGND", "VNB", "VPB", "VPWR", "DLY", "FT1", "FT2"]),
}


def write_gds(path, name, width, pins, layers=True):
    library = gdstk.Library()
    cell = library.new_cell(name)
    if layers:
        cell.add(gdstk.rectangle((-0.19, 1.305), (width + 0.19, 2.91), layer=64, datatype=20))
        cell.add(gdstk.rectangle((0.3, 0.3), (width - 0.3, 0.9), layer=65, datatype=20))
        cell.add(gdstk.rectangle((0.3, 1.6), (width - 0.3, 2.3), layer=65, datatype=20))
        cell.add(gdstk.rectangle((0.0, -0.24), (width, 0.24), layer=68, datatype=20))
        cell.add(gdstk.rectangle((0.0, 2.48), (width, 2.96), layer=68, datatype=20))
        for column in range(int(width / 0.46)):
            x = 0.23 + 0.46 * column
            cell.add(gdstk.rectangle((x - 0.075, 0.2), (x + 0.075, 2.4), layer=66, datatype=20))
            cell.add(gdstk.rectangle((x - 0.085, 1.1), (x + 0.085, 1.4), layer=67, datatype=20))
    else:
        cell.add(gdstk.rectangle((0, 0), (width, 2.72), layer=81, datatype=4))
    for index, pin in enumerate(pins):
        cell.add(gdstk.Label(pin, (0.23 + 0.46 * index, 1.2), layer=67, texttype=5))
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))


@pytest.fixture
def project(tmp_path):
    folder = tmp_path / "project"
    shutil.copytree(CASE, folder)
    for name, (width, pins) in PINS.items():
        write_gds(folder / "gds" / f"{name}.gds", name, width, pins)
    return folder


def arguments(folder):
    return ["--config", str(folder / "windo.toml"), "--root", str(folder), "--cells", str(folder / "cells.toml"),
            "--pending", str(folder / "pending"), "--spec", str(folder / "spec"), "--kit-lef", str(folder / "kit.lef"),
            "--run", RUN, "--out", str(folder / "out")]


def pages(folder):
    datasheet.main(arguments(folder))
    return {path.stem: path.read_text() for path in (folder / "out").glob("*.md")}


def fails(folder, words):
    with pytest.raises(SystemExit) as caught:
        datasheet.main(arguments(folder))
    message = str(caught.value.code)
    assert words in message, message
    assert not (folder / "out").exists() or not list((folder / "out").iterdir())


def edit(path, old, new, count=1):
    text = path.read_text()
    assert text.count(old) >= count, f"{old!r} is not in {path}"
    path.write_text(text.replace(old, new, count))


def row(page, start):
    found = [line for line in page.splitlines() if line.startswith(start)]
    assert len(found) == 1, (start, found)
    return [cell.strip() for cell in found[0].strip("|").split(" | ")]


# the page

def test_page_holds_each_section(project):
    page = pages(project)["windo_dand2f_1"]
    assert page.splitlines()[0] == f"<!-- written by make datasheets (python3 -m char.datasheet) from {RUN} -->"
    for heading in ("# windo_dand2f_1", "## Function", "## Pins", "## Legal states and input rules", "## Timing and energy",
                    "## Leakage", "## Specification", "## Area", "## Devices"):
        assert heading in page.splitlines(), heading
    assert "Footed domino AND2." in page
    assert "![layout of windo_dand2f_1](windo_dand2f_1.svg)" in page
    assert row(page, "| 1 | 1 |") == ["1", "1", "A & B, rising at most once"]
    assert row(page, "| CLK | input") == ["CLK", "input, clock", "1.17", "1.17"]
    assert row(page, "| A |") == ["A", "input", "1.47", "1.43"]
    assert "Port order: `A B CLK FCLK VGND VNB VPB VPWR X`." in page
    assert "At an input slew of 122 ps and a load of 5.48 fF." in page
    assert row(page, "| windo_dand2f_1 |") == ["windo_dand2f_1", "4.60", "2.72", "12.51", "1.00"]
    assert row(page, "| sky130_fd_sc_hd__and2_1 |") == ["sky130_fd_sc_hd__and2_1", "2.30", "2.72", "6.26", "2.00"]
    assert "7 devices: 4 nfet_01v8, 1 pfet_01v8, 2 pfet_01v8_hvt." in page
    assert (project / "out" / "windo_dand2f_1.svg").is_file()


def test_dynamic_arcs_one_row_each(project):
    page = pages(project)["windo_dand2f_1"]
    assert row(page, "| CLK rise to X rise |") == ["CLK rise to X rise", "evaluate", "", "201.5", "312.4", "10.3", "8.8"]
    assert row(page, "| FCLK rise to X rise |")[3:5] == ["201.6", "312.5"]
    assert row(page, "| CLK fall to X fall |") == ["CLK fall to X fall", "precharge", "`A&B`", "169.1", "247.3", "25.8", "20.9"]
    assert row(page, "| A fall to X fall |") == ["A fall to X fall", "ripple", "`!CLK&FCLK&B`", "57.4", "110.2", "27.3", "27.3"]
    assert row(page, "| B rise to X rise |")[1:5] == ["evaluate", "", "199.1", "304.6"]


def test_legal_rule_in_words(project):
    page = pages(project)["windo_dand2f_1"]
    assert ("While CLK is low, FCLK must be low or at least one input of the stack must be low. "
            "The stack is (A, B). Its legal setting in signoff is `CLK | !FCLK | !(A & B)`.") in page
    assert row(page, "| tied to CLK (first stage) |")[1:] == [
        "may be high", "stable before CLK rises, because a discharged stack can't recover"]
    assert row(page, "| held high, or driven by FT1 or FT2 |")[1:] == ["low", "may rise once while CLK is high"]


ONE_INPUT = 'rules = ["A must be low while CLK is low, unless FCLK is low."]\n'


def test_legal_rule_other_than_the_stacks_is_quoted(project):
    edit(project / "windo.toml", 'legal = "CLK | !FCLK | !(A & B)"', 'legal = "CLK | !FCLK | !A"')
    edit(project / "cells.toml", 'kit_peer = "sky130_fd_sc_hd__and2_1"\n', 'kit_peer = "sky130_fd_sc_hd__and2_1"\n' + ONE_INPUT)
    page = pages(project)["windo_dand2f_1"]
    assert ("A state is legal where `CLK | !FCLK | !A` holds.\n\n"
            "- A must be low while CLK is low, unless FCLK is low.\n") in page


def test_legal_rule_other_than_the_stacks_needs_rules(project):
    edit(project / "windo.toml", 'legal = "CLK | !FCLK | !(A & B)"', 'legal = "CLK | !FCLK | !A"')
    fails(project, "must give its rules in words")


@pytest.mark.parametrize("rules, words", [
    ('rules = "A must be low."\n', "must be a list of sentences"),
    ('rules = ["A must be low.", " "]\n', "must be a list of sentences"),
    ('rules = [3]\n', "must be a list of sentences"),
    ('rules = ["S and SN are never high together."]\n', "names none of the inputs A, B"),
])
def test_garbled_rules_fail(project, rules, words):
    edit(project / "cells.toml", 'kit_peer = "sky130_fd_sc_hd__and2_1"\n', 'kit_peer = "sky130_fd_sc_hd__and2_1"\n' + rules)
    fails(project, words)


def test_stack_rule_page_takes_rules_only_when_given(project):
    plain = pages(project)["windo_dand2f_1"]
    assert "\n- " not in plain.split("## Legal states and input rules")[1].split("## Timing")[0]
    edit(project / "cells.toml", 'kit_peer = "sky130_fd_sc_hd__and2_1"\n', 'kit_peer = "sky130_fd_sc_hd__and2_1"\n' + ONE_INPUT)
    shutil.rmtree(project / "out")
    ruled = pages(project)["windo_dand2f_1"]
    assert ruled.replace("\n\n- A must be low while CLK is low, unless FCLK is low.", "").replace(
        "| may be high where the rules above allow |", "| may be high |") == plain
    assert row(ruled, "| tied to CLK (first stage) |")[1] == "may be high where the rules above allow"


def test_dmux2f_rules_state_both_pairs():
    entry = datasheet.read_toml(ROOT / "char" / "cells.toml")["windo_dmux2f_1"]
    config = datasheet.read_toml(ROOT / "signoff" / "windo.toml")
    legal = next(cell["legal"] for cell in config["cell"] if cell["name"] == "windo_dmux2f_1")
    text = "\n".join(datasheet.legal_lines("windo_dmux2f_1", entry, legal))
    assert f"A state is legal where `{legal}` holds." in text
    rules = [line[2:] for line in text.splitlines() if line.startswith("- ")]
    assert len(rules) == 2
    assert "S and SN are a dual-rail pair and are never high together" in rules[0]
    assert "Both are low while CLK is low, and exactly one of them rises while CLK is high" in rules[0]
    assert "A0 and A1 are static data" in rules[1] and "stable before CLK rises" in rules[1]
    assert "| tied to CLK (first stage) | may be high where the rules above allow |" in text


def test_dynamic_cell_without_legal_rule_fails(project):
    edit(project / "windo.toml", 'legal = "CLK | !FCLK | !(A & B)"\n', "")
    fails(project, "windo_dand2f_1 is a dynamic cell with no legal rule")


def test_tclkmux2_truth_table_is_table_1(project):
    page = pages(project)["windo_tclkmux2_1"]
    assert row(page, "| CTRL1 | CTRL2 |") == ["CTRL1", "CTRL2", "DLY", "FT1", "FT2"]
    assert row(page, "| 0 | 0 |") == ["0", "0", "VPWR", "VPWR", "VPWR"]
    assert row(page, "| 0 | 1 |") == ["0", "1", "VPWR", "CLK", "CLK"]
    assert row(page, "| 1 | 0 |") == ["1", "0", "CLK", "TAP1", "CLK"]
    assert row(page, "| 1 | 1 |") == ["1", "1", "CLK", "CLK", "TAP2"]
    assert row(page, "| DLY | `") == ["DLY", "`!CTRL1 \\| CLK`"]
    assert "## Legal states and input rules" not in page


def test_static_arcs_pair_timing_and_energy_in_order(project):
    page = pages(project)["windo_tclkmux2_1"]
    assert row(page, "| CTRL2 to FT1 | inverting |") == [
        "CTRL2 to FT1", "inverting", "", "219.9 / 96", "337.5 / 137.7", "61.7 / 9.23", "61.7 / 9.23"]
    assert row(page, "| CTRL2 to FT1 | non-inverting |")[3:6] == ["111.7 / 211", "162.7 / 326.9", "4.33 / 5.48"]
    assert "internal energy of such an arc can be negative" in page


def test_static_function_unlike_the_liberty_fails(project):
    edit(project / "cells.toml", 'DLY = "!CTRL1 | CLK"', 'DLY = "CTRL1 | CLK"')
    fails(project, "the function of windo_tclkmux2_1 DLY is '!CTRL1 | CLK'")


def test_cell_without_stick_gets_no_page(project):
    written = pages(project)
    assert sorted(written) == ["windo_dand2f_1", "windo_tclkmux2_1"]
    assert not any("dor2f" in page for page in written.values())


def test_built_cell_missing_from_the_liberty_fails(project):
    edit(project / "lib" / "windo__ss_100C_1v60.lib", 'cell ("windo_dand2f_1")', 'cell ("windo_dand2f_2")')
    fails(project, "cell windo_dand2f_1 is built but not in the Liberty")


# Liberty

def test_missing_liberty_fails(project):
    (project / "lib" / "windo__ss_100C_1v60.lib").unlink()
    fails(project, "no such Liberty file")


def test_garbled_liberty_fails(project):
    edit(project / "lib" / "windo__tt_025C_1v80.lib", 'pin ("B") { direction : "input"; capacitance : 0.00134; }',
         'pin ("B") { direction : "input"; capacitance : 0.00134;')
    fails(project, "windo__tt_025C_1v80.lib")


def test_arc_missing_at_one_corner_fails(project):
    edit(project / "lib" / "windo__ss_100C_1v60.lib", 'related_pin : "FCLK";', 'related_pin : "CLK";', count=2)
    fails(project, "the arcs of windo_dand2f_1 differ between tt and ss")


def test_arc_without_energy_fails(project):
    edit(project / "lib" / "windo__tt_025C_1v80.lib", 'related_pin : "B";\n        when : "!CLK&FCLK&A";\n        fall_power',
         'related_pin : "B";\n        when : "!CLK&FCLK&A";\n        rise_power')
    fails(project, "has no internal energy")


MIDDLE = """library (test) {{
  lu_table_template (grid) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("{slews}");
    index_2 ("{loads}");
  }}
  cell (c) {{ pin (X) {{ timing () {{ cell_rise (grid) {{ values ({rows}); }} }} }} }}
}}
"""


def middle_table(points):
    axis = ", ".join(f"{0.01 * (at + 1):g}" for at in range(points))
    rows = ", ".join('"' + ", ".join(f"{row * 10 + column:g}" for column in range(points)) + '"' for row in range(points))
    library = libparse.parse(MIDDLE.format(slews=axis, loads=axis, rows=rows), "middle.lib").all("library")[0]
    library.parent = None
    return library.all("cell")[0].all("pin")[0].all("timing")[0].all("cell_rise")[0]


def test_middle_point_is_the_fourth_entry_of_each_axis():
    assert datasheet.middle_point(middle_table(4)) == (33, 0.04, 0.04)


def test_grid_of_three_points_has_no_middle_point():
    with pytest.raises(libparse.LibertyError, match="3 points on an axis"):
        datasheet.middle_point(middle_table(3))


# signoff's spec table

def test_pending_row_is_shown_as_not_measured(project):
    page = pages(project)["windo_dand2f_1"]
    cells = row(page, "| skew_dand2f_1 |")
    assert cells[3:] == ["not measured", "not measured", "not measured, open: the cell bench is not built yet"]
    assert row(page, "| precharge_dand2f_1 |")[2:] == ["at most 10 % of vdd", "0.5", "2.5", "met"]


def test_missed_row_gives_its_pending_reason(project):
    page = pages(project)["windo_tclkmux2_1"]
    assert row(page, "| skew_tclkmux2_1 |")[3:] == [
        "12.1", "17.2", "missed, open: the FT2 arcs are 17% apart; the sizing is not done"]


def test_not_measured_row_without_pending_reason_fails(project):
    edit(project / "pending", "windo:spec:skew_dand2f_1", "windo:spec:skew_dand2f_9")
    fails(project, "spec row skew_dand2f_1 is not measured and signoff/pending gives no reason")


def test_missing_spec_table_fails(project):
    (project / "spec" / "table.md").unlink()
    fails(project, "no spec table")


def test_unknown_status_fails(project):
    edit(project / "spec" / "table.md", "| % |  |  |  | not measured |", "| % |  |  |  | open |")
    fails(project, "status 'open' of skew_dand2f_1")


def test_table_row_with_a_missing_cell_fails(project):
    edit(project / "spec" / "table.md", "| 2.5 | % of vdd | ss | 0.5 | 2.5 | met |", "| 2.5 | % of vdd | ss | 0.5 | met |")
    fails(project, "table.md:3: cannot read")


def test_table_out_of_the_configuration_order_fails(project):
    edit(project / "windo.limits.toml", 'max = 15\nunit = "%"\nabout = "rise against fall delay at the middle slew and load"',
         'max = 12\nunit = "%"\nabout = "rise against fall delay at the middle slew and load"')
    fails(project, "is not skew_dand2f_1 (at most 12, %), so the table is stale")


def test_table_with_a_row_too_few_fails(project):
    lines = (project / "spec" / "table.md").read_text().splitlines()
    (project / "spec" / "table.md").write_text("\n".join(lines[:-1]) + "\n")
    fails(project, "holds 4 rows and the configuration 5")


def test_missing_values_fail(project):
    (project / "spec" / "values.csv").unlink()
    fails(project, "no values file")


def test_value_that_is_no_number_fails(project):
    edit(project / "spec" / "values.csv", "precharge_dand2f_1,tt,0.5,", "precharge_dand2f_1,tt,n/a,")
    fails(project, "value 'n/a' of precharge_dand2f_1 is not a number")


def test_value_of_an_unknown_corner_fails(project):
    edit(project / "spec" / "values.csv", "precharge_dand2f_1,tt,0.5,", "precharge_dand2f_1,ff,0.5,")
    fails(project, "'ff' of precharge_dand2f_1 names no corner")


@pytest.mark.parametrize("order", [("0.5", "3.5"), ("3.5", "0.5")])
def test_worst_value_under_a_max_is_the_greatest(project, order):
    first, second = order
    edit(project / "spec" / "values.csv", "precharge_dand2f_1,tt,0.5,% of vdd,layout",
         f"precharge_dand2f_1,tt,{first},% of vdd,layout\nprecharge_dand2f_1,tt,{second},% of vdd,layout")
    assert row(pages(project)["windo_dand2f_1"], "| precharge_dand2f_1 |")[3] == "3.5"


@pytest.mark.parametrize("order", [("690", "105"), ("105", "690")])
def test_worst_value_above_a_min_is_the_least(project, order):
    first, second = order
    edit(project / "spec" / "values.csv", "keeper_share_dand2f_1,tt,690,mV,layout",
         f"keeper_share_dand2f_1,tt,{first},mV,layout\nkeeper_share_dand2f_1,tt,{second},mV,schematic")
    shown = row(pages(project)["windo_dand2f_1"], "| keeper_share_dand2f_1 |")[3]
    assert shown == ("105 (schematic)" if second == "105" else "105")


# leakage

def test_leakage_least_and_greatest_at_each_corner(project):
    page = pages(project)["windo_dand2f_1"]
    assert row(page, "| tt |") == ["tt", "0.0141", "0.0093", "`!A&!B&!CLK&!FCLK&!X`", "0.0192", "`A&B&CLK&!FCLK&!X`"]
    assert row(page, "| ss |") == ["ss", "0.0165", "0.0102", "`A&B&CLK&FCLK&X`", "0.0245", "`A&!B&CLK&FCLK&!X`"]


@pytest.mark.parametrize("states", [[("a", 1.0), ("b", 2.0)], [("b", 2.0), ("a", 1.0)]])
def test_leakage_extremes_in_both_orders(states):
    assert datasheet.leakage_extremes(states) == (("a", 1.0), ("b", 2.0))


def test_leakage_tie_keeps_the_first_state():
    assert datasheet.leakage_extremes([("a", 1.0), ("b", 1.0)]) == (("a", 1.0), ("a", 1.0))


# layout

def test_missing_gds_fails(project):
    (project / "gds" / "windo_tclkmux2_1.gds").unlink()
    fails(project, "cannot read the GDS")


def test_garbled_gds_fails(project):
    path = project / "gds" / "windo_dand2f_1.gds"
    path.write_bytes(path.read_bytes()[:200])
    fails(project, "cannot read the GDS")


def test_gds_without_the_cell_fails(project):
    write_gds(project / "gds" / "windo_dand2f_1.gds", "other", 4.6, [])
    fails(project, "no cell windo_dand2f_1")


def test_gds_without_drawn_layers_fails(project):
    write_gds(project / "gds" / "windo_dand2f_1.gds", "windo_dand2f_1", 4.6, [], layers=False)
    fails(project, "holds none of the drawn layers")


def test_missing_lef_fails(project):
    (project / "lef" / "windo_dand2f_1.lef").unlink()
    fails(project, "no such LEF")


def test_lef_pins_unlike_the_liberty_fail(project):
    edit(project / "lef" / "windo_dand2f_1.lef", "  PIN FCLK\n", "  PIN FCLK2\n")
    fails(project, "the LEF has signal pins")


def test_kit_lef_without_the_peer_fails(project):
    edit(project / "kit.lef", "MACRO sky130_fd_sc_hd__mux2_1", "MACRO sky130_fd_sc_hd__mux2_2")
    fails(project, "no MACRO sky130_fd_sc_hd__mux2_1")


def test_svg_names_its_command_and_is_repeatable(project):
    pages(project)
    first = (project / "out" / "windo_dand2f_1.svg").read_text()
    shutil.rmtree(project / "out")
    pages(project)
    assert (project / "out" / "windo_dand2f_1.svg").read_text() == first
    lines = first.splitlines()
    assert lines[1].startswith("<!-- written by make datasheets (python3 -m char.datasheet) from ")
    assert 'id="0x' not in first
    assert ">FCLK</text>" in first


def test_svg_limit_is_inclusive():
    assert datasheet.svg_size_ok("x" * datasheet.SVG_LIMIT)
    assert not datasheet.svg_size_ok("x" * (datasheet.SVG_LIMIT + 1))


def test_picture_over_the_limit_fails(project):
    library = gdstk.Library()
    cell = library.new_cell("windo_dand2f_1")
    for column in range(60):
        for step in range(40):
            x, y = column * 0.4, step * 0.4
            cell.add(gdstk.rectangle((x, y), (x + 0.17, y + 0.17), layer=67, datatype=44))
    library.write_gds(str(project / "gds" / "windo_dand2f_1.gds"))
    fails(project, "over the 100000 allowed")


def test_picture_of_the_largest_built_cell_is_under_the_limit():
    config = datasheet.configuration(ROOT / "signoff" / "windo.toml", ROOT)
    built = datasheet.built_cells(config, ROOT)
    layouts = [ROOT / "build" / "gds" / f"{name}.gds" for name in built]
    missing = [str(path) for path in layouts if not path.is_file()]
    assert not missing, f"run make views first: {', '.join(missing)}"
    largest = max(layouts, key=lambda path: path.stat().st_size)
    _, _, pins = datasheet.lef_macro(ROOT / "build" / "lef" / f"{largest.stem}.lef", largest.stem)
    text = datasheet.layout_svg(largest, largest.stem, set(pins), largest)
    assert len(text.encode()) <= datasheet.SVG_LIMIT


# devices

def test_written_reasons_are_shown(project):
    page = pages(project)["windo_dand2f_1"]
    assert row(page, "| XOUTP |") == ["XOUTP", "pfet_01v8", "0.97 / 0.15", "the standard-Vt pull-up keeps X's rise within the skew row"]
    assert row(page, "| XKEEPER |") == ["XKEEPER", "pfet_01v8_hvt", "0.42 / 0.75", "long channel, so that evaluation slows by less than 10%"]


def test_pfet_01v8_without_reason_fails(project):
    edit(project / "cdl" / "windo_dand2f_1.cdl", "* pfet_01v8 XOUTP: the standard-Vt pull-up keeps X's rise within the skew row\n", "")
    fails(project, "XOUTP is a pfet_01v8 with no written reason")


def test_reason_under_another_word_does_not_count(project):
    edit(project / "cdl" / "windo_dand2f_1.cdl", "* pfet_01v8 XOUTP:", "* output XOUTP:")
    fails(project, "XOUTP is a pfet_01v8 with no written reason")


def test_reason_for_a_device_the_cell_lacks_fails(project):
    edit(project / "cdl" / "windo_dand2f_1.cdl", "* keeper XKEEPER:", "* keeper XKEEPER2:")
    fails(project, "names a device that windo_dand2f_1 does not hold")


def test_missing_netlist_subcircuit_fails(project):
    edit(project / "cdl" / "windo_tclkmux2_1.cdl", ".SUBCKT windo_tclkmux2_1", ".SUBCKT windo_tclkmux2_2")
    fails(project, "no .SUBCKT windo_tclkmux2_1")


# the other inputs

def test_missing_pending_list_fails(project):
    (project / "pending").unlink()
    fails(project, "no such pending list")


def test_pending_row_without_reason_fails(project):
    edit(project / "pending", "windo:spec:skew_tclkmux2_1                     the FT2 arcs", "windo:spec:skew_tclkmux2_1\nthe FT2 arcs")
    fails(project, "a pending row is a key and a reason")


def test_missing_cells_file_fails(project):
    (project / "cells.toml").unlink()
    fails(project, "cells.toml: no such file")


def test_built_cell_missing_from_the_cells_file_fails(project):
    edit(project / "cells.toml", "[windo_dand2f_1]", "[windo_dand2f_2]")
    fails(project, "windo_dand2f_1 is built but has no entry in the cells file")


def test_load_unit_other_than_one_picofarad_fails(project):
    edit(project / "lib" / "windo__ss_100C_1v60.lib", 'capacitive_load_unit (1, "pf");', 'capacitive_load_unit (1, "ff");')
    fails(project, "capacitive_load_unit is not 1 pf")
