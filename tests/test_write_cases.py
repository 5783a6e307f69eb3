from pathlib import Path

import write_cases

CASES = Path(__file__).resolve().parent / "cases"


def test_the_committed_suite_is_what_the_seed_writes(tmp_path):
    write_cases.main(["--out", str(tmp_path)])
    written = sorted(path.name for path in tmp_path.iterdir())
    committed = sorted(path.name for path in CASES.iterdir() if path.suffix in (".cpp", ".cdl"))
    assert written == committed
    for name in written:
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), name


def test_another_seed_writes_another_suite(tmp_path):
    write_cases.main(["--out", str(tmp_path), "--seed", "131"])
    assert (tmp_path / "case19.cpp").read_text() != (CASES / "case19.cpp").read_text()


def test_density_grows():
    gates = [len(case.gates) for case in write_cases.suite()[1:]]
    assert gates == sorted(gates)
    assert gates[0] < gates[-1]


def test_netlist_ports_match_the_stick():
    for case in write_cases.suite():
        netlist = write_cases.netlist_text(case)
        header = next(line for line in netlist.splitlines() if line.startswith(".SUBCKT"))
        assert header.split()[2:] == case.inputs + ["VGND", "VNB", "VPB", "VPWR"] + case.outputs
        stick = write_cases.stick_text(case)
        for net in case.inputs + case.outputs:
            assert f'"{net}"' in stick


def test_every_gate_input_is_driven():
    for case in write_cases.suite():
        driven = set(case.inputs) | {gate[2] for gate in case.gates}
        for _, chosen, _, _ in case.gates:
            assert set(chosen) <= driven, case.name


def test_no_two_cases_alike():
    signatures = [str(case.gates) for case in write_cases.suite()]
    assert len(set(signatures)) == len(signatures)
