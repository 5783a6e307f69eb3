import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import cdlao21_decks

CELL = "windo_cdlao21_1"
SCHEMATIC = (ROOT / "cdl" / f"{CELL}.cdl").read_text()

EXTRACTED = """* windo_cdlao21_1, extracted by Magic
.subckt windo_cdlao21_1 A B C CLK FCLK VGND VNB VPB VPWR X
X0 dyn2 fb2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.12 pd=1.1 as=0.7 ps=3.8 w=0.42 l=0.75
X1 dyn2 C s2a VNB sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.4 as=0.06 ps=0.73 w=0.65 l=0.15
X2 VPWR fb1 dyn1 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.7 pd=3.8
+ as=0.12 ps=1.1 w=0.42 l=0.75
X3 X clkb VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.42 l=3.5
C0 dyn1 fb1 2.0e-16
.ends windo_cdlao21_1
"""


def devices(text):
    return [line.split()[0] for line in text.splitlines() if line[:1] in ("X", "x")]


def test_evaluating_states_are_a_and_b_or_c():
    assert [cdlao21_decks.state(vector) for vector in cdlao21_decks.evaluating()] == ["001", "011", "101", "110", "111"]


def test_data_arcs_hold_the_partner_high_and_the_other_stack_off():
    arcs = {node: (pin, levels) for node, pin, levels in cdlao21_decks.data_arcs()}
    assert arcs["da0"] == ("a", {"b": 1, "c": 0})
    assert arcs["db0"] == ("b", {"a": 1, "c": 0})
    assert {node for node in arcs if node.startswith("dc")} == {"dc00", "dc01", "dc10"}
    assert all(not (levels["a"] and levels["b"]) for pin, levels in arcs.values() if pin == "c")


def test_kit_arcs_keep_the_output_on_the_moving_input():
    for _, pin, levels in cdlao21_decks.kit_arcs():
        if pin == "b1":
            assert not (levels["a1"] and levels["a2"])
        else:
            assert levels["b1"] == 0 and 1 in levels.values()


def test_strip_writes_both_copies_without_their_devices(tmp_path):
    source = tmp_path / "cell.cdl"
    source.write_text(SCHEMATIC)
    cdlao21_decks.strip_all(str(source), str(tmp_path / "out"))
    bare = (tmp_path / "out" / f"{CELL}_bare.spice").read_text()
    noclear = (tmp_path / "out" / f"{CELL}_noclear.spice").read_text()
    assert sorted(set(devices(SCHEMATIC)) - set(devices(bare))) == ["XKEEPER1", "XKEEPER2"]
    assert sorted(set(devices(SCHEMATIC)) - set(devices(noclear))) == ["XCLEAR"]
    assert f".SUBCKT {CELL}_bare A B C CLK FCLK" in bare


def test_strip_of_an_extracted_netlist_drops_continuations(tmp_path):
    source = tmp_path / "cell.spice"
    source.write_text(EXTRACTED)
    cdlao21_decks.strip_all(str(source), str(tmp_path))
    bare = (tmp_path / f"{CELL}_bare.spice").read_text()
    assert devices(bare) == ["X1", "X3"] and "+ as=0.12" not in bare


def test_strip_fails_without_a_keeper_or_the_cell(tmp_path):
    source = tmp_path / "cell.spice"
    source.write_text("\n".join(line for line in EXTRACTED.splitlines() if not line.startswith("X0 ")))
    with pytest.raises(ValueError, match="fb2"):
        cdlao21_decks.strip_all(str(source), str(tmp_path / "out"))
    source.write_text(EXTRACTED.replace(CELL, "windo_cdlao22_1"))
    with pytest.raises(ValueError):
        cdlao21_decks.strip_all(str(source), str(tmp_path / "out"))


def test_strip_command_fails_on_a_missing_or_garbled_netlist(tmp_path):
    script = str(ROOT / "benches" / "cdlao21_decks.py")
    done = subprocess.run([sys.executable, script, "strip", str(tmp_path / "none.spice"), str(tmp_path / "out")],
                          capture_output=True, text=True)
    assert done.returncode != 0 and "none.spice" in done.stderr
    garbled = tmp_path / "garbled.spice"
    garbled.write_text("this is not a netlist\n")
    done = subprocess.run([sys.executable, script, "strip", str(garbled), str(tmp_path / "out")],
                          capture_output=True, text=True)
    assert done.returncode != 0


def test_committed_decks_are_the_script_output():
    for path, deck in cdlao21_decks.DECKS.items():
        assert (ROOT / "benches" / path).read_text() == "\n".join(deck()) + "\n", path


def test_delay_deck_holds_every_state_with_and_without_keepers():
    deck = "\n".join(cdlao21_decks.delay("extracted"))
    for state in ("001", "011", "101", "110", "111"):
        assert f"\nxe{state} " in deck and f"\nxb{state} " in deck
    assert deck.count(f" {CELL}_bare\n") == 5
    assert "../../build/extracted/sky130_fd_sc_hd__a21o_1.spice" in deck


def run_control(lines, tmp_path):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    deck = tmp_path / "pick.sp"
    deck.write_text("\n".join(["pick", "r1 a 0 1", "v1 a 0 1", ".control", "op"] + lines + ["quit", ".endc", ".end", ""]))
    return subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path).stdout


def skew_line():
    deck = cdlao21_decks.delay("schematic")
    return next(line for line in deck if line.startswith("let skew = "))


# the skew is the difference as a share of the smaller delay, whichever edge is the slower
@pytest.mark.parametrize("evaluate, precharge", [(300.0, 345.003), (345.003, 300.0)])
def test_skew_just_past_15_percent_in_either_order(evaluate, precharge, tmp_path):
    lines = [f"let de = {evaluate}", f"let dp = {precharge}", skew_line(), 'echo "skew $&skew"']
    out = run_control(lines, tmp_path)
    value = float(out.split("skew ")[1].split()[0])
    assert 15.0 < value < 15.01
