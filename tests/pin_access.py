#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tests" / "pin_access.tcl"
PLATFORM_FILES = (
    "platforms/sky130hd/lef/sky130_fd_sc_hd.tlef",
    "platforms/sky130hd/lef/sky130_fd_sc_hd_merged.lef",
    "platforms/sky130hd/make_tracks.tcl",
)
ORIENTATIONS = ("R0", "MY", "MX", "R180")
PHASES = 17
LEAST_POINTS = 2

# the platform's technology LEF gives its cut layers LEF58_ENCLOSURE rules without a CUTCLASS,
# which the router skips with this warning on every run of the flow, so it is counted, not failed
TECHNOLOGY_WARNINGS = {"DRT-0349"}

TOP_BLOCKS = {"MACRO": True, "SITE": True, "UNITS": False, "PROPERTYDEFINITIONS": False}
INNER_BLOCKS = {"MACRO": {"PIN": True, "OBS": False}, "PIN": {"PORT": False}}
SUPPLY_USES = {"POWER", "GROUND"}
CELL_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
ACCESS_TYPE = re.compile(r"(on|half|off|none)/(on|half|off|none)")
MESSAGE = re.compile(r"\[(ERROR|WARNING) ([A-Z]+-\d+)\] (.*)")
NO_ACCESS = re.compile(r"No access point for cell_(R0|MY|MX|R180)_(\d+)/(\S+) ")
UNIQUE = re.compile(r"\[INFO DRT-0164\] Number of unique instances = (\d+)")


class InputError(Exception):
    pass


class ReportError(Exception):
    pass


@dataclass
class Lef:
    path: Path
    cell: str
    signal_pins: list


@dataclass
class Pass:
    pins: list
    error: str = ""
    points: dict = field(default_factory=dict)
    counts: dict = field(default_factory=dict)


@dataclass
class Report:
    version: str = ""
    cell: str = ""
    phases: int = 0
    instances: dict = field(default_factory=dict)
    passes: list = field(default_factory=list)
    complete: bool = False


def lef_tokens(text):
    tokens = []
    for line in text.splitlines():
        tokens.extend(line.split("#", 1)[0].split())
    return tokens


def read_lef(path):
    path = Path(path)
    try:
        text = path.read_text(encoding="ascii")
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"{path}: cannot read: {error}")
    tokens = lef_tokens(text)
    macros = []
    pins = {}
    stack = []
    position = 0

    def garbled(reason):
        return InputError(f"{path}: garbled LEF: {reason}")

    while position < len(tokens):
        token = tokens[position]
        context = stack[-1][0] if stack else None
        blocks = TOP_BLOCKS if context is None else INNER_BLOCKS.get(context, {})
        if token == "END":
            if context is None:
                if tokens[position + 1:] != ["LIBRARY"]:
                    raise garbled(f"END {' '.join(tokens[position + 1:position + 2])} outside a block")
                break
            kind, name = stack.pop()
            ending = name if name is not None else kind
            if kind in ("PORT", "OBS"):
                position += 1
                continue
            if tokens[position + 1:position + 2] != [ending]:
                found = " ".join(tokens[position + 1:position + 2])
                raise garbled(f"{' '.join(filter(None, (kind, name)))} ends as END {found}")
            position += 2
            continue
        if token in blocks:
            named = blocks[token]
            name = tokens[position + 1] if named and position + 1 < len(tokens) else None
            if named and (name is None or name == ";"):
                raise garbled(f"{token} without a name")
            stack.append((token, name))
            position += 2 if named else 1
            if token == "MACRO":
                macros.append(name)
            elif token == "PIN":
                pins[(stack[0][1], name)] = "SIGNAL"
            continue
        try:
            end = tokens.index(";", position)
        except ValueError:
            raise garbled(f"statement {' '.join(tokens[position:position + 4])} is not ended by ;")
        statement = tokens[position:end]
        if context == "PIN" and statement[0] == "USE" and len(statement) == 2:
            pins[(stack[0][1], stack[-1][1])] = statement[1]
        if statement[0] == "RECT":
            try:
                [float(value) for value in statement[-4:]]
            except ValueError:
                raise garbled(f"unreadable RECT {' '.join(statement[1:])}")
            if len(statement) not in (5, 7):
                raise garbled(f"RECT {' '.join(statement[1:])} is not 4 coordinates")
        position = end + 1
    if stack:
        raise garbled(f"{' '.join(filter(None, stack[-1]))} has no END")
    if not macros:
        raise InputError(f"{path}: no MACRO")
    if len(macros) > 1:
        raise InputError(f"{path}: {len(macros)} MACROs ({' '.join(macros)}), one is allowed")
    cell = macros[0]
    if not CELL_NAME.fullmatch(cell):
        raise InputError(f"{path}: macro name {cell} cannot name a run folder")
    signal_pins = [pin for (macro, pin), use in pins.items() if use not in SUPPLY_USES]
    if not signal_pins:
        raise InputError(f"{path}: {cell} has no signal pin")
    return Lef(path, cell, signal_pins)


