import hashlib
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import cell_bench  # noqa: E402
import cell_decks  # noqa: E402
import cell_figures  # noqa: E402
import cell_states  # noqa: E402
from cell_states import BenchError, Node  # noqa: E402

CASES = ROOT / "tests" / "cases" / "bench"
VDD = 1.8


def cell(bench, netlist=None):
    return cell_states.load_cell(bench, netlist or ROOT / "cdl" / f"windo_{bench}.cdl")


def levels(text, pins="ABCD"):
    return dict(zip(pins, (int(bit) for bit in text)))


# state and pair lists against a hand count

def test_dand2f_states():
    dand2f = cell("dand2f_1")
    assert cell_states.evaluating_states(dand2f) == [levels("11", "AB")]
    assert cell_states.idle_states(dand2f) == [levels(bits, "AB") for bits in ("00", "01", "10")]
    held = cell_states.precharge_states(dand2f)
    assert held == [(levels(bits, "AB"), 0) for bits in ("00", "01", "10", "11")] + \
        [(levels(bits, "AB"), 1) for bits in ("00", "01", "10")]
    assert cell_states.noise_cases(dand2f) == [("stack1", ("A", "B"))]


def test_dand2f_pairs():
    pairs = cell_states.share_pairs(cell("dand2f_1"))
    eleven = levels("11", "AB")
    idle = [levels(bits, "AB") for bits in ("00", "01", "10")]
    assert pairs == [("at_fall", eleven, now) for now in idle] + [("after_fall", eleven, now) for now in idle] + \
        [("window_at_fall", eleven, eleven), ("window_after_fall", eleven, eleven)]


def test_cdlao22_states():
    cdlao22 = cell("cdlao22_1")
    evaluating = ["0011", "0111", "1011", "1100", "1101", "1110", "1111"]
    assert cell_states.evaluating_states(cdlao22) == [levels(bits) for bits in evaluating]
    idle = [format(value, "04b") for value in range(16) if format(value, "04b") not in evaluating]
    assert len(idle) == 9
    assert cell_states.idle_states(cdlao22) == [levels(bits) for bits in idle]
    held = cell_states.precharge_states(cdlao22)
    assert len(held) == 16 + 9
    assert [state for state, footer in held if footer] == [levels(bits) for bits in idle]
    assert cell_states.noise_cases(cdlao22) == [("stack1", ("A", "B")), ("stack2", ("C", "D")),
                                                ("all", ("A", "B", "C", "D"))]


def test_cdlao22_pairs():
    pairs = cell_states.share_pairs(cell("cdlao22_1"))
    counts = {history: sum(1 for pair in pairs if pair[0] == history) for history in cell_states.HISTORIES}
    assert counts == {"at_fall": 7 * 9, "after_fall": 7 * 9, "window_at_fall": 7 * 7, "window_after_fall": 7 * 7}
    stacked = {tuple(now.values()) for history, _, now in pairs if history.startswith("window")}
    assert stacked == {tuple(levels(bits).values()) for bits in ("0011", "0111", "1011", "1100", "1101", "1110", "1111")}
    assert all(not (now["A"] and now["B"]) and not (now["C"] and now["D"]) for history, _, now in pairs
               if not history.startswith("window"))


def test_tclkmux2_arcs_follow_table_1():
    arcs = cell_states.static_arcs(cell("tclkmux2_1"))
    found = {(dict(arc.held)["CTRL1"], dict(arc.held)["CTRL2"], arc.pin, output, inverting)
             for arc in arcs for output, inverting in arc.outputs}
    assert found == {(0, 1, "CLK", "FT1", False), (0, 1, "CLK", "FT2", False),
                     (1, 0, "CLK", "DLY", False), (1, 0, "TAP1", "FT1", False), (1, 0, "CLK", "FT2", False),
                     (1, 1, "CLK", "DLY", False), (1, 1, "CLK", "FT1", False), (1, 1, "TAP2", "FT2", False)}
    # every level of the two other clock inputs, for each of the five moving inputs
    assert len(arcs) == 5 * 4
    assert all(pin not in ("CTRL1", "CTRL2") for pin in (arc.pin for arc in arcs))


def test_tclkdly_arcs():
    arcs = cell_states.static_arcs(cell("tclkdly_1"))
    assert [(arc.pin, arc.held, arc.outputs) for arc in arcs] == [("A", (), (("Y1", True), ("Y2", True)))]


# inner nodes

