import dataclasses

from cell_states import (BenchError, data_pins, evaluating_states, fullest_state, noise_cases, precharge_states,
                         share_pairs, static_arcs)
from char.model import LOADS_FF, SLEWS_NS, geometric

SLEW_NS = geometric(SLEWS_NS)[3]
RAMP_NS = SLEW_NS / 0.6
LOAD_FF = geometric(LOADS_FF)[3]
MAX_STEP = "10p"
FINISHED = "bench: finished"

# skew, CLK or the input rising and then falling once the output has settled
EDGE_AT = 0.5
HALF_PERIOD = 3.0

# precharge hold, an evaluation with the most inputs high and then one state
HOLD_HIGH = 1.2
HOLD_PERIOD = 5.0
STATE_DELAY = 0.1
FOOTER_DELAY = 0.5
FOOTER_RELEASE = 0.8
INPUTS_RETURN = 0.5

# charge sharing, a previous and a present cycle per pair
SHARE_HIGH = 1.2
SHARE_PERIOD = 2.4
SHARE_LEAD = 0.5
WINDOW_GAP = 0.1

# keeper noise lasts half the test clock's period at a tenth of the block's frequency, and never less than
# 25 ns. The block has no signed-off frequency yet, so the floor is used
NOISE_LEVEL = 0.4
NOISE_PHASE_NS = 25.0
NOISE_RISE = 1.0


@dataclasses.dataclass
class Deck:
    title: str
    circuit: list = dataclasses.field(default_factory=list)
    control: list = dataclasses.field(default_factory=list)
    measures: dict = dataclasses.field(default_factory=dict)

    def measure(self, key, text, analysis="tran"):
        name = f"m{len(self.measures)}"
        self.measures[name] = key
        self.control.append(f"meas {analysis} {name} {text}")

    def text(self, header, netlist):
        return "\n".join([self.title, f".include {header}", f".include {netlist}", ".options method=gear",
                          *self.circuit, ".control", "set noaskquit", "set num_threads=1", *self.control,
                          f"echo {FINISHED}", "quit", ".endc", ".end"]) + "\n"


def pwl(start, changes, vdd, ramp=RAMP_NS):
    """A source that starts at a share of vdd and ramps to each new share at its time, in ns."""
    points, level, free = [(0.0, start)], start, 0.0
    for time, new in sorted(changes, key=lambda change: change[0]):
        if new == level:
            continue
        if time <= free or time < 0:
            raise BenchError(f"an edge at {time:.4f} ns starts before the one before it has ended ({free:.4f} ns)")
        points += [(time, level), (time + ramp, new)]
        level, free = new, time + ramp
    return "pwl(" + " ".join(f"{time:.6f}n {share * vdd:.6g}" for time, share in points) + ")"


def instance(cell, name, nets):
    """Nets by port; VPWR and VPB take vpwr, VGND and VNB ground."""
    supply = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
    ports = [supply.get(port) or nets[port] for port in cell.ports]
    return f"x{name} {' '.join(ports)} {cell.name}"


def settled(deck, key, net, at):
    deck.measure(key, f"find v({net}) at={at:.6f}n")


# dynamic cells

def thresholds(cell, nodes, vdd):
    """Every dynamic node on one swept source, CLK high and FCLK low, so the output gate and the feedback
    inverters switch on the swept level alone."""
    deck = Deck(f"{cell.name} output gate and feedback thresholds")
    nets = {pin: "0" for pin in data_pins(cell)}
    nets.update(CLK="vpwr", FCLK="0", X="th_x")
    deck.circuit += [f"vpwr vpwr 0 {vdd:g}", "vsweep sweep 0 0", instance(cell, "th", nets)]
    deck.circuit += [f"vtie{index} xth.{node.dyn} sweep 0" for index, node in enumerate(nodes)]
    deck.control.append(f"dc vsweep 0 {vdd:g} 1m")
    deck.measure(("output",), "when v(th_x)=v(sweep)", "dc")
    for node in nodes:
        if node.feedback:
            deck.measure(("feedback", node.stack), f"when v(xth.{node.feedback})=v(sweep)", "dc")
    return deck