def number(text, kind, line_number, line):
    try:
        return kind(text)
    except ValueError:
        raise ReportError(f"report line {line_number} unparsed: {line}")


def parse_report(text):
    report = Report()
    current = None
    for line_number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        unparsed = ReportError(f"report line {line_number} unparsed: {line}")
        if report.complete or not fields:
            raise unparsed
        kind = fields[0]
        if kind == "version" and len(fields) in (2, 3) and not report.version:
            report.version = " ".join(fields[1:])
        elif kind == "cell" and len(fields) == 4 and report.version and not report.cell:
            report.cell = fields[1]
            number(fields[2], int, line_number, line)
            report.phases = number(fields[3], int, line_number, line)
        elif kind == "instance" and len(fields) == 6 and report.cell and not report.passes:
            name, orientation = fields[1], fields[2]
            phase = number(fields[3], int, line_number, line)
            [number(value, float, line_number, line) for value in fields[4:6]]
            if orientation not in ORIENTATIONS or name in report.instances:
                raise unparsed
            report.instances[name] = (orientation, phase)
        elif kind == "pass" and len(fields) >= 2 and report.instances:
            current = Pass(fields[1:])
            report.passes.append(current)
        elif kind == "error" and len(fields) >= 2 and current and not current.error:
            current.error = " ".join(fields[1:])
        elif kind == "ap" and len(fields) == 8 and current and not current.error:
            name, orientation, pin = fields[1:4]
            [number(value, float, line_number, line) for value in fields[4:6]]
            if (report.instances.get(name, ("",))[0] != orientation or pin not in current.pins
                    or (name, pin) in current.counts or not ACCESS_TYPE.fullmatch(fields[7])):
                raise unparsed
            current.points.setdefault((name, pin), []).append(tuple(fields[4:8]))
        elif kind == "count" and len(fields) == 5 and current and not current.error:
            name, orientation, pin = fields[1:4]
            count = number(fields[4], int, line_number, line)
            if (report.instances.get(name, ("",))[0] != orientation or pin not in current.pins
                    or (name, pin) in current.counts):
                raise unparsed
            if count != len(current.points.get((name, pin), [])):
                raise ReportError(f"report line {line_number}: count {count} of {name} {pin} does not "
                                  f"match its {len(current.points.get((name, pin), []))} access points")
            current.counts[(name, pin)] = count
        elif kind == "end" and len(fields) == 1 and report.passes:
            report.complete = True
        else:
            raise unparsed
    if not report.complete:
        raise ReportError("report is incomplete")
    return report


def scan_log(text):
    problems = []
    blocked = {}
    technology_warnings = 0
    unique = None
    for line in text.splitlines():
        match = UNIQUE.match(line)
        if match and unique is None:
            unique = int(match.group(1))
        match = MESSAGE.match(line)
        if not match:
            if line.startswith("Error"):
                problems.append(f"OpenROAD: {line}")
            continue
        severity, identifier, message = match.groups()
        access = NO_ACCESS.match(message) if identifier == "DRT-0073" else None
        if access:
            orientation, phase, pin = access.groups()
            blocked.setdefault((orientation, pin), set()).add(int(phase))
        elif severity == "WARNING" and identifier in TECHNOLOGY_WARNINGS:
            technology_warnings += 1
        else:
            problems.append(f"OpenROAD: {line}")
    return problems, blocked, technology_warnings, unique


def least_counts(counts):
    least = {}
    for orientation, pin, count in counts:
        if pin not in least or count < least[pin][0]:
            least[pin] = (count, [orientation])
        elif count == least[pin][0] and orientation not in least[pin][1]:
            least[pin][1].append(orientation)
    return least


def judge(lef, report, blocked):
    problems = []
    expected = {(orientation, phase) for orientation in ORIENTATIONS for phase in range(PHASES)}
    placed = set(report.instances.values())
    if report.cell != lef.cell:
        problems.append(f"{lef.cell}: report is of cell {report.cell}")
    if report.phases != PHASES or placed != expected:
        problems.append(f"{lef.cell}: {len(placed)} instances placed, "
                        f"{len(expected)} needed (4 orientations at {PHASES} phases)")
    final = report.passes[-1]
    dropped = {pin for orientation, pin in blocked}
    if final.error and not set(final.pins) <= dropped:
        problems.append(f"{lef.cell}: pin_access failed with {final.error} on pins {' '.join(final.pins)}")
    for pin in sorted(set(final.pins) | dropped):
        if pin not in lef.signal_pins:
            problems.append(f"{lef.cell}: report has pin {pin}, which its LEF does not declare")

    counts = []
    phases_at = {}
    missing = {}
    for name, (orientation, phase) in report.instances.items():
        for pin in lef.signal_pins:
            if (orientation, pin) in blocked:
                count = 0
            elif (name, pin) in final.counts:
                count = final.counts[(name, pin)]
            else:
                missing[(orientation, pin)] = missing.get((orientation, pin), 0) + 1
                continue
            counts.append((orientation, pin, count))
            phases_at.setdefault((orientation, pin, count), set()).add(phase)
    for (orientation, pin), instances in missing.items():
        if pin not in dropped and not (final.error and pin in final.pins):
            problems.append(f"{lef.cell} {orientation} {pin}: no count in the report for {instances} instances")

    least = least_counts(counts)
    for pin in lef.signal_pins:
        if pin not in least or least[pin][0] >= LEAST_POINTS:
            continue
        count, orientations = least[pin]
        for orientation in orientations:
            phases = len(phases_at[(orientation, pin, count)])
            note = " (DRT-0073)" if (orientation, pin) in blocked else ""
            points = "access point" if count == 1 else "access points"
            problems.append(f"{lef.cell} {orientation} {pin}: {count} {points}{note}, "
                            f"at least {LEAST_POINTS} needed, at {phases} of {PHASES} phases")
    return least, problems


