import json

import fault_items


def report(tmp_path, name, items):
    path = tmp_path / name
    path.write_text(json.dumps({"checks": {"drc": {"status": "x", "items": [
        {"name": item, "status": status} for item, status in items]}}}))
    return str(path)


def run(tmp_path, clean, fault, item="drc:case01"):
    return fault_items.main(["--clean", report(tmp_path, "clean.json", clean),
                             "--fault", report(tmp_path, "fault.json", fault), item])


def test_rule_item_failing_under_the_fault_is_a_catch(tmp_path):
    assert run(tmp_path, [("case01", "pass"), ("case02", "pass")],
               [("case01/li.3", "fail"), ("case02", "pass")]) == 0


def test_same_item_failing_is_a_catch(tmp_path):
    assert run(tmp_path, [("case01", "pass")], [("case01", "fail")]) == 0


def test_item_still_passing_is_no_catch(tmp_path):
    assert run(tmp_path, [("case01", "pass")], [("case01", "pass"), ("case02/li.3", "fail")]) == 1


def test_error_is_no_catch(tmp_path):
    assert run(tmp_path, [("case01", "pass")], [("case01", "error")]) == 1


def test_item_failing_without_the_fault_is_no_catch(tmp_path):
    assert run(tmp_path, [("case01", "fail")], [("case01/li.3", "fail")]) == 1


def test_a_name_sharing_only_a_prefix_is_another_item(tmp_path):
    assert run(tmp_path, [("case01", "pass")], [("case010/li.3", "fail"), ("case01", "pass")]) == 1


def test_item_missing_from_the_clean_report_fails(tmp_path):
    assert run(tmp_path, [("case02", "pass")], [("case01/li.3", "fail")]) == 2


def test_missing_or_garbled_report_fails(tmp_path, capsys):
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{checks")
    clean = report(tmp_path, "clean.json", [("case01", "pass")])
    assert fault_items.main(["--clean", clean, "--fault", str(tmp_path / "none.json"), "drc:case01"]) == 2
    assert "no report at" in capsys.readouterr().err
    assert fault_items.main(["--clean", clean, "--fault", str(garbled), "drc:case01"]) == 2
    assert "is not JSON" in capsys.readouterr().err
    assert fault_items.main(["--clean", clean, "--fault", clean, "case01"]) == 2