def skew_dynamic(cell, vdd):
    """Every evaluating state side by side, CLK and FCLK on one source."""
    deck = Deck(f"{cell.name} evaluate and precharge delays")
    fall = EDGE_AT + HALF_PERIOD
    stop = fall + HALF_PERIOD
    half = vdd / 2
    deck.circuit += [f"vpwr vpwr 0 {vdd:g}", f"vclk clk 0 {pwl(0, [(EDGE_AT, 1), (fall, 0)], vdd)}"]
    for index, levels in enumerate(evaluating_states(cell)):
        nets = {pin: "vpwr" if level else "0" for pin, level in levels.items()}
        nets.update(CLK="clk", FCLK="clk", X=f"x{index}")
        deck.circuit += [instance(cell, f"s{index}", nets), f"cx{index} x{index} 0 {LOAD_FF * cell.drive:.6g}f"]
        deck.measure(("evaluate", index), f"trig v(clk) val={half:g} rise=1 targ v(x{index}) val={half:g} rise=1")
        deck.measure(("precharge", index), f"trig v(clk) val={half:g} fall=1 targ v(x{index}) val={half:g} fall=1")
        settled(deck, ("high", index), f"x{index}", fall)
        settled(deck, ("low", index), f"x{index}", stop)
    deck.control.insert(0, f"tran 1p {stop:.6f}n 0 {MAX_STEP}")
    return deck


def precharge(cell, vdd):
    """One instance through every legal low-phase state, each after an evaluation in the legal state with the
    most inputs high."""
    deck = Deck(f"{cell.name} highest output with CLK low")
    states = precharge_states(cell)
    pins = data_pins(cell)
    fullest = fullest_state(cell)
    clock, footer, inputs = [], [], {pin: [] for pin in pins}
    for index, (levels, footed) in enumerate(states):
        rise = EDGE_AT + index * HOLD_PERIOD
        fall = rise + HOLD_HIGH
        start = fall + RAMP_NS / 2 + 1.0
        end = rise + HOLD_PERIOD
        clock += [(rise, 1), (fall, 0)]
        if footed:
            footer += [(start + FOOTER_DELAY, 1), (end - FOOTER_RELEASE, 0)]
        # falling inputs move first and rising ones after them, so a dual-rail pair is never high together
        for pin in pins:
            rising = levels[pin] > fullest[pin]
            inputs[pin] += [(start + STATE_DELAY + (RAMP_NS if rising else 0.0), levels[pin]),
                            (end - INPUTS_RETURN - (RAMP_NS if rising else 0.0), fullest[pin])]
        deck.measure(("evaluated", index), f"find v(hold_x) at={fall:.6f}n")
        deck.measure(("highest", index), f"max v(hold_x) from={start:.6f}n to={end:.6f}n")
    stop = EDGE_AT + len(states) * HOLD_PERIOD
    deck.circuit += [f"vpwr vpwr 0 {vdd:g}", f"vclk hold_clk 0 {pwl(0, clock, vdd)}",
                     f"vfclk hold_fclk 0 {pwl(0, clock + footer, vdd)}"]
    deck.circuit += [f"v{pin.lower()} hold_{pin.lower()} 0 {pwl(fullest[pin], inputs[pin], vdd)}" for pin in pins]
    nets = {pin: f"hold_{pin.lower()}" for pin in pins}
    nets.update(CLK="hold_clk", FCLK="hold_fclk", X="hold_x")
    deck.circuit += [instance(cell, "hold", nets), f"chold hold_x 0 {LOAD_FF * cell.drive:.6g}f"]
    deck.control.insert(0, f"tran 1p {stop:.6f}n 0 {MAX_STEP}")
    return deck, states


