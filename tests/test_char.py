import os
import stat
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from char import deck, liberty, logic, model, run  # noqa: E402

CASES = ROOT / "tests" / "cases" / "char"
CORNER = {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 25}


def dand2f(tmp_path):
    netlist = tmp_path / "windo_dand2f_1.spice"
    netlist.write_text((ROOT / "cdl" / "windo_dand2f_1.cdl").read_text())
    return model.make_cell("windo_dand2f_1", {"stacks": [["A", "B"]]}, netlist, "CLK | !FCLK | !(A & B)"), netlist


# slowest side state

def fake_edges(delays):
    keys = [("clock", at, "X", 1) for at in range(len(delays))]
    edges = {}
    for key, delay in zip(keys, delays):
        for i in range(model.POINTS):
            for j in range(model.POINTS):
                edges[key, (i, j)] = {"delay": delay, "slew": delay / 2, "energy": delay * 10}
    return keys, edges


class Grid:
    slews = [0] * model.POINTS
    loads = [0] * model.POINTS


@pytest.mark.parametrize("delays, chosen", [([1e-10, 2e-10], 1), ([2e-10, 1e-10], 0), ([1e-10, 3e-10, 2e-10], 1)])
def test_slowest_state_is_kept_in_either_order(delays, chosen):
    keys, edges = fake_edges(delays)
    table = run.slowest(keys, edges, Grid)
    assert (table["state"] == chosen).all()
    assert table["delay"][3, 3] == max(delays)
    assert table["slew"][3, 3] == max(delays) / 2


# grid limits

def test_plan_grid_passes():
    slews, loads = model.geometric(model.SLEWS_NS), model.geometric(model.LOADS_FF)
    model.check_grid(slews, loads, 1)
    assert slews[0] == pytest.approx(0.01) and slews[-1] == pytest.approx(1.5)
    assert loads[3] == pytest.approx(5.477, rel=1e-3)


@pytest.mark.parametrize("which, at, factor", [("slew", 0, 0.99), ("slew", -1, 1.01), ("load", 0, 0.99), ("load", -1, 1.01)])
def test_grid_point_just_past_a_limit_fails(which, at, factor):
    slews, loads = model.geometric(model.SLEWS_NS), model.geometric(model.LOADS_FF)
    values = slews if which == "slew" else loads
    values[at] *= factor
    with pytest.raises(model.CellError, match=f"the {which} index holds"):
        model.check_grid(slews, loads, 1)


def test_grid_scales_with_drive():
    loads = [load * 4 for load in model.geometric(model.LOADS_FF)]
    model.check_grid(model.geometric(model.SLEWS_NS), loads, 4)
    with pytest.raises(model.CellError):
        model.check_grid(model.geometric(model.SLEWS_NS), loads, 2)


# netlists

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(model.CellError, match="cannot read the netlist"):
        model.subckt_ports(tmp_path / "absent.spice", "windo_dand2f_1")


