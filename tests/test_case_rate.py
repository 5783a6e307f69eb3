import json

import pytest

import case_rate


def write_suite(tmp_path, total, failing=(), unrouted=(), drop_check=None, extra_item=True):
    cases = tmp_path / "cases"
    logs = tmp_path / "logs"
    cases.mkdir()
    logs.mkdir()
    names = [f"case{k:02d}" for k in range(total)]
    items = {"drc": [], "lvs": []}
    for name in names:
        (cases / f"{name}.cpp").write_text("// case\n")
        if name in unrouted:
            (logs / f"{name}.gen.log").write_text(f"windo-gen: {name}: unrouted net a\nwindo-gen: x.mag not written\n")
        else:
            (logs / f"{name}.gen.log").write_text(f"{name}: route: 1 passes, cost 10\n")
        items["drc"].append({"name": name, "status": "fail" if name in failing else "pass"})
        items["lvs"].append({"name": name, "status": "pass"})
        if extra_item:
            items["lvs"].append({"name": f"{name}/port_order", "status": "pass"})
    checks = {check: {"status": "pass", "items": listed} for check, listed in items.items() if check != drop_check}
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"verdict": "OPEN", "checks": checks}))
    return ["--report", str(report), "--logs", str(logs), str(cases)]


def test_all_complete(tmp_path, capsys):
    assert case_rate.main(write_suite(tmp_path, 5)) == 0
    assert "5 of 5 cases complete, 100.0%" in capsys.readouterr().out


def test_just_under_the_bar_fails(tmp_path, capsys):
    # 17 of 19 is 89.5%
    args = write_suite(tmp_path, 19, failing={"case03"}, unrouted={"case11"})
    assert case_rate.main(args) == 1
    out = capsys.readouterr().out
    assert "17 of 19 cases complete, 89.5%" in out
    assert "case03 missed (drc failed)" in out
    assert "case11 missed (not routed)" in out


def test_just_over_the_bar_passes(tmp_path, capsys):
    # 19 of 21 is 90.5%
    assert case_rate.main(write_suite(tmp_path, 21, failing={"case00", "case20"})) == 0
    assert "19 of 21 cases complete, 90.5%" in capsys.readouterr().out


def test_exactly_the_bar_passes(tmp_path):
    assert case_rate.main(write_suite(tmp_path, 10, unrouted={"case09"})) == 0


def test_a_failed_port_order_item_misses_the_case(tmp_path, capsys):
    args = write_suite(tmp_path, 2)
    report = tmp_path / "report.json"
    data = json.loads(report.read_text())
    data["checks"]["lvs"]["items"][1]["status"] = "fail"
    report.write_text(json.dumps(data))
    assert case_rate.main(args) == 1
    assert "case00 missed (lvs failed)" in capsys.readouterr().out


@pytest.mark.parametrize("check", ["drc", "lvs"])
def test_missing_report_section_fails(tmp_path, capsys, check):
    assert case_rate.main(write_suite(tmp_path, 3, drop_check=check)) == 2
    assert f"no {check} section" in capsys.readouterr().err


def test_garbled_report_fails(tmp_path, capsys):
    args = write_suite(tmp_path, 3)
    (tmp_path / "report.json").write_text("{checks: ")
    assert case_rate.main(args) == 2
    assert "not JSON" in capsys.readouterr().err


def test_missing_report_fails(tmp_path):
    args = write_suite(tmp_path, 3)
    (tmp_path / "report.json").unlink()
    assert case_rate.main(args) == 2


def test_missing_item_for_a_case_fails(tmp_path, capsys):
    args = write_suite(tmp_path, 3)
    report = tmp_path / "report.json"
    data = json.loads(report.read_text())
    data["checks"]["drc"]["items"].pop()
    report.write_text(json.dumps(data))
    assert case_rate.main(args) == 2
    assert "no drc item for case02" in capsys.readouterr().err


def test_missing_router_log_fails(tmp_path, capsys):
    args = write_suite(tmp_path, 3)
    (tmp_path / "logs" / "case01.gen.log").unlink()
    assert case_rate.main(args) == 2
    assert "no router log" in capsys.readouterr().err


def test_garbled_router_log_fails(tmp_path, capsys):
    args = write_suite(tmp_path, 3)
    (tmp_path / "logs" / "case01.gen.log").write_text("segmentation fault\n")
    assert case_rate.main(args) == 2
    assert "neither a route nor a failure" in capsys.readouterr().err


def test_no_cases_fails(tmp_path):
    args = write_suite(tmp_path, 0)
    assert case_rate.main(args) == 2