def test_nodes_of_the_schematics():
    assert cell_states.inner_nodes((ROOT / "cdl" / "windo_dand2f_1.cdl").read_text(), cell("dand2f_1")) == \
        [Node("dyn", "fb", 0)]
    assert cell_states.inner_nodes((ROOT / "cdl" / "windo_cdlao22_1.cdl").read_text(), cell("cdlao22_1")) == \
        [Node("dyn1", "fb1", 0), Node("dyn2", "fb2", 1)]


def test_nodes_of_resized_cells():
    netlist = CASES / "windo_dand2f_1_feedback.spice"
    assert cell_states.inner_nodes(netlist.read_text(), cell("dand2f_1", netlist)) == [Node("dyn", "fb", 0)]
    netlist = CASES / "windo_cdlao22_1_extracted.spice"
    assert cell_states.inner_nodes(netlist.read_text(), cell("cdlao22_1", netlist)) == \
        [Node("dyn1", "fb1", 0), Node("dyn2", "fb2", 1)]


@pytest.mark.parametrize("old, new, message", [
    ("dyn2", "net_9_9", "no dynamic node dyn2"),
    ("fb1", "fb3", "fb3 has no dynamic node"),
    ("s1a", "dyn3", "dyn3, which belongs to no stack"),
])
def test_missing_or_stray_nodes_fail(old, new, message):
    text = (CASES / "windo_cdlao22_1_extracted.spice").read_text().replace(old, new)
    with pytest.raises(BenchError, match=message):
        cell_states.inner_nodes(text, cell("cdlao22_1", CASES / "windo_cdlao22_1_extracted.spice"))



SHARED = ROOT / "cdl" / "windo_dor2f_1.cdl"


def shared_cell(nodes=None):
    entry = {"stacks": [["A"], ["B"]]} if nodes is None else {"stacks": [["A"], ["B"]], "nodes": nodes}
    return cell_states.make_cell("windo_dor2f_1", entry, SHARED, "CLK | !FCLK | !(A | B)")


def test_two_stacks_take_two_nodes_unless_told():
    with pytest.raises(BenchError, match="no dynamic node dyn1 dyn2"):
        cell_states.inner_nodes(SHARED.read_text(), shared_cell())


@pytest.mark.parametrize("nodes", [0, 3, True, "1"])
def test_node_count_other_than_one_or_each_stack_fails(nodes):
    with pytest.raises(cell_states.CellError, match="nodes ="):
        shared_cell(nodes)


def test_shared_node_beside_a_numbered_one_fails():
    text = SHARED.read_text().replace("XA dyn A foot", "XA dyn1 A foot")
    with pytest.raises(BenchError, match="dyn1, which belongs to no stack of 2 on 1 node"):
        cell_states.inner_nodes(text, shared_cell(1))

def test_netlist_without_the_cell_fails():
    with pytest.raises(BenchError, match="no complete .subckt windo_dand2f_1"):
        cell_states.inner_nodes((CASES / "windo_cdlao22_1_extracted.spice").read_text(), cell("dand2f_1"))


# sources

def test_pwl_edges():
    text = cell_decks.pwl(0, [(2.0, 1), (1.0, 1), (3.0, 0.4)], VDD, ramp=0.2)
    assert text == "pwl(0.000000n 0 1.000000n 0 1.200000n 1.8 3.000000n 1.8 3.200000n 0.72)"


@pytest.mark.parametrize("second, fails", [(1.2, True), (1.2000001, False)])
def test_pwl_edge_just_past_the_last(second, fails):
    changes = [(1.0, 1), (second, 0)]
    if fails:
        with pytest.raises(BenchError, match="starts before"):
            cell_decks.pwl(0, changes, VDD, ramp=0.2)
    else:
        cell_decks.pwl(0, changes, VDD, ramp=0.2)


def test_share_deck_orders_each_pair():
    dand2f = cell("dand2f_1")
    deck, pairs = cell_decks.share(dand2f, [Node("dyn", "", 0)], VDD)
    lowest = [key for key in deck.measures.values() if key[0] == "lowest"]
    assert len(lowest) == len(pairs)
    source = next(line for line in deck.circuit if line.startswith("vfclk2 "))
    times = [float(value) for value in re.findall(r"([\d.]+)n", source)]
    # the test window closes (FCLK falls) inside the present evaluation, before CLK falls
    present = cell_decks.SHARE_LEAD + cell_decks.SHARE_PERIOD
    assert times[-2] == pytest.approx(present + cell_decks.RAMP_NS + cell_decks.WINDOW_GAP)
    assert times[-2] < present + cell_decks.SHARE_HIGH


