import os
from pathlib import Path

import pytest

import pin_access

CASES = Path(__file__).resolve().parent / "cases" / "pin_access"
KIT_LEF = (Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
           / "platforms/sky130hd/lef/sky130_fd_sc_hd_merged.lef")
KIT_CELL = "sky130_fd_sc_hd__a22o_1"

REPORT = """version 26Q2
cell one_point 3 17
instance cell_R0_0 R0 0 1.380 0.000
pass A
ap cell_R0_0 R0 A 2.070 1.190 li1 on/on
count cell_R0_0 R0 A 1
end
"""


def run(tmp_path, *lefs):
    return pin_access.main([str(lef) for lef in lefs] + ["--runs", str(tmp_path / "runs")])


def test_pin_under_obstruction_fails(tmp_path, capsys):
    assert run(tmp_path, CASES / "pin_covered.lef") == 1
    assert "pin_covered R0 A: 0 access points (DRT-0073)" in capsys.readouterr().err


def test_one_access_point_fails(tmp_path, capsys):
    assert run(tmp_path, CASES / "one_point.lef") == 1
    assert "one_point MY A: 1 access point, at least 2 needed" in capsys.readouterr().err


def test_two_access_points_pass(tmp_path, capsys):
    assert run(tmp_path, CASES / "two_points.lef") == 0
    assert "| A | 2 | R0 MX MY R180 |" in capsys.readouterr().out


def test_missing_lef_fails(tmp_path, capsys):
    missing = tmp_path / "absent.lef"
    assert run(tmp_path, missing) == 1
    assert f"{missing}: cannot read" in capsys.readouterr().err


def test_garbled_lef_fails(tmp_path, capsys):
    assert run(tmp_path, CASES / "garbled.lef") == 1
    assert f"{CASES / 'garbled.lef'}: garbled LEF: PORT has no END" in capsys.readouterr().err


def test_kit_cell_passes(tmp_path, capsys):
    # the copy is renamed so that the router cannot take the kit's own master in its place
    lines = KIT_LEF.read_text().splitlines()
    start = lines.index(f"MACRO {KIT_CELL}")
    end = lines.index(f"END {KIT_CELL}")
    body = "\n".join(lines[start:end + 1]).replace(KIT_CELL, "kit_a22o_1")
    lef = tmp_path / "kit_a22o_1.lef"
    lef.write_text(f"VERSION 5.7 ;\n{body}\nEND LIBRARY\n")
    assert run(tmp_path, lef) == 0
    assert "pin_access: PASS, 1 cells" in capsys.readouterr().out


@pytest.mark.parametrize("text, message", [
    ("VERSION 5.7 ;\nEND LIBRARY\n", "no MACRO"),
    ("MACRO a\n  SIZE 0.46 BY 2.72 ;\nEND a\nMACRO b\n  SIZE 0.46 BY 2.72 ;\nEND b\n", "2 MACROs"),
    ("MACRO a\n  PIN A\n    USE SIGNAL\n  END A\nEND a\n", "is not ended by ;"),
    ("MACRO a\n  PIN A\n    USE SIGNAL ;\n  END B\nEND a\n", "PIN A ends as END B"),
])
def test_lef_structure_fails(tmp_path, text, message):
    path = tmp_path / "cell.lef"
    path.write_text(text)
    with pytest.raises(pin_access.InputError, match=message):
        pin_access.read_lef(path)


@pytest.mark.parametrize("counts", [
    [("R0", "A", 3), ("MY", "A", 1)],
    [("MY", "A", 1), ("R0", "A", 3)],
])
def test_least_count_is_the_worst(counts):
    assert pin_access.least_counts(counts) == {"A": (1, ["MY"])}


def test_report_parses():
    report = pin_access.parse_report(REPORT)
    assert report.passes[0].counts == {("cell_R0_0", "A"): 1}


def test_unparsed_line_fails():
    text = REPORT.replace("end\n", "stray line\nend\n")
    with pytest.raises(pin_access.ReportError, match="line 7 unparsed: stray line"):
        pin_access.parse_report(text)


def test_warnings_fail_but_the_technology_one():
    log = "[WARNING DRT-0349] LEF58_ENCLOSURE skipped\n[WARNING ODB-0177] a warning\n"
    problems, blocked, technology_warnings, unique = pin_access.scan_log(log)
    assert problems == ["OpenROAD: [WARNING ODB-0177] a warning"]
    assert technology_warnings == 1
