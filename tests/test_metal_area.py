from pathlib import Path

import pytest

import metal_area

CASE = Path(__file__).resolve().parent / "cases" / "metal_area.mag"


def test_hand_count():
    # met1 outside the rail bands, in 5 nm units: the rails add nothing, 100 x 12 of the
    # strap that dips into the bottom band, 200 x 200, the mcon 20 x 20, the via 30 x 30,
    # and 20 x (16 + 8) of the stub that crosses the top band
    met1_units = 100 * 12 + 200 * 200 + 20 * 20 + 30 * 30 + 20 * (16 + 8)
    met2_units = 100 * 100 + 30 * 30
    met1, met2 = metal_area.areas(metal_area.read_tiles(CASE))
    assert met1 == pytest.approx(met1_units * 25e-6)
    assert met2 == pytest.approx(met2_units * 25e-6)


def test_table(capsys):
    assert metal_area.main([str(CASE)]) == 0
    assert "| metal_area | 1.07 | 0.27 |" in capsys.readouterr().out


def test_missing_file_fails(tmp_path, capsys):
    assert metal_area.main([str(CASE), str(tmp_path / "none.mag")]) == 2
    assert "cannot read" in capsys.readouterr().err


@pytest.mark.parametrize("text, message", [
    ("tech sky130A\n", "not a Magic layout"),
    ("magic\ntech sky130A\nmagscale 1 1\n", "magscale"),
    ("magic\nmagscale 1 2\n<< metal1 >>\nrect 0 0 ten 10\n", "unreadable rect"),
    ("magic\nmagscale 1 2\n<< metal1 >>\nrect 10 0 0 10\n", "empty"),
    ("magic\nmagscale 1 2\nrect 0 0 10 10\n", "outside a layer"),
])
def test_garbled_file_fails(tmp_path, capsys, text, message):
    path = tmp_path / "bad.mag"
    path.write_text(text)
    assert metal_area.main([str(path)]) == 2
    assert message in capsys.readouterr().err