# simulator output

def small_deck():
    deck = cell_decks.Deck("test")
    deck.measure(("lowest", 0, 0), "min v(a)")
    deck.measure(("lowest", 1, 0), "min v(b)")
    return deck


def test_measures_are_read():
    lines = ["m0                  =  1.7e+00 at=  1e-09", "m1 = 1.6", cell_decks.FINISHED]
    assert cell_figures.read_measures(lines, small_deck(), "test") == {("lowest", 0, 0): 1.7, ("lowest", 1, 0): 1.6}


@pytest.mark.parametrize("lines, message", [
    (["m0 = 1.7", cell_decks.FINISHED], "m1 .* was not measured"),
    (["m0 = 1.7", "m1 = abc", cell_decks.FINISHED], "not a number"),
    (["m0 = 1.7", "m1 = nan", cell_decks.FINISHED], "m1 = nan"),
    (["m0 = 1.7", "m1 = 1.6", "m1 = 1.5", cell_decks.FINISHED], "printed twice"),
    (["m0 = 1.7", "m1 = 1.6"], "stopped before the end"),
    (["m0 = 1.7", "Error: measure  m1  : out of interval", "m1 = 1.6", cell_decks.FINISHED], "reported"),
    ([], "stopped before the end"),
])
def test_missing_or_garbled_output_fails(lines, message):
    with pytest.raises(BenchError, match=message):
        cell_figures.read_measures(lines, small_deck(), "test")


# limits

@pytest.mark.parametrize("value, fails", [(0.9 * VDD, False), (0.9 * VDD - 1e-6, True)])
def test_settled_high_limit(value, fails):
    if fails:
        with pytest.raises(BenchError, match="below 90%"):
            cell_figures.need_high(value, VDD, "X")
    else:
        cell_figures.need_high(value, VDD, "X")


@pytest.mark.parametrize("value, fails", [(0.1 * VDD, False), (0.1 * VDD + 1e-6, True)])
def test_settled_low_limit(value, fails):
    if fails:
        with pytest.raises(BenchError, match="above 10%"):
            cell_figures.need_low(value, VDD, "X")
    else:
        cell_figures.need_low(value, VDD, "X")


def test_skew_is_the_difference_over_the_smaller():
    assert cell_figures.skew(200e-12, 230e-12) == pytest.approx(15.0)
    assert cell_figures.skew(230e-12, 200e-12) == pytest.approx(15.0)


@pytest.mark.parametrize("first, second", [(0.0, 1e-10), (1e-10, -1e-12)])
def test_delay_that_is_not_positive_fails(first, second):
    with pytest.raises(BenchError, match="not positive"):
        cell_figures.skew(first, second)


# worst, least and greatest

@pytest.mark.parametrize("output, feedback, threshold", [(0.82, 0.78, 0.82), (0.78, 0.82, 0.82), (0.8, None, 0.8)])
def test_higher_threshold_is_kept(output, feedback, threshold):
    nodes = [Node("dyn", "fb" if feedback is not None else "", 0)]
    values = {("output",): output, **({("feedback", 0): feedback} if feedback is not None else {})}
    assert cell_figures.thresholds(values, nodes)[0]["threshold"] == threshold


def two_nodes(feedback=(0.7, 0.7)):
    nodes = [Node("dyn1", "fb1", 0), Node("dyn2", "fb2", 1)]
    values = {("output",): 0.8, ("feedback", 0): feedback[0], ("feedback", 1): feedback[1]}
    return nodes, cell_figures.thresholds(values, nodes)


@pytest.mark.parametrize("lows, case, node", [((1.7, 1.6, 1.75, 1.72), 0, "dyn2"), ((1.75, 1.72, 1.7, 1.6), 1, "dyn2"),
                                              ((1.6, 1.7, 1.75, 1.72), 0, "dyn1")])
def test_lowest_node_is_kept(lows, case, node):
    nodes, held = two_nodes()
    values = {("lowest", 0, 0): lows[0], ("lowest", 0, 1): lows[1], ("lowest", 1, 0): lows[2], ("lowest", 1, 1): lows[3]}
    result = cell_figures.noise(values, [("a", ()), ("b", ())], nodes, held)
    assert (result["case"], result["node"]) == (case, node)
    assert result["keeper_noise_mv"] == pytest.approx((min(lows) - 0.8) * 1000)