def test_netlist_without_the_cell_fails(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt other A Y\n.ends\n")
    with pytest.raises(model.CellError, match="holds no complete .subckt windo_dand2f_1"):
        model.subckt_ports(netlist, "windo_dand2f_1")


def test_truncated_netlist_fails(tmp_path):
    netlist = tmp_path / "windo_dand2f_1.spice"
    netlist.write_text((ROOT / "cdl" / "windo_dand2f_1.cdl").read_text().split(".ENDS")[0])
    with pytest.raises(model.CellError):
        model.subckt_ports(netlist, "windo_dand2f_1")


def test_function_naming_no_input_fails(tmp_path):
    _, netlist = dand2f(tmp_path)
    with pytest.raises(model.CellError, match="names Q"):
        model.make_cell("windo_dand2f_1", {"functions": {"X": "A & Q"}}, netlist)


# arcs of a dynamic cell

def test_dand2f_arcs(tmp_path):
    cell, _ = dand2f(tmp_path)
    names = [arc.name for group in model.groups_of(cell) for arc in group.arcs]
    assert names == ["CLK-X evaluate", "CLK-X precharge when A&B", "FCLK-X evaluate",
                     "A-X evaluate", "A-X ripple", "B-X evaluate", "B-X ripple"]
    ripple = next(arc for group in model.groups_of(cell) for arc in group.arcs if arc.name == "A-X ripple")
    assert ripple.when == "!CLK&FCLK&B" and ripple.timing_type == "combinational_fall"


def test_fclk_rises_after_clk_has_settled(tmp_path):
    cell, _ = dand2f(tmp_path)
    footer = next(group for group in model.groups_of(cell) if group.name == "footer")
    (arc,) = footer.arcs
    assert arc.related == "FCLK" and [edge.event for edge in arc.rises] == [2]
    slot = footer.slots[arc.rises[0].slot]
    assert slot.waves["CLK"].level(1) == 1 and slot.waves["FCLK"].level(1) == 0 and slot.waves["FCLK"].level(2) == 1
    assert footer.quiet[1] > 0


def test_cdlao22_clock_arc_takes_one_stack_states_only(tmp_path):
    netlist = tmp_path / "windo_cdlao22_1.spice"
    netlist.write_text(".subckt windo_cdlao22_1 A B C D CLK FCLK VGND VNB VPB VPWR X\n.ends\n")
    cell = model.make_cell("windo_cdlao22_1", {"stacks": [["A", "B"], ["C", "D"]]}, netlist,
                           "CLK | !FCLK | !((A & B) | (C & D))")
    clock = model.groups_of(cell)[0]
    evaluate = clock.arcs[0]
    states = [clock.slots[edge.slot].state for edge in evaluate.rises]
    assert "A&B&C&D" not in states and len(states) == 6
    assert len([arc for arc in clock.arcs if "precharge" in arc.name]) == 7


def test_leakage_states_are_legal(tmp_path):
    cell, _ = dand2f(tmp_path)
    whens = [when for when, _ in model.leakage_states(cell)]
    assert "A&B&!CLK&FCLK&!X" not in whens and "A&B&CLK&FCLK&X" in whens
    assert len(whens) == 15


def test_statetable_of_dand2f(tmp_path):
    cell, _ = dand2f(tmp_path)
    names, rows = liberty.statetable(cell)
    assert names == '"CLK FCLK A B"'
    assert rows == ["L L - - : - : L", "L H L - : - : L", "L H H L : - : L", "L H H H : - : N",
                    "H L - - : - : N", "H H H H : - : H", "H H L - : - : N", "H H H L : - : N"]


# ngspice output

def small_deck(tmp_path):
    cell, netlist = dand2f(tmp_path)
    return deck.Deck(cell, CORNER, netlist, "/pdk", model.groups_of(cell), model.leakage_states(cell))


def printed(built):
    built.text()
    return [f"{measure.name} = 1e-10\n" for measure in built.measures]


def test_every_measure_read(tmp_path):
    built = small_deck(tmp_path)
    values = run.parse(printed(built), built, "windo_dand2f_1 tt")
    assert len(values) == len(built.measures)


def test_missing_measure_names_arc_and_point(tmp_path):
    built = small_deck(tmp_path)
    lines = printed(built)
    lost = next(at for at, measure in enumerate(built.measures) if measure.kind == "delay" and measure.point == (2, 5))
    del lines[lost]
    with pytest.raises(run.RunError, match=r"the delay of arc .* at slew 0\.05313 ns, load 27\.02 fF was not measured"):
        run.parse(lines, built, "windo_dand2f_1 tt")


def test_garbled_measure_fails(tmp_path):
    built = small_deck(tmp_path)
    lines = printed(built)
    lines[3] = lines[3].replace("1e-10", "1.2.3e-10")
    with pytest.raises(run.RunError, match="not a number"):
        run.parse(lines, built, "windo_dand2f_1 tt")


def fake_ngspice(tmp_path, body):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return folder


def test_ngspice_that_stops_names_the_run(tmp_path, monkeypatch):
    built = small_deck(tmp_path)
    folder = fake_ngspice(tmp_path, "echo 'Error: could not find a valid modelname'\nexit 1\n")
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    with pytest.raises(run.RunError, match=r"windo_dand2f_1 tt: ngspice stopped \(exit 1\) in the run of CLK-X evaluate.*valid modelname"):
        run.simulate(built, tmp_path / "run")


def test_ngspice_without_its_last_line_fails(tmp_path, monkeypatch):
    built = small_deck(tmp_path)
    folder = fake_ngspice(tmp_path, "echo 'char: run 0 done'\nexit 0\n")
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    with pytest.raises(run.RunError, match="ngspice stopped"):
        run.simulate(built, tmp_path / "run")


def test_failed_run_leaves_no_liberty(tmp_path):
    folder = fake_ngspice(tmp_path, "exit 1\n")
    extracted, lef, out = tmp_path / "extracted", tmp_path / "lef", tmp_path / "lib"
    for path in (extracted, lef, out):
        path.mkdir()
    (extracted / "windo_dand2f_1.spice").write_text((ROOT / "cdl" / "windo_dand2f_1.cdl").read_text())
    (lef / "windo_dand2f_1.lef").write_text("MACRO windo_dand2f_1\n  SIZE 4.600 BY 2.720 ;\nEND windo_dand2f_1\n")
    stale = out / "windo__tt_025C_1v80.lib"
    stale.write_text("library (old) { }\n")
    cells = tmp_path / "cells.toml"
    cells.write_text('[windo_dand2f_1]\nstacks = [["A", "B"]]\n')
    environment = dict(os.environ, PATH=f"{folder}:{os.environ['PATH']}", PDK_ROOT=str(tmp_path))
    finished = subprocess.run([sys.executable, "-m", "char", "--cells", str(cells), "--extracted", str(extracted),
                               "--lef", str(lef), "--out", str(out), "--kit-out", str(tmp_path / "kit"),
                               "--runs", str(tmp_path / "runs"), "--jobs", "1"],
                              cwd=ROOT, env=environment, capture_output=True, text=True)
    assert finished.returncode != 0
    assert "no Liberty was written" in finished.stderr
    assert not stale.exists() and not list(out.glob("*.lib"))


# logic

@pytest.mark.parametrize("text, levels, expected", [("A & B", {"A": 1, "B": 1}, 1), ("A' B + C", {"A": 0, "B": 1, "C": 0}, 1),
                                                     ("!(A | B) ^ C", {"A": 0, "B": 0, "C": 1}, 0)])
def test_expressions(text, levels, expected):
    assert logic.Expression(text)(levels) == expected


@pytest.mark.parametrize("text", ["A & (B", "A & & B", ""])
def test_garbled_expression_fails(text):
    with pytest.raises(logic.ExpressionError):
        logic.Expression(text)


def test_lef_area(tmp_path):
    lef = tmp_path / "cell.lef"
    lef.write_text("MACRO windo_dand2f_1\n  SIZE 4.600 BY 2.720 ;\nEND windo_dand2f_1\n")
    assert liberty.lef_area(lef, "windo_dand2f_1") == pytest.approx(12.512)
    with pytest.raises(liberty.LibertyError):
        liberty.lef_area(lef, "windo_cdlao22_1")


def test_corner_names():
    assert liberty.corner_name(CORNER) == "tt_025C_1v80"
    assert liberty.corner_name({"process": "ss", "vdd": 1.6, "temp": 100}) == "ss_100C_1v60"
    assert liberty.corner_name({"process": "ff", "vdd": 1.95, "temp": -40}) == "ff_n40C_1v95"


# packing of groups into runs

@pytest.mark.parametrize("first, second, shared", [({}, {}, True), ({1: 0.5}, {}, False), ({}, {1: 0.5}, False),
                                                   ({1: 0.3}, {1: 0.5}, False), ({1: 0.5}, {1: 0.5}, True)])
def test_groups_share_a_run_only_when_quiet_alike(first, second, shared):
    slot = model.Slot({"A": model.Wave(0, (1, 2))})
    groups = [model.Group("first", [slot, slot], [], 2, quiet=first, settle=(0.3, 0.03, 0.0)),
              model.Group("second", [slot], [], 2, quiet=second, settle=(0.3, 0.03, 0.0))]
    runs = deck.pack(groups, 3)
    assert len(runs) == (1 if shared else 2)


# dual-rail select

def dmux2f_cell():
    table = model.read_cells(ROOT / "char" / "cells.toml")
    legal = model.legal_rules(ROOT / "signoff" / "windo.toml")["windo_dmux2f_1"]
    return model.make_cell("windo_dmux2f_1", table["windo_dmux2f_1"], ROOT / "cdl" / "windo_dmux2f_1.cdl", legal)


def selects_together(slots, events):
    return [(slot.state, event) for slot in slots for event in range(events + 1)
            if slot.waves.get("S", model.Wave(0)).level(event) and slot.waves.get("SN", model.Wave(0)).level(event)]


def test_dmux2f_arcs_never_raise_both_selects():
    cell = dmux2f_cell()
    groups = model.groups_of(cell)
    assert [group.name for group in groups] == ["clock", "footer", "A0", "A1", "S", "SN"]
    for group in groups:
        assert selects_together(group.slots, group.events) == [], group.name
    assert selects_together([slot for _, slot in model.leakage_states(cell)], 1) == []


@pytest.mark.parametrize("pin", ["S", "SN"])
def test_selects_together_is_seen_on_either_edge(pin):
    other = "SN" if pin == "S" else "S"
    slot = model.Slot({pin: model.Wave(1), other: model.Wave(0, (2,))}, "late")
    assert selects_together([slot], 2) == [("late", 2)]