def run_cell(lef, runs, flow_home):
    folder = runs / lef.cell
    folder.mkdir(parents=True, exist_ok=True)
    report_path = folder / "report.txt"
    log_path = folder / "openroad.log"
    for stale in (report_path, log_path):
        stale.unlink(missing_ok=True)
    environment = dict(os.environ, FLOW_HOME=str(flow_home), PIN_ACCESS_LEF=str(lef.path.resolve()),
                       PIN_ACCESS_CELL=lef.cell, PIN_ACCESS_REPORT=str(report_path))
    command = ["openroad", "-no_init", "-threads", "1", "-exit", str(SCRIPT)]
    start = time.monotonic()
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                                stdout=log, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - start

    messages, blocked, technology_warnings, unique = scan_log(log_path.read_text(errors="replace"))
    problems = [f"{lef.cell} ({lef.path}): {message}" for message in messages]
    if result.returncode < 0:
        problems.append(f"{lef.cell}: OpenROAD crashed with signal {-result.returncode}, see {log_path}")
    elif result.returncode != 0:
        problems.append(f"{lef.cell}: OpenROAD exited with {result.returncode}, see {log_path}")
    try:
        report = parse_report(report_path.read_text())
    except (OSError, UnicodeDecodeError) as error:
        return None, problems + [f"{lef.cell}: no report: {error}"]
    except ReportError as error:
        return None, problems + [f"{lef.cell}: {error} in {report_path}"]
    least, judged = judge(lef, report, blocked)
    unique = "an unreported number of" if unique is None else unique
    summary = (f"{lef.cell} ({lef.path}): {len(report.instances)} instances, {unique} unique, "
               f"{len(report.passes)} passes, {technology_warnings} DRT-0349 warnings, {seconds:.0f} s")
    return (summary, least), problems + judged


def print_table(summary, least, pins):
    print(summary)
    print("| pin | least access points | orientations at the least |")
    print("|---|---|---|")
    for pin in pins:
        if pin in least:
            count, orientations = least[pin]
            print(f"| {pin} | {count} | {' '.join(orientations)} |")
        else:
            print(f"| {pin} | not counted | |")
    print()


def openroad_version():
    if shutil.which("openroad") is None:
        raise InputError("openroad is not on PATH")
    result = subprocess.run(["openroad", "-version"], capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    if result.returncode != 0 or not result.stdout.strip():
        raise InputError(f"openroad -version exited with {result.returncode}")
    return result.stdout.strip()


def main(argv=None):
    parser = argparse.ArgumentParser(description="pin access of each cell under the detailed router")
    parser.add_argument("lefs", nargs="+")
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "pin_access")
    parser.add_argument("--flow-home", type=Path,
                        default=Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")))
    args = parser.parse_args(argv)

    problems = []
    try:
        print(f"OpenROAD {openroad_version()}")
        for name in PLATFORM_FILES:
            if not (args.flow_home / name).is_file():
                raise InputError(f"{args.flow_home / name} is missing")
    except InputError as error:
        print(f"pin_access: {error}", file=sys.stderr)
        return 1

    cells = {}
    for path in args.lefs:
        try:
            lef = read_lef(path)
        except InputError as error:
            problems.append(str(error))
            continue
        if lef.cell in cells:
            problems.append(f"{path}: cell {lef.cell} is also in {cells[lef.cell].path}")
            continue
        cells[lef.cell] = lef
        result, found = run_cell(lef, args.runs, args.flow_home)
        if result:
            print_table(*result, lef.signal_pins)
        problems.extend(found)

    for problem in problems:
        print(f"pin_access: {problem}", file=sys.stderr)
    if problems:
        print(f"pin_access: FAIL, {len(problems)} problems in {len(args.lefs)} LEFs")
        return 1
    print(f"pin_access: PASS, {len(cells)} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