@pytest.mark.parametrize("feedback, node", [((0.9, 0.7), "dyn1"), ((0.7, 0.9), "dyn2")])
def test_each_node_takes_its_own_feedback_threshold(feedback, node):
    nodes, held = two_nodes(feedback)
    values = {("lowest", 0, 0): 1.70, ("lowest", 0, 1): 1.70}
    result = cell_figures.noise(values, [("a", ())], nodes, held)
    assert result["node"] == node
    assert result["keeper_noise_mv"] == pytest.approx(800.0)


def share_values(lows):
    values = {("lowest", index, 0): low for index, low in enumerate(lows)}
    values.update({("evaluated", index): VDD for index in range(len(lows))})
    return values


@pytest.mark.parametrize("lows, pair", [((1.75, 1.70), 1), ((1.70, 1.75), 0)])
def test_worst_share_pair_is_kept(lows, pair):
    nodes = [Node("dyn", "", 0)]
    held = cell_figures.thresholds({("output",): 0.82}, nodes)
    pairs = [("at_fall", {"A": 1}, {"A": 0})] * 2
    result = cell_figures.share(share_values(lows), pairs, nodes, held, VDD)
    assert result["pair"] == pair
    assert result["keeper_share_mv"] == pytest.approx(880.0)


def test_share_without_the_previous_evaluation_fails():
    nodes = [Node("dyn", "", 0)]
    held = cell_figures.thresholds({("output",): 0.82}, nodes)
    values = share_values((1.75,))
    values["evaluated", 0] = 1.5
    with pytest.raises(BenchError, match="previous vector"):
        cell_figures.share(values, [("at_fall", {"A": 1}, {"A": 0})], nodes, held, VDD)


@pytest.mark.parametrize("highest, state", [((0.002, 0.003), 1), ((0.003, 0.002), 0)])
def test_highest_precharge_level_is_kept(highest, state):
    states = [({"A": 0}, 0), ({"A": 1}, 0)]
    values = {("highest", index): value for index, value in enumerate(highest)}
    values.update({("evaluated", index): VDD for index in range(2)})
    result = cell_figures.precharge(values, states, VDD)
    assert result["state"] == state
    assert result["precharge_pct"] == pytest.approx(0.003 / VDD * 100)


def dynamic_skew_values(rows):
    values = {}
    for index, (evaluate, precharge) in enumerate(rows):
        values.update({("evaluate", index): evaluate, ("precharge", index): precharge,
                       ("high", index): VDD, ("low", index): 0.0})
    return values


@pytest.mark.parametrize("rows, state", [(((200e-12, 210e-12), (180e-12, 230e-12)), 1),
                                         (((180e-12, 230e-12), (200e-12, 210e-12)), 0)])
def test_worst_skew_state_is_kept(rows, state):
    result = cell_figures.skew_dynamic(dynamic_skew_values(rows), [{"A": 1}, {"B": 1}], VDD)
    assert result["state"] == state
    assert result["skew_pct"] == pytest.approx(50 / 180 * 100)
    assert (result["skew_evaluate_ps"], result["skew_precharge_ps"]) == pytest.approx((180, 230))


def test_unsettled_evaluation_fails():
    values = dynamic_skew_values([(200e-12, 210e-12)])
    values["high", 0] = 1.0
    with pytest.raises(BenchError, match="end of the evaluation"):
        cell_figures.skew_dynamic(values, [{"A": 1}], VDD)


def static_values(delays):
    values = {}
    for index, (rise, fall) in enumerate(delays):
        values.update({("delay", index, "Y", "rise"): rise, ("delay", index, "Y", "fall"): fall,
                       ("level", index, "Y", "rise"): VDD, ("level", index, "Y", "fall"): 0.0})
    return values


@pytest.mark.parametrize("delays, arc", [(((100e-12, 105e-12), (100e-12, 120e-12)), 1),
                                         (((100e-12, 120e-12), (100e-12, 105e-12)), 0)])
def test_worst_static_arc_is_kept(delays, arc):
    arcs = [cell_states.StaticArc((), "A", (("Y", False),))] * 2
    result = cell_figures.skew_static(static_values(delays), arcs, VDD)
    assert result["arc"] == arc
    assert result["skew_pct"] == pytest.approx(20.0)