def share(cell, nodes, vdd):
    """One instance per history, each through its pairs: the previous vector evaluates, then the present
    vector rises in the next evaluation phase, where the lowest dynamic node is taken."""
    deck = Deck(f"{cell.name} charge sharing")
    pairs = share_pairs(cell)
    pins = data_pins(cell)
    deck.circuit.append(f"vpwr vpwr 0 {vdd:g}")
    histories = sorted({history for history, _, _ in pairs}, key=[history for history, _, _ in pairs].index)
    stop = 0.0
    for number, history in enumerate(histories):
        chosen = [(index, pair) for index, pair in enumerate(pairs) if pair[0] == history]
        clock, footer, inputs = [], [], {pin: [] for pin in pins}
        first = chosen[0][1][1]
        for slot, (index, (_, before, now)) in enumerate(chosen):
            previous = SHARE_LEAD + 2 * slot * SHARE_PERIOD
            present = previous + SHARE_PERIOD
            clock += [(previous, 1), (previous + SHARE_HIGH, 0), (present, 1), (present + SHARE_HIGH, 0)]
            footer += [(previous, 1), (previous + SHARE_HIGH, 0), (present, 1)]
            drop = previous + SHARE_HIGH + (RAMP_NS if history.endswith("after_fall") else 0.0)
            if history.startswith("window"):
                footer.append((present + RAMP_NS + WINDOW_GAP, 0))
                arrive = present + 2 * RAMP_NS + WINDOW_GAP
            else:
                footer.append((present + SHARE_HIGH, 0))
                arrive = present + RAMP_NS
            for pin in pins:
                if slot:
                    inputs[pin].append((previous - SHARE_LEAD, before[pin]))
                inputs[pin] += [(drop, 0), (arrive, now[pin]), (present + SHARE_HIGH, 0)]
            deck.measure(("evaluated", index), f"find v(h{number}_x) at={previous + SHARE_HIGH:.6f}n")
            for node in nodes:
                deck.measure(("lowest", index, node.stack),
                             f"min v(xh{number}.{node.dyn}) from={present:.6f}n to={present + SHARE_HIGH:.6f}n")
        stop = max(stop, SHARE_LEAD + 2 * len(chosen) * SHARE_PERIOD)
        deck.circuit += [f"vclk{number} h{number}_clk 0 {pwl(0, clock, vdd)}",
                         f"vfclk{number} h{number}_fclk 0 {pwl(0, footer, vdd)}"]
        deck.circuit += [f"v{number}{pin.lower()} h{number}_{pin.lower()} 0 {pwl(first[pin], inputs[pin], vdd)}"
                         for pin in pins]
        nets = {pin: f"h{number}_{pin.lower()}" for pin in pins}
        nets.update(CLK=f"h{number}_clk", FCLK=f"h{number}_fclk", X=f"h{number}_x")
        deck.circuit += [instance(cell, f"h{number}", nets), f"ch{number} h{number}_x 0 {LOAD_FF * cell.drive:.6g}f"]
    deck.control.insert(0, f"tran 1p {stop:.6f}n 0 {MAX_STEP}")
    return deck, pairs


def noise(cell, nodes, vdd):
    """40% of vdd on the inputs of each case for the whole evaluation phase, CLK and FCLK high throughout."""
    deck = Deck(f"{cell.name} keeper noise")
    cases = noise_cases(cell)
    end = NOISE_RISE + NOISE_PHASE_NS
    deck.circuit += [f"vpwr vpwr 0 {vdd:g}", f"vnoise noise 0 {NOISE_LEVEL * vdd:.6g}",
                     f"vclk nclk 0 {pwl(0, [(NOISE_RISE, 1)], vdd)}"]
    for index, (name, noisy) in enumerate(cases):
        nets = {pin: "noise" if pin in noisy else "0" for pin in data_pins(cell)}
        nets.update(CLK="nclk", FCLK="nclk", X=f"n{index}_x")
        deck.circuit += [instance(cell, f"n{index}", nets), f"cn{index} n{index}_x 0 {LOAD_FF * cell.drive:.6g}f"]
        for node in nodes:
            deck.measure(("lowest", index, node.stack),
                         f"min v(xn{index}.{node.dyn}) from={NOISE_RISE:.6f}n to={end:.6f}n")
    deck.control.insert(0, f"tran 1p {end:.6f}n 0 {MAX_STEP}")
    return deck, cases


# static cells

def skew_static(cell, vdd):
    """One instance per arc input and held state, the input rising and then falling; every output loaded."""
    deck = Deck(f"{cell.name} rise and fall delays")
    arcs = static_arcs(cell)
    fall = EDGE_AT + HALF_PERIOD
    stop = fall + HALF_PERIOD
    half = vdd / 2
    deck.circuit += [f"vpwr vpwr 0 {vdd:g}", f"vin toggle 0 {pwl(0, [(EDGE_AT, 1), (fall, 0)], vdd)}"]
    for index, arc in enumerate(arcs):
        nets = {pin: "vpwr" if level else "0" for pin, level in arc.held}
        nets[arc.pin] = "toggle"
        nets.update({output: f"a{index}_{output.lower()}" for output in cell.outputs})
        deck.circuit.append(instance(cell, f"a{index}", nets))
        deck.circuit += [f"ca{index}_{output.lower()} a{index}_{output.lower()} 0 {LOAD_FF * cell.drive:.6g}f"
                         for output in cell.outputs]
        for output, inverting in arc.outputs:
            net = f"a{index}_{output.lower()}"
            first, second = ("fall", "rise") if inverting else ("rise", "fall")
            deck.measure(("delay", index, output, first),
                         f"trig v(toggle) val={half:g} rise=1 targ v({net}) val={half:g} {first}=1")
            deck.measure(("delay", index, output, second),
                         f"trig v(toggle) val={half:g} fall=1 targ v({net}) val={half:g} {second}=1")
            settled(deck, ("level", index, output, first), net, fall)
            settled(deck, ("level", index, output, second), net, stop)
    deck.control.insert(0, f"tran 1p {stop:.6f}n 0 {MAX_STEP}")
    return deck, arcs
