import re
from pathlib import Path

import pytest

import write_cases

CASES = Path(__file__).resolve().parent / "cases"
SUPPLIES = ["VGND", "VNB", "VPB", "VPWR"]
NAME_LIST = re.compile(r'"[^"]+"(, "[^"]+")*')


def stick_ports(stick):
    """The stick's ports in .SUBCKT order: its inputs, the supplies, then its outputs."""
    lists = {}
    for kind in ("inputs", "outputs"):
        found = re.findall(rf"^\s*s\.{kind}\(\{{(.*)\}}\);$", stick, re.MULTILINE)
        if len(found) != 1:
            raise ValueError(f"expected one s.{kind} line, found {len(found)}")
        if not NAME_LIST.fullmatch(found[0]):
            raise ValueError(f"s.{kind} is not a list of quoted names: {found[0]}")
        lists[kind] = re.findall(r'"([^"]+)"', found[0])
    return lists["inputs"] + SUPPLIES + lists["outputs"]


def netlist_ports(netlist):
    header = next(line for line in netlist.splitlines() if line.startswith(".SUBCKT"))
    return header.split()[2:]


def test_the_committed_suite_is_what_the_seed_writes(tmp_path):
    write_cases.main(["--out", str(tmp_path)])
    written = sorted(path.name for path in tmp_path.iterdir())
    committed = sorted(path.name for path in CASES.iterdir() if path.suffix in (".cpp", ".cdl"))
    assert written == committed
    for name in written:
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), name


def test_every_file_names_its_generator_and_seed():
    for path in sorted(CASES.glob("*.cpp")) + sorted(CASES.glob("*.cdl")):
        first = path.read_text().splitlines()[0]
        assert "written by tests/write_cases.py --seed 130" in first, path.name


def test_another_seed_writes_another_suite(tmp_path):
    write_cases.main(["--out", str(tmp_path), "--seed", "131"])
    body = lambda path: path.read_text().split("\n", 1)[1]
    assert body(tmp_path / "case19.cpp") != body(CASES / "case19.cpp")


def test_density_grows():
    gates = [len(case.gates) for case in write_cases.suite()[1:]]
    assert gates == sorted(gates)
    assert gates[0] < gates[-1]


def test_netlist_ports_match_the_stick():
    for case in write_cases.suite():
        ports = netlist_ports(write_cases.netlist_text(case))
        assert ports == case.inputs + SUPPLIES + case.outputs, case.name
        assert stick_ports(write_cases.stick_text(case)) == ports, case.name


def test_committed_netlist_ports_match_the_committed_stick():
    for stick in sorted(CASES.glob("*.cpp")):
        netlist = stick.with_suffix(".cdl").read_text()
        assert stick_ports(stick.read_text()) == netlist_ports(netlist), stick.name


def test_port_parser_rejects_a_garbled_stick():
    stick = write_cases.stick_text(write_cases.detour_case())
    without_outputs = "\n".join(line for line in stick.splitlines() if "s.outputs(" not in line)
    with pytest.raises(ValueError, match="s.outputs"):
        stick_ports(without_outputs)
    unquoted = stick.replace('s.inputs({"I0", "I1"})', 's.inputs({"I0", I1})')
    with pytest.raises(ValueError, match="s.inputs"):
        stick_ports(unquoted)


def test_port_parser_sees_a_swapped_order():
    stick = write_cases.stick_text(write_cases.detour_case())
    swapped = stick.replace('s.inputs({"I0", "I1"})', 's.inputs({"I1", "I0"})')
    assert swapped != stick
    assert stick_ports(swapped) != netlist_ports(write_cases.netlist_text(write_cases.detour_case()))


def test_every_gate_input_is_driven():
    for case in write_cases.suite():
        driven = set(case.inputs) | {gate[2] for gate in case.gates}
        for _, chosen, _, _ in case.gates:
            assert set(chosen) <= driven, case.name


def test_no_two_cases_alike():
    signatures = [str(case.gates) for case in write_cases.suite()]
    assert len(set(signatures)) == len(signatures)