@pytest.mark.parametrize("rise, fall, tap", [(160e-12, 150e-12, 10.0), (150e-12, 160e-12, -10.0)])
def test_tap_skew_is_rise_less_fall(rise, fall, tap):
    rows = [(0.0, 0, "Y1", rise, fall), (0.0, 0, "Y2", 300e-12, 300e-12)]
    found = cell_figures.tap_skews(rows, {"tap1_skew_ps": "Y1", "tap2_skew_ps": "Y2"})
    assert found == pytest.approx({"tap1_skew_ps": tap, "tap2_skew_ps": 0.0})


def test_missing_tap_fails():
    with pytest.raises(BenchError, match="0 arcs end at Y2"):
        cell_figures.tap_skews([(0.0, 0, "Y1", 1e-10, 1e-10)], {"tap2_skew_ps": "Y2"})


# the command

def environment(tmp_path, vdd="1.8", netlist=None):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 25\n.param vdd=1.8\n")
    return {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": vdd, "SIGNOFF_DIR": str(tmp_path / "run"),
            "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist or ROOT / "cdl" / "windo_dand2f_1.cdl")}


def garbled(text, folder):
    return ["m0 = 0.8O", cell_decks.FINISHED]


def silent(text, folder):
    return []


def stopped(text, folder):
    raise BenchError("ngspice stopped with exit 1")


@pytest.mark.parametrize("runner", [garbled, silent, stopped])
def test_bad_simulation_exits_non_zero_and_prints_no_figure(tmp_path, capsys, runner):
    assert cell_bench.main(["dand2f_1"], environment(tmp_path), runner) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("change, message", [
    (lambda env: env.pop("SIGNOFF_NETLIST"), "SIGNOFF_NETLIST is not set"),
    (lambda env: env.update(SIGNOFF_VDD="1.6"), "does not set .param vdd=1.6"),
    (lambda env: env.update(SIGNOFF_VDD="1.800001"), "does not set .param vdd=1.8"),
    (lambda env: env.update(SIGNOFF_VDD="high"), "not a number"),
    (lambda env: env.update(SIGNOFF_HEADER="/nonexistent/header.spice"), "missing"),
])
def test_bad_environment_exits_non_zero(tmp_path, capsys, change, message):
    env = environment(tmp_path)
    change(env)
    assert cell_bench.main(["dand2f_1"], env, silent) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and message in captured.err


def test_netlist_without_a_dynamic_node_exits_non_zero(tmp_path, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((ROOT / "cdl" / "windo_dand2f_1.cdl").read_text().replace("dyn", "net_1"))
    assert cell_bench.main(["dand2f_1"], environment(tmp_path, netlist=netlist), silent) == 1
    assert "no dynamic node dyn" in capsys.readouterr().err


def test_unknown_cell_exits_non_zero(tmp_path, capsys):
    assert cell_bench.main(["nokit_1"], environment(tmp_path), silent) == 1
    assert capsys.readouterr().out == ""


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BenchError, match="cannot start ngspice"):
        cell_bench.simulate("title\n.end\n", tmp_path / "run")


# dual-rail select

DMUX2F = "A0 A1 S SN".split()


def test_dmux2f_states():
    dmux2f = cell("dmux2f_1")
    evaluating = [levels(bits, DMUX2F) for bits in ("0110", "1001", "1101", "1110")]
    assert cell_states.evaluating_states(dmux2f) == evaluating
    idle = cell_states.idle_states(dmux2f)
    assert len(idle) == 8 and not any(state["S"] and state["SN"] for state in idle)
    assert cell_states.fullest_state(dmux2f) == levels("1101", DMUX2F)
    # 40% on S and SN together is a noise case, not a logic state
    assert cell_states.noise_cases(dmux2f)[-1] == ("all", ("A1", "S", "A0", "SN"))


def test_dmux2f_pairs_never_raise_both_selects():
    pairs = cell_states.share_pairs(cell("dmux2f_1"))
    assert pairs and all(not (state["S"] and state["SN"]) for _, before, now in pairs for state in (before, now))
    windows = {tuple(now.values()) for history, _, now in pairs if history.startswith("window")}
    assert windows == {tuple(levels(bits, DMUX2F).values()) for bits in ("0110", "1001", "1101", "1110")}


def waveform(line):
    """(time in ns, volts) corners of a pwl source line."""
    numbers = re.search(r"pwl\((.*)\)", line)[1].split()
    return [(float(time.rstrip("n")), float(value)) for time, value in zip(numbers[::2], numbers[1::2])]


def level_at(points, time):
    for (start, low), (end, high) in zip(points, points[1:]):
        if start <= time <= end:
            return low if end == start else low + (high - low) * (time - start) / (end - start)
    return points[-1][1]


def both_high(first, second):
    """Times at which two sources that never go below 0 V are both above it. Between corners both are straight,
    so each is above 0 V all through the span or nowhere inside it, and the corners and middles are enough."""
    corners = sorted({time for time, _ in first + second})
    times = sorted(set(corners) | {(start + end) / 2 for start, end in zip(corners, corners[1:])})
    return [time for time in times if level_at(first, time) > 0 and level_at(second, time) > 0]


def test_dmux2f_precharge_deck_never_raises_both_selects():
    deck, states = cell_decks.precharge(cell("dmux2f_1"), VDD)
    sources = {line.split()[0]: waveform(line) for line in deck.circuit if "pwl(" in line}
    assert both_high(sources["vs"], sources["vsn"]) == []
    assert not any(state["S"] and state["SN"] for state, _ in states)
    # each evaluation before a low-phase state is the fullest legal one
    assert level_at(sources["vs"], 1.0) == 0 and level_at(sources["vsn"], 1.0) == VDD


@pytest.mark.parametrize("first, second, overlap", [
    ([(0, 0), (1, 0), (1.2, 1.8)], [(0, 1.8), (0.8, 1.8), (1.0, 0)], []),
    ([(0, 0), (1, 0), (1.2, 1.8)], [(0, 1.8), (0.8, 1.8), (1.002, 0)], [1.001]),
    ([(0, 1.8), (0.8, 1.8), (1.002, 0)], [(0, 0), (1, 0), (1.2, 1.8)], [1.001]),
])
def test_overlap_check_catches_an_edge_just_late(first, second, overlap):
    assert both_high(first, second) == overlap


@pytest.mark.parametrize("bench", ["dand2f_1", "cdlao22_1"])
def test_precharge_deck_unchanged_for_single_rail_cells(bench):
    deck, _ = cell_decks.precharge(cell(bench), VDD)
    expected = (CASES / f"{bench}_precharge_deck.txt").read_text().split("\n", 1)[1]
    assert "\n".join(deck.circuit + deck.control) + "\n" == expected


@pytest.mark.parametrize("bench, digest", [
    ("dand2f_1", "03bcf8dc4c60d4a40853c7d9c7fdcc69af84d7c9e2483a523b751f926d093a0e"),
    ("cdlao22_1", "f4e048c85305eba61430c35943a0b92754ac6cb157dc75ba5adaa3b75454caf7"),
])
def test_share_deck_unchanged_for_single_rail_cells(bench, digest):
    schematic = cell(bench)
    nodes = cell_states.inner_nodes((ROOT / "cdl" / f"windo_{bench}.cdl").read_text(), schematic)
    deck, _ = cell_decks.share(schematic, nodes, VDD)
    text = "\n".join(deck.circuit + deck.control) + "\n"
    assert hashlib.sha256(text.encode()).hexdigest() == digest


def three_stacks(legal, tmp_path):
    netlist = tmp_path / "windo_case_dor3_1.spice"
    netlist.write_text(".subckt windo_case_dor3_1 A B C CLK FCLK VGND VNB VPB VPWR X\n.ends\n")
    return cell_states.make_cell("windo_case_dor3_1", {"stacks": [["A"], ["B"], ["C"]], "nodes": 1}, netlist, legal)


@pytest.mark.parametrize("legal, fullest", [
    # the fullest state after a lesser one, and before one
    ("!A", "011"),
    ("!(A & (B | C))", "011"),
    # equals: the first in vector order
    ("!(A & B) & !(A & C) & !(B & C)", "001"),
    ("1", "111"),
])
def test_fullest_state(tmp_path, legal, fullest):
    assert cell_states.fullest_state(three_stacks(legal, tmp_path)) == levels(fullest, "ABC")


def test_no_evaluating_state_fails(tmp_path):
    with pytest.raises(BenchError, match="no legal state evaluates X"):
        cell_states.fullest_state(three_stacks("!A & !B & !C", tmp_path))


def test_idle_and_window_states_are_legal(tmp_path):
    one_hot = three_stacks("!(A & B) & !(A & C) & !(B & C)", tmp_path)
    assert cell_states.idle_states(one_hot) == [levels("000", "ABC")]
    windows = [now for history, _, now in cell_states.share_pairs(one_hot) if history.startswith("window")]
    assert {tuple(now.values()) for now in windows} == {(0, 0, 1), (0, 1, 0), (1, 0, 0)}
