import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import cell_states  # noqa: E402
from cell_states import BenchError, Node  # noqa: E402

NETLIST = ROOT / "cdl" / "windo_dor2f_1.cdl"


def dor2f():
    return cell_states.load_cell("dor2f_1", NETLIST)


def levels(bits):
    return dict(zip("AB", (int(bit) for bit in bits)))


def test_states_against_a_hand_count():
    cell = dor2f()
    assert cell_states.evaluating_states(cell) == [levels(bits) for bits in ("01", "10", "11")]
    assert cell_states.idle_states(cell) == [levels("00")]
    assert cell_states.precharge_states(cell) == [(levels(bits), 0) for bits in ("00", "01", "10", "11")] + \
        [(levels("00"), 1)]
    assert cell_states.noise_cases(cell) == [("stack1", ("A",)), ("stack2", ("B",)), ("all", ("A", "B"))]


# one input rising after the footer has turned off shares dyn with foot, so the window histories
# must try each input alone as well as both
def test_window_pairs_hold_each_input_alone():
    pairs = cell_states.share_pairs(dor2f())
    counts = {history: sum(1 for pair in pairs if pair[0] == history) for history in cell_states.HISTORIES}
    assert counts == {"at_fall": 3, "after_fall": 3, "window_at_fall": 9, "window_after_fall": 9}
    for history in ("window_at_fall", "window_after_fall"):
        present = [now for kind, _, now in pairs if kind == history]
        assert all(present.count(levels(bits)) == 3 for bits in ("01", "10", "11"))
    assert all(now == levels("00") for kind, _, now in pairs if not kind.startswith("window"))


def test_one_shared_node_with_its_feedback():
    assert cell_states.inner_nodes(NETLIST.read_text(), dor2f()) == [Node("dyn", "fb", 0)]


@pytest.mark.parametrize("old, new, message", [
    (" dyn ", " net_9 ", "no dynamic node dyn"),
    (" foot ", " dyn1 ", "dyn1, which belongs to no stack"),
])
def test_renamed_node_fails(old, new, message):
    text = NETLIST.read_text().replace(old, new)
    with pytest.raises(BenchError, match=message):
        cell_states.inner_nodes(text, dor2f())
