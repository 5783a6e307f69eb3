#!/usr/bin/env python3
"""Writes the router case suite, small random CMOS cells of growing density, into tests/cases.
Each case's stick and netlist are written from the same symbolic case, never from a layout."""

import argparse
import random
import sys
from pathlib import Path

SEED = 130
COUNT = 20
NMOS = ("nfet_01v8", 0.42)
PMOS = ("pfet_01v8_hvt", 0.42)

# gate kinds: input count, n strip, p strip
# {y} is the output and {m} the inner node. Devices n<k> and p<k> take input k.
TEMPLATES = {
    "inv": (1, "{y} [n0] VGND", "{y} [p0] VPWR"),
    "nand2": (2, "{y} [n0] {m} [n1] VGND", "VPWR [p0] {y} [p1] VPWR"),
    "nor2": (2, "VGND [n0] {y} [n1] VGND", "VPWR [p0] {m} [p1] {y}"),
}


class Case:
    def __init__(self, name, gates, inputs, outputs, nets):
        self.name = name
        self.gates = gates        # (kind, input nets, output net, inner net)
        self.inputs = inputs
        self.outputs = outputs
        self.nets = nets


def random_case(name, count, rng):
    inputs = [f"I{k}" for k in range(max(2, count // 2 + 1))]
    gates = []
    made = []
    for k in range(count):
        kind = rng.choice(["inv", "nand2", "nor2"]) if k else "nand2"
        arity = TEMPLATES[kind][0]
        pool = inputs + made
        chosen = rng.sample(pool, arity) if len(pool) >= arity else [pool[0]] * arity
        gates.append((kind, chosen, f"y{k}", f"m{k}"))
        made.append(f"y{k}")

    # ports and inner nets
    used = {net for _, chosen, _, _ in gates for net in chosen}
    outputs = [g[2] for g in gates if g[2] not in used] or [gates[-1][2]]
    inner = [g[2] for g in gates if g[2] not in outputs]
    inner += [g[3] for g in gates if TEMPLATES[g[0]][0] > 1]
    inputs = [net for net in inputs if net in used]
    return Case(name, gates, inputs, outputs, inner)


def detour_case():
    """A nand2 beside a nor2 of the same two inputs. The shortest way of the nor2's output
    from its n contact passes one track from the contact landing of the nand2's ground, so a
    router that keeps li1 spacing must go round it. Chosen, among small random cases, as one
    that a router ignoring li1 spacing breaks li.3 on while the clean router passes."""
    gates = [("nand2", ["I0", "I1"], "y0", "m0"), ("nor2", ["I1", "I0"], "y1", "m1")]
    return Case("li1_detour", gates, ["I0", "I1"], ["y0", "y1"], ["m0", "m1"])


def written_by(case, seed, count):
    return f"{case.name}, a router case written by tests/write_cases.py --seed {seed} --count {count}"


def stick_text(case, seed=SEED, count=COUNT):
    lines = [f"// {written_by(case, seed, count)}", "", '#include "stick.hpp"', "", "using namespace windo;", "",
             "namespace {", ""]
    lines.append("Stick build() {")
    lines.append(f'    StickBuilder s("{case.name}");')
    quoted = lambda names: ", ".join(f'"{n}"' for n in names)
    lines.append(f"    s.inputs({{{quoted(case.inputs)}}});")
    lines.append(f"    s.outputs({{{quoted(case.outputs)}}});")
    if case.nets:
        lines.append(f"    s.nets({{{quoted(case.nets)}}});")
    n_parts, p_parts = [], []
    for index, (kind, chosen, y, m) in enumerate(case.gates):
        arity, n_order, p_order = TEMPLATES[kind]
        for k in range(arity):
            lines.append(
                f'    s.column("gate{index}_input{k}").nmos("XG{index}N{k}", "{chosen[k]}", {NMOS[1]})'
                f'.pmos("XG{index}P{k}", "{chosen[k]}", {PMOS[1]});')
        rename = lambda order: order.replace("[n", f"[XG{index}N").replace("[p", f"[XG{index}P")
        n_parts.append(rename(n_order).format(y=y, m=m))
        p_parts.append(rename(p_order).format(y=y, m=m))
    lines.append(f'    s.strip(Side::n, "{" | ".join(n_parts)}");')
    lines.append(f'    s.strip(Side::p, "{" | ".join(p_parts)}");')
    lines.append("    return s.stick();")
    lines.append("}")
    lines.append("")
    lines.append(f'StickRegistration registration("{case.name}", build);')
    lines.append("")
    lines.append("}  // namespace")
    return "\n".join(lines) + "\n"


def device(name, drain, gate, source, body, model):
    return f"X{name} {drain} {gate} {source} {body} sky130_fd_pr__{model[0]} w={model[1]} l=0.15"


def netlist_text(case, seed=SEED, count=COUNT):
    ports = case.inputs + ["VGND", "VNB", "VPB", "VPWR"] + case.outputs
    lines = [f"* {written_by(case, seed, count)}", ""]
    lines.append(f".SUBCKT {case.name} {' '.join(ports)}")
    for index, (kind, chosen, y, m) in enumerate(case.gates):
        if kind == "inv":
            lines.append(device(f"G{index}N0", y, chosen[0], "VGND", "VNB", NMOS))
            lines.append(device(f"G{index}P0", y, chosen[0], "VPWR", "VPB", PMOS))
        elif kind == "nand2":
            lines.append(device(f"G{index}N0", y, chosen[0], m, "VNB", NMOS))
            lines.append(device(f"G{index}N1", m, chosen[1], "VGND", "VNB", NMOS))
            lines.append(device(f"G{index}P0", y, chosen[0], "VPWR", "VPB", PMOS))
            lines.append(device(f"G{index}P1", y, chosen[1], "VPWR", "VPB", PMOS))
        elif kind == "nor2":
            lines.append(device(f"G{index}N0", y, chosen[0], "VGND", "VNB", NMOS))
            lines.append(device(f"G{index}N1", y, chosen[1], "VGND", "VNB", NMOS))
            lines.append(device(f"G{index}P0", m, chosen[0], "VPWR", "VPB", PMOS))
            lines.append(device(f"G{index}P1", y, chosen[1], m, "VPB", PMOS))
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"


def suite(seed=SEED, count=COUNT):
    rng = random.Random(seed)
    cases = [detour_case()]
    seen = {str(cases[0].gates)}
    for k in range(1, count):
        gates = 1 + (k * 7) // count
        # a draw that repeats an earlier case adds nothing, so draw again
        while True:
            case = random_case(f"case{k:02d}", gates, rng)
            if str(case.gates) not in seen:
                break
        seen.add(str(case.gates))
        cases.append(case)
    return cases


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=str(Path(__file__).resolve().parent / "cases"))
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--count", type=int, default=COUNT)
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for case in suite(args.seed, args.count):
        (out / f"{case.name}.cpp").write_text(stick_text(case, args.seed, args.count))
        (out / f"{case.name}.cdl").write_text(netlist_text(case, args.seed, args.count))
    return 0


if __name__ == "__main__":
    sys.exit(main())
