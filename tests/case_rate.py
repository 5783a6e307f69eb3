#!/usr/bin/env python3
"""Counts the router cases that are complete: every net joined by windo-cases, and drc and
lvs passed in signoff's report of signoff/cases.toml. Prints the rate and exits 1 below 90%.
A missing or unreadable report, report section or router log exits 2."""

import argparse
import json
import sys
from pathlib import Path

BAR_PERCENT = 90


class InputError(Exception):
    pass


def read_items(path, check):
    """(name, status) of every item of one check in a signoff report.json."""
    try:
        report = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise InputError(f"no report at {path}")
    except json.JSONDecodeError as error:
        raise InputError(f"report {path} is not JSON: {error}")
    if not isinstance(report, dict) or not isinstance(report.get("checks"), dict):
        raise InputError(f"report {path} has no checks")
    section = report["checks"].get(check)
    if not isinstance(section, dict) or not isinstance(section.get("items"), list):
        raise InputError(f"report {path} has no {check} section")
    items = []
    for item in section["items"]:
        if not isinstance(item, dict) or "name" not in item or "status" not in item:
            raise InputError(f"report {path}: an item of {check} has no name or status")
        items.append((item["name"], item["status"]))
    return items


def read_report(path):
    verdicts = {}
    for check in ("drc", "lvs"):
        verdicts[check] = {}
        for name, status in read_items(path, check):
            case = name.split("/")[0]
            verdicts[check][case] = verdicts[check].get(case, True) and status == "pass"
    return verdicts


def routed(log_path):
    """True when windo-cases wrote the layout, False when it named an unrouted net."""
    try:
        text = Path(log_path).read_text()
    except FileNotFoundError:
        raise InputError(f"no router log at {log_path}")
    if "not written" in text:
        return False
    if "route:" not in text:
        raise InputError(f"router log {log_path} says neither a route nor a failure")
    return True


def count(cases, verdicts, logs):
    complete = []
    misses = {}
    for case in cases:
        reasons = []
        if not routed(Path(logs) / f"{case}.gen.log"):
            reasons.append("not routed")
        for check in ("drc", "lvs"):
            if case not in verdicts[check]:
                raise InputError(f"the report has no {check} item for {case}")
            if not verdicts[check][case]:
                reasons.append(f"{check} failed")
        if reasons:
            misses[case] = ", ".join(reasons)
        else:
            complete.append(case)
    return complete, misses


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--report", required=True)
    parser.add_argument("--logs", required=True)
    parser.add_argument("cases", help="folder of the case sticks (tests/cases)")
    args = parser.parse_args(argv)

    cases = sorted(path.stem for path in Path(args.cases).glob("*.cpp"))
    try:
        if not cases:
            raise InputError(f"no cases in {args.cases}")
        complete, misses = count(cases, read_report(args.report), args.logs)
    except InputError as error:
        print(f"case rate: {error}", file=sys.stderr)
        return 2

    for case, why in sorted(misses.items()):
        print(f"case rate: {case} missed ({why})")
    print(f"case rate: {len(complete)} of {len(cases)} cases complete, "
          f"{100 * len(complete) / len(cases):.1f}% (bar {BAR_PERCENT}%)")
    return 0 if 100 * len(complete) >= BAR_PERCENT * len(cases) else 1


if __name__ == "__main__":
    sys.exit(main())
