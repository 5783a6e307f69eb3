import os
import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))
sys.path.insert(0, str(BENCHES / "tclkdly"))

import corners
import slice as slice_decks
import write_decks


@pytest.mark.parametrize("path", sorted(write_decks.DECKS))
def test_written_deck_is_committed(path):
    text = "\n".join(write_decks.DECKS[path]()) + "\n"
    assert text == (BENCHES / path).read_text()


def test_slice_decks_are_committed(tmp_path):
    slice_decks.write(str(tmp_path))
    written = sorted(path.name for path in tmp_path.iterdir())
    assert written == sorted(f"slice_{name}.cir" for name in slice_decks.DECKS)
    for name in written:
        assert (tmp_path / name).read_text() == (BENCHES / "tclkdly" / name).read_text(), name


def test_no_deck_names_a_machine_path():
    for path in BENCHES.rglob("*"):
        if path.is_file() and path.suffix in (".cir", ".py"):
            assert "/opt/" not in path.read_text(), path


def test_corner_deck_takes_the_models_through_the_link():
    deck = corners.corner_deck("benches/sizing/dand2f_delay.cir", "ss")
    assert ".lib pdk/libs.tech/combined/sky130.lib.spice ss" in deck
    assert ".param vdd=1.6" in deck and ".temp 100" in deck
    assert ".option num_threads=1" in deck


def test_run_folder_links_the_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    corners.write("benches/sizing/dand2f_delay.cir", "tt", str(tmp_path))
    assert (tmp_path / "pdk" / "libs.tech" / "combined" / "sky130.lib.spice").is_file()
    assert (tmp_path / "deck.sp").read_text().startswith("benches/sizing/dand2f_delay.cir, tt corner")


def test_missing_pdk_root_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SystemExit, match="PDK_ROOT is not set"):
        corners.write("benches/sizing/dand2f_delay.cir", "tt", str(tmp_path))


def test_pdk_root_without_the_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SystemExit, match="no libs.tech"):
        corners.write("benches/sizing/dand2f_delay.cir", "tt", str(tmp_path / "run"))
