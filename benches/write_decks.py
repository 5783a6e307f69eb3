import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
RAMP = float(re.search(r'^\.param ramp=(\S+)$', open(os.path.join(HERE, 'stimulus.cir')).read(), re.M).group(1))
HEADER = '* written by python3 benches/write_decks.py; edit the script, not this file'


# every change is a ramp of RAMP that starts at its time
def pwl(start, changes):
    points, level = [(0, start)], start
    for time, new in sorted(changes, key=lambda change: change[0]):
        if new != level:
            points += [(time, level), (time + RAMP, new)]
            level = new
    return 'pwl(%s)' % ' '.join('%.4fn %s' % (time * 1e9, '{vdd}' if x else '0') for time, x in points)


def binary(vectors):
    return ' '.join(format(v, 'b') for v in vectors)


# vectors are read with the first pin as the highest bit
class Cell:
    def __init__(self, name, stacks, feedback=None, windows=False, falls=(0,), stack_nodes=()):
        self.name = name
        self.stacks = stacks
        self.feedback = feedback
        self.windows = windows
        self.falls = falls
        self.stack_nodes = stack_nodes
        self.pins = [pin for stack in stacks for pin in stack]
        vectors = range(1 << len(self.pins))
        self.evaluating = [v for v in vectors if any(all(self.level(v, pin) for pin in stack) for stack in stacks)]
        self.idle = [v for v in vectors if v not in self.evaluating]

    def level(self, vector, pin):
        return (vector >> (len(self.pins) - 1 - self.pins.index(pin))) & 1

    def bits(self, vector):
        return [self.level(vector, pin) for pin in self.pins]

    def instance(self, name, inputs, clk, fclk, out):
        return 'x%s %s %s %s 0 0 vpwr vpwr %s %s' % (name, ' '.join(inputs), clk, fclk, out, self.name)


# windo_dand2f_1 is used on FT1 and FT2, so its footer can fall before CLK does and before late inputs rise;
# its inputs can also fall just after CLK and FCLK, which drives the stack nodes below ground
DAND2F = Cell('windo_dand2f_1', [('a', 'b')], feedback='fb', windows=True, falls=(0, 50e-12, 100e-12, 200e-12),
              stack_nodes=('s1', 's2'))
CDLAO22 = Cell('windo_cdlao22_1', [('a', 'b'), ('c', 'd')])


# charge sharing, an evaluating cycle and then a cycle whose inputs rise after CLK, per pair and history
SHARE_START, SHARE_PERIOD = 2e-9, 4e-9
# a test window ends this long after CLK starts to rise, and a previous one this long before CLK falls
SHARE_WINDOW = 0.6e-9
# the footer rises again in precharge after a previous window, once the inputs have fallen
SHARE_FOOTER_BACK = 1e-9


def share_slots(cell):
    """(previous, present, fall, previous window, present window) for each evaluating previous vector and each
    present vector that does not evaluate: the previous inputs fall `fall` after CLK starts to fall, and a window
    turns the footer off before CLK falls (previous) or before the present inputs rise (present), when every
    present vector is idle."""
    late = [fall for fall in cell.falls if fall + RAMP >= SHARE_FOOTER_BACK]
    if late:
        raise ValueError('%s: inputs falling %g ps after CLK are still high when the footer returns in precharge'
                         % (cell.name, late[0] * 1e12))
    modes = (0, 1) if cell.windows else (0,)
    slots = []
    for fall in cell.falls:
        for previous_window in modes:
            for present_window in modes:
                presents = range(1 << len(cell.pins)) if present_window else cell.idle
                slots += [(previous, present, fall, previous_window, present_window)
                          for previous in cell.evaluating for present in presents]
    return slots


def share_sources(cell):
    slots = share_slots(cell)
    lines = ['vsclk sclk 0 pulse(0 {vdd} %.4fn {ramp} {ramp} {2n - ramp} %.4fn)'
             % (SHARE_START * 1e9, SHARE_PERIOD * 1e9)]
    if cell.windows:
        footer = []
        for k, (_, _, _, previous_window, present_window) in enumerate(slots):
            rise = SHARE_START + 2 * k * SHARE_PERIOD
            footer += [(rise, 1)]
            if previous_window:
                footer += [(rise + SHARE_PERIOD / 2 - SHARE_WINDOW, 0),
                           (rise + SHARE_PERIOD / 2 + SHARE_FOOTER_BACK, 1)]
            else:
                footer += [(rise + SHARE_PERIOD / 2, 0), (rise + SHARE_PERIOD, 1)]
            footer += [(rise + SHARE_PERIOD + SHARE_WINDOW, 0) if present_window else (rise + 1.5 * SHARE_PERIOD, 0)]
        lines.append('vsfclk sfclk 0 %s' % pwl(0, footer))
    for i, pin in enumerate(cell.pins):
        changes = []
        for k, (previous, present, fall, _, present_window) in enumerate(slots):
            rise = SHARE_START + 2 * k * SHARE_PERIOD
            # after a window the inputs arrive 0.1 ns after the footer is off
            arrive = rise + SHARE_PERIOD + RAMP + (SHARE_WINDOW + 0.1e-9 if present_window else 0)
            changes += [(rise - 1.5e-9, cell.bits(previous)[i]), (rise + SHARE_PERIOD / 2 + fall, 0),
                        (arrive, cell.bits(present)[i]), (rise + 1.5 * SHARE_PERIOD, 0)]
        lines.append('vs%s share_%s 0 %s' % (pin, pin, pwl(0, changes)))
    lines.append(cell.instance('share', ['share_' + pin for pin in cell.pins], 'sclk',
                               'sfclk' if cell.windows else 'sclk', 'share_out'))
    lines.append('cshare share_out 0 5.48f')
    return lines


# precharge hold, an evaluation with every input high and then one legal low-phase state, per cycle
HOLD_START, HOLD_PERIOD = 2e-9, 7e-9


def hold_states(cell):
    return [(v, 0) for v in range(1 << len(cell.pins))] + [(v, 1) for v in cell.idle]


def hold_sources(cell):
    states = hold_states(cell)
    clock, footer = [], []
    inputs = [[] for _ in cell.pins]
    for k, (held, footed) in enumerate(states):
        rise = HOLD_START + k * HOLD_PERIOD
        clock += [(rise, 1), (rise + 2e-9, 0)]
        if footed:
            footer += [(rise + 3.6e-9, 1), (rise + HOLD_PERIOD - 0.8e-9, 0)]
        for i, level in enumerate(cell.bits(held)):
            inputs[i] += [(rise + 3.2e-9, level), (rise + HOLD_PERIOD - 0.5e-9, 1)]
    lines = ['vpclk pclk 0 %s' % pwl(0, clock), 'vpfclk pfclk 0 %s' % pwl(0, clock + footer)]
    lines += ['vp%s hold_%s 0 %s' % (pin, pin, pwl(1, inputs[i])) for i, pin in enumerate(cell.pins)]
    lines.append(cell.instance('hold', ['hold_' + pin for pin in cell.pins], 'pclk', 'pfclk', 'hold_out'))
    lines.append('chold hold_out 0 5.48f')
    return lines


def hold_control(cell):
    states = hold_states(cell)
    return ['* precharge hold',
            'compose held values %s' % binary(held for held, _ in states),
            'compose footer values %s' % ' '.join(str(footed) for _, footed in states),
            'let hold_high = 0',
            'let hold_state = 0',
            'let k = 0',
            'while k lt %d' % len(states),
            '  let from = %g + k*%g + 3e-9' % (HOLD_START, HOLD_PERIOD),
            '  let to = from + 3.95e-9',
            '  meas tran peak max v(hold_out) from=$&from to=$&to',
            '  if peak gt hold_high',
            '    let hold_high = peak',
            '    let hold_state = k',
            '  end',
            '  let k = k + 1',
            'end',
            'let hold_limit = 0.1*vdd',
            'let hold_inputs = held[hold_state]',
            'let hold_footer = footer[hold_state]']


def stop_time(cell):
    share_end = SHARE_START + 2 * len(share_slots(cell)) * SHARE_PERIOD
    hold_end = HOLD_START + len(hold_states(cell)) * HOLD_PERIOD
    return 'tran 5p %.4fn' % ((max(share_end, hold_end) + 1e-9) * 1e9)


def share_loop(cell, nodes, both):
    slots = share_slots(cell)
    lines = ['* charge sharing',
             'compose previous values %s' % binary(slot[0] for slot in slots),
             'compose present values %s' % binary(slot[1] for slot in slots)]
    if cell.windows:
        lines += ['compose fall values %s' % ' '.join('%g' % (slot[2] * 1e12) for slot in slots),
                  'compose previous_window values %s' % ' '.join(str(slot[3]) for slot in slots),
                  'compose present_window values %s' % ' '.join(str(slot[4]) for slot in slots)]
    lines += ['let share_low = 10',
              'let share_pair = 0']
    if both:
        lines += ['let both_low = 10', 'let both_common = 10', 'let both_pair = 0', 'let both_x = 0']
    lines += ['let k = 0',
              'while k lt %d' % len(slots),
              '  let from = %g + (2*k + 1)*%g' % (SHARE_START, SHARE_PERIOD),
              '  let to = from + 2e-9']
    lines += ['  meas tran low%d min v(xshare.%s) from=$&from to=$&to' % (i, node) for i, node in enumerate(nodes)]
    if both:
        lines += ['  let lowest = (low0 + low1 - abs(low0 - low1))/2',
                  '  meas tran peak max v(share_out) from=$&from to=$&to',
                  '  let common = (low0 + low1 + abs(low0 - low1))/2',
                  '  if common lt both_common',
                  '    let both_common = common',
                  '    let both_low = lowest',
                  '    let both_pair = k',
                  '    let both_x = peak',
                  '  end']
    else:
        lines.append('  let lowest = low0')
    lines += ['  if lowest lt share_low',
              '    let share_low = lowest',
              '    let share_pair = k',
              '  end',
              '  let k = k + 1',
              'end',
              'let share_margin = 1000*(share_low - vm)',
              'let share_previous = previous[share_pair]',
              'let share_present = present[share_pair]']
    if cell.windows:
        lines += ['let share_fall = fall[share_pair]',
                  'let share_previous_window = previous_window[share_pair]',
                  'let share_present_window = present_window[share_pair]']
    lines += ['meas tran stack_low_%s min v(xshare.%s)' % (node, node) for node in cell.stack_nodes]
    return lines


def margin(cell, netlist=None):
    both = len(cell.stacks) > 1
    dyn = ['dyn1', 'dyn2'] if both else ['dyn']
    pins = ''.join(pin.upper() for pin in cell.pins)
    zeros = ['0'] * len(cell.pins)
    noise = ['noise'] * 2 + ['0'] * (len(cell.pins) - 2)
    netlist = netlist or 'cdl/%s.cdl' % cell.name
    lines = [HEADER, '.include benches/stimulus.cir', '.include %s' % netlist, '', 'vpwr vpwr 0 {vdd}', '',
             '* output gate threshold',
             cell.instance('th', zeros, 'vpwr', '0', 'th_out'),
             'vth xth.%s 0 0' % dyn[0]]
    if both:
        lines += ['vth_other xth.dyn2 0 {vdd}', cell.instance('tt', zeros, 'vpwr', '0', 'tt_out'),
                  'vtt xtt.dyn1 0 0', 'ett xtt.dyn2 0 xtt.dyn1 0 1']
    lines += ['',
              '* keeper noise',
              'vnclk nclk 0 pwl(0 0 1n 0 {1n + ramp} {vdd})',
              'vnoise noise 0 {0.4*vdd}',
              cell.instance('noise', noise, 'nclk', 'nclk', 'noise_out'),
              'cnoise noise_out 0 5.48f']
    if both:
        lines += [cell.instance('noise_both', ['noise'] * len(cell.pins), 'nclk', 'nclk', 'noise_both_out'),
                  'cnoise_both noise_both_out 0 5.48f']
    lines += ['', '* charge sharing, one previous and one present cycle per pair'] + share_sources(cell)
    lines += ['', '* precharge hold, one legal low-phase state per cycle'] + hold_sources(cell)
    lines += ['',
              '.control',
              'let top = vdd',
              'dc vth 0 $&top 1m',
              'meas dc threshold when v(th_out)=v(xth.%s)' % dyn[0]]
    if cell.feedback:
        lines.append('meas dc threshold_fb when v(xth.%s)=v(xth.%s)' % (cell.feedback, dyn[0]))
    if both:
        lines += ['dc vtt 0 $&top 1m', 'meas dc threshold_tied when v(tt_out)=v(xtt.dyn1)']
    lines.append(stop_time(cell))
    if cell.feedback:
        lines += ['let vm_out = dc1.threshold', 'let vm_fb = dc1.threshold_fb',
                  'let vm = (vm_out + vm_fb + abs(vm_out - vm_fb))/2']
    else:
        lines.append('let vm = dc1.threshold')
    if both:
        lines.append('let vm_tied = dc2.threshold_tied')
    lines += ['',
              '* keeper noise',
              'meas tran noise_low min v(xnoise.%s) from=1n to=26n' % dyn[0],
              'let noise_margin = 1000*(noise_low - vm)']
    if both:
        lines += ['meas tran noise_both1 min v(xnoise_both.dyn1) from=1n to=26n',
                  'meas tran noise_both2 min v(xnoise_both.dyn2) from=1n to=26n',
                  'let noise_both = (noise_both1 + noise_both2 - abs(noise_both1 - noise_both2))/2',
                  'let noise_both_margin = 1000*(noise_both - vm_tied)']
    lines += [''] + share_loop(cell, dyn, both) + [''] + hold_control(cell) + ['']
    if cell.feedback:
        lines.append('echo "output gate threshold $&vm_out V, feedback inverter threshold $&vm_fb V, margins to the '
                     'higher"')
    else:
        lines.append('echo "output gate threshold $&vm V"')
    if both:
        lines.append('echo "output gate threshold, inputs tied $&vm_tied V"')
    lines += ['echo "keeper noise: lowest dynamic node $&noise_low V, margin $&noise_margin mV"',
              'echo "charge sharing: lowest dynamic node $&share_low V, margin $&share_margin mV, '
              'previous %s = $&share_previous, present %s = $&share_present"' % (pins, pins)]
    if cell.windows:
        lines.append('echo "charge sharing history: previous inputs fell $&share_fall ps after CLK began to fall, '
                     'footer window in the previous cycle $&share_previous_window, before the present inputs '
                     '$&share_present_window"')
    if cell.stack_nodes:
        lines.append('echo "lowest stack nodes: %s"' % ', '.join('%s $&stack_low_%s V' % (node, node)
                                                                  for node in cell.stack_nodes))
    if both:
        lines += ['let both_margin = 1000*(both_low - vm_tied)',
                  'let both_previous = previous[both_pair]',
                  'let both_present = present[both_pair]',
                  'echo "both nodes drooping: nodes at $&both_low V and $&both_common V, lower node to tied '
                  'threshold $&both_margin mV, X peak $&both_x V, previous %s = $&both_previous, present %s = '
                  '$&both_present (leading zeros dropped)"' % (pins, pins),
                  'echo "keeper noise, both stacks: lowest dynamic node $&noise_both V, margin to tied threshold '
                  '$&noise_both_margin mV"']
    lines += ['echo "precharge hold: highest X $&hold_high V (limit $&hold_limit V), %s = $&hold_inputs, '
              'FCLK = $&hold_footer"' % pins,
              '.endc']
    return lines


# low phases between the 50% points of CLK, each after a high phase of 2 ns
LOW_PHASES = [550e-12, 500e-12, 450e-12, 400e-12, 350e-12, 300e-12, 250e-12]


def dand2f_chain():
    rises = [2e-9, 7e-9]
    for low in LOW_PHASES:
        rises.append(rises[-1] + 2e-9 + low)
    clock = [(rise, 1) for rise in rises] + [(rise + 2e-9, 0) for rise in rises[:-1]]
    lines = [HEADER,
             '.include cdl/windo_dand2f_1.cdl',
             '',
             'vpwr vpwr 0 {vdd}',
             'vclk clk 0 %s' % pwl(0, clock),
             '',
             '* stage 1 footed, stages 2 and 3 with the footer held on',
             'xstage1 vpwr vpwr clk clk 0 0 vpwr vpwr x1 windo_dand2f_1',
             'xstage2 x1 x1 clk vpwr 0 0 vpwr vpwr x2 windo_dand2f_1',
             'xstage3 x2 x2 clk vpwr 0 0 vpwr vpwr x3 windo_dand2f_1',
             'cload x3 0 5.48f',
             '',
             '* single stage for reference',
             'xsingle vpwr vpwr clk clk 0 0 vpwr vpwr xs windo_dand2f_1',
             'csingle xs 0 5.48f',
             '',
             '.control',
             'let half = vdd/2',
             'let tenth = 0.1*vdd',
             'tran 1p %.4fn' % ((rises[-1] + 2.5e-9) * 1e9),
             'meas tran fall_s trig v(clk) val=$&half fall=1 targ v(xs) val=$&half fall=1',
             'meas tran fall_1 trig v(clk) val=$&half fall=1 targ v(x1) val=$&half fall=1',
             'meas tran fall_2 trig v(clk) val=$&half fall=1 targ v(x2) val=$&half fall=1',
             'meas tran fall_3 trig v(clk) val=$&half fall=1 targ v(x3) val=$&half fall=1',
             'let single = fall_s*1e12',
             'let stage1 = fall_1*1e12',
             'let stage2 = fall_2*1e12',
             'let stage3 = fall_3*1e12',
             'echo "precharge delay from CLK falling: single stage $&single ps, stage 1 $&stage1 ps, '
             'stage 2 $&stage2 ps, stage 3 $&stage3 ps"']
    for k, low in enumerate(LOW_PHASES, 2):
        lines += ['meas tran end_%d when v(clk)=$&half rise=%d' % (k, k + 1)]
        lines += ['meas tran at%s_%d find v(x%s) at=end_%d' % (node, k, node, k) for node in ('s', '1', '2', '3')]
        lines += ['let width = %d' % round(low * 1e12),
                  'echo "low phase $&width ps: X at CLK rising, single $&ats_%d V, stage 1 $&at1_%d V, '
                  'stage 2 $&at2_%d V, stage 3 $&at3_%d V (precharged below $&tenth V)"' % (k, k, k, k)]
    lines.append('.endc')
    return lines


# modes 00, 01, 10, 11 and 00, with CLK, TAP1 and TAP2 high alone and then together in each
MODES = [(0, 0), (0, 1), (1, 0), (1, 1), (0, 0)]
MODE_LENGTH = 12e-9
PULSES = {'clk': [2e-9, 9.5e-9], 'tap1': [4.5e-9, 9.5e-9], 'tap2': [7e-9, 9.5e-9]}
SAMPLES = [(1.5e-9, (0, 0, 0)), (3.5e-9, (1, 0, 0)), (6e-9, (0, 1, 0)), (8.5e-9, (0, 0, 1)), (11e-9, (1, 1, 1))]


def expected(ctrl, clk, tap1, tap2):
    return {(0, 0): (1, 1, 1), (0, 1): (1, clk, clk), (1, 0): (clk, tap1, clk), (1, 1): (clk, clk, tap2)}[ctrl]


def truth():
    starts = [k * MODE_LENGTH for k in range(len(MODES))]
    lines = [HEADER,
             '.include cdl/windo_tclkmux2_1.cdl',
             '.include benches/tclkmux2/loads.cir',
             '',
             'vpwr vpwr 0 {vdd}',
             '',
             '* modes 00, 01, 10, 11 and 00 for %g ns each, with CLK, TAP1 and TAP2 high alone and then together'
             % (MODE_LENGTH * 1e9)]
    for i in range(2):
        changes = [(start, mode[i]) for start, mode in zip(starts, MODES)]
        lines.append('vctrl%d ctrl%d 0 %s' % (i + 1, i + 1, pwl(0, changes)))
    for name, pulses in PULSES.items():
        changes = [change for start in starts for pulse in pulses
                   for change in ((start + pulse, 1), (start + pulse + 2e-9, 0))]
        lines.append('v%s %s 0 %s' % (name, name, pwl(0, changes)))
    samples = [(start + time, expected(mode, *state)) for start, mode in zip(starts, MODES) for time, state in SAMPLES]
    switch = starts[-1]
    lines += ['',
              'xmux ctrl1 ctrl2 clk tap1 tap2 0 0 vpwr vpwr dly ft1 ft2 windo_tclkmux2_1',
              'xline dly vpwr line_input',
              'cft1 ft1 0 {cbuf}',
              'cft2 ft2 0 {cbuf}',
              '',
              '.control',
              'tran 1p %gn' % (len(MODES) * MODE_LENGTH * 1e9),
              'compose sample values %s' % ' '.join('%gn' % (time * 1e9) for time, _ in samples)]
    lines += ['compose expect_%s values %s' % (out, ' '.join(str(levels[i]) for _, levels in samples))
              for i, out in enumerate(('dly', 'ft1', 'ft2'))]
    lines += TRUTH_CHECKS
    lines += ['',
              '* held outputs while CLK, TAP1 and TAP2 toggle, modes 00 and 01',
              'meas tran held_dly min v(dly) from=0.5n to=%gn' % ((starts[2] - 0.1e-9) * 1e9),
              'meas tran held_ft1 min v(ft1) from=0.5n to=%gn' % ((starts[1] - 0.1e-9) * 1e9),
              'meas tran held_ft2 min v(ft2) from=0.5n to=%gn' % ((starts[1] - 0.1e-9) * 1e9),
              'echo "lowest held output: DLY $&held_dly V (modes 00 and 01), FT1 $&held_ft1 V, FT2 $&held_ft2 V '
              '(mode 00)"',
              '',
              '* pull-up legs after CTRL1 and CTRL2 fall together at %g ns (mode 11 to 00)' % (switch * 1e9),
              'let half = vdd/2']
    lines += ['meas tran pullup_%s trig v(ctrl1) val=$&half fall=1 targ v(%s) val=$&high rise=1 td=%gn'
              % (out, out, (switch - 0.1e-9) * 1e9) for out in ('dly', 'ft1', 'ft2')]
    lines += ['let p1 = 1e12*pullup_dly',
              'let p2 = 1e12*pullup_ft1',
              'let p3 = 1e12*pullup_ft2',
              'echo "mode 11 to 00, from the controls to 90% of vdd: DLY $&p1 ps, FT1 $&p2 ps, FT2 $&p3 ps"',
              '.endc']
    return lines


TRUTH_CHECKS = '''let high = 0.9*vdd
let low = 0.1*vdd
let lowest_high = vdd
let highest_low = 0
let failures = 0
let checks = 0
let k = 0
while k lt length(sample)
  let t = sample[k]
  foreach out dly ft1 ft2
    meas tran level find v($out) at=$&t
    let want = expect_{$out}[k]
    let checks = checks + 1
    if want gt 0.5
      if level lt lowest_high
        let lowest_high = level
      end
      if level lt high
        let failures = failures + 1
        echo "fail: $out at $&t s is $&level V, expected high"
      end
    else
      if level gt highest_low
        let highest_low = level
      end
      if level gt low
        let failures = failures + 1
        echo "fail: $out at $&t s is $&level V, expected low"
      end
    end
  end
  let k = k + 1
end'''.split('\n') + ['echo "truth table: $&checks checks, $&failures failures, lowest high $&lowest_high V, '
                      'highest low $&highest_low V (limits $&high V and $&low V)"']


# signoff's extraction, from the project's root through the benches link of the run folder
DAND2F_EXTRACTED = 'benches/../build/extracted/windo_dand2f_1.spice'

# windo_cdlao22_1 with its clock-bar nfet and common pull-up: the schematic and signoff's extraction,
# each beside copies of itself with the keepers or the clock-bar nfet taken out
CDLAO22_NETLISTS = {
    'schematic': ('.include cdl/windo_cdlao22_1.cdl', '../../build/benches/schematic',
                  '.include pdk/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice'),
    'extracted': ('.include ../../build/extracted/windo_cdlao22_1.spice', '../../build/benches/extracted',
                  '.include ../../build/extracted/sky130_fd_sc_hd__a22o_1.spice'),
}
STRIPPED = {'bare': ('fb1', 'fb2'), 'noclear': ('clkb',)}
LOAD = '5.48f'


def strip_devices(text, cell, gates, suffix):
    """The netlist's cell without the devices whose gate is one of gates, renamed cell_suffix. Every gate net
    must drive at least one device, and the cell must be defined exactly once."""
    lines, found, skipping = [], set(), False
    for line in text.splitlines():
        words = line.split()
        if skipping and words and words[0] == '+':
            continue
        skipping = False
        if len(words) > 3 and words[0][0] in 'Xx' and words[2] in gates:
            found.add(words[2])
            skipping = True
            continue
        lines.append(line)
    missing = sorted(set(gates) - found)
    if missing:
        raise ValueError('no device of %s has its gate on %s' % (cell, ', '.join(missing)))
    out, count = re.subn(r'^(\.subckt\s+)%s(?=\s)' % re.escape(cell), r'\g<1>%s_%s' % (cell, suffix),
                         '\n'.join(lines) + '\n', flags=re.M | re.I)
    if count != 1:
        raise ValueError('the netlist defines %s %d times' % (cell, count))
    return re.sub(r'^(\.ends\s+)%s\s*$' % re.escape(cell), r'\g<1>%s_%s' % (cell, suffix), out, flags=re.M | re.I)


def write_stripped(source, folder, cell='windo_cdlao22_1'):
    text = open(source).read()
    os.makedirs(folder, exist_ok=True)
    for suffix, gates in STRIPPED.items():
        with open(os.path.join(folder, '%s_%s.spice' % (cell, suffix)), 'w') as out:
            out.write(strip_devices(text, cell, gates, suffix))


def stripped_head(netlists, cell, kind, stripped=(), kit=False, header=HEADER):
    """A CDL cell's deck head: the cell, its copies without devices and the kit cell beside it."""
    netlist, folder, kit_netlist = netlists[kind]
    lines = [header, '.include benches/stimulus.cir', netlist]
    lines += ['.include %s/%s_%s.spice' % (folder, cell, suffix) for suffix in stripped]
    if kit:
        lines.append(kit_netlist)
    return lines + ['', 'vpwr vpwr 0 {vdd}', 'vhigh high 0 {vdd}']


def cdlao22_head(kind, stripped=(), kit=False):
    return stripped_head(CDLAO22_NETLISTS, 'windo_cdlao22_1', kind, stripped, kit)


def level_nets(bits):
    return ['high' if bit else '0' for bit in bits]


def name(vector):
    return format(vector, '04b')


# the largest of a named figure over named cases, kept by the control loop
def keep_largest(figure, case, worst, at):
    return ['if %s gt %s' % (figure, worst), '  let %s = %s' % (worst, figure), '  set %s = %s' % (at, case), 'end']


def evaluate_control(states, pins):
    """Evaluate and precharge from CLK in every state, against the copy without keepers (b nodes)."""
    lines = ['', '.control', 'let half = vdd/2', 'tran 1p 8n 0 5p',
             'let skew_worst = 0', 'set skew_at = none', 'let slow_worst = 0', 'set slow_at = none']
    for state in states:
        lines += ['meas tran ev%s trig v(clk) val=$&half rise=2 targ v(e%s) val=$&half rise=2' % (state, state),
                  'meas tran pr%s trig v(clk) val=$&half fall=2 targ v(e%s) val=$&half fall=2' % (state, state),
                  'meas tran bare%s trig v(clk) val=$&half rise=2 targ v(b%s) val=$&half rise=2' % (state, state),
                  'let de = 1e12*ev%s' % state,
                  'let dp = 1e12*pr%s' % state,
                  'let db = 1e12*bare%s' % state,
                  'let skew = 200*abs(de - dp)/(de + dp - abs(de - dp))',
                  'let slow = 100*(de/db - 1)',
                  'echo "state %s = %s: evaluate $&de ps, precharge $&dp ps, skew $&skew %%, '
                  'evaluate without keepers $&db ps, keeper slowdown $&slow %%"' % (pins, state)]
        lines += (keep_largest('skew', pins.lower() + '_' + state, 'skew_worst', 'skew_at') +
                  keep_largest('slow', pins.lower() + '_' + state, 'slow_worst', 'slow_at'))
    return lines


def cdlao22_delay(kind):
    cell = CDLAO22
    lines = cdlao22_head(kind, ['bare'], kit=True)
    lines += ['vclk clk 0 pulse(0 {vdd} 1n {ramp} {ramp} 2n 4n)', '',
              '* every evaluating state, FCLK with CLK, with and without the keepers']
    for vector in cell.evaluating:
        inputs = level_nets(cell.bits(vector))
        for prefix, suffix in (('e', ''), ('b', '_bare')):
            node = '%s%s' % (prefix, name(vector))
            lines += ['x%s %s clk clk 0 0 vpwr vpwr %s windo_cdlao22_1%s' % (node, ' '.join(inputs), node, suffix),
                      'c%s %s 0 %s' % (node, node, LOAD)]
    lines += ['', '* data arcs: CLK and FCLK high, one pin rises with its partner high and the other stack off',
              'vdclk dclk 0 pwl(0 0 0.5n 0 {0.5n + ramp} {vdd})',
              'vpin pin 0 pwl(0 0 1.5n 0 {1.5n + ramp} {vdd})']
    arcs = []
    for stack, other in ((('a', 'b'), ('c', 'd')), (('c', 'd'), ('a', 'b'))):
        for pin in stack:
            for side in ((0, 0), (0, 1), (1, 0)):
                levels = dict(zip(other, side), **{partner: 1 for partner in stack})
                nets = ['pin' if p == pin else ('high' if levels[p] else '0') for p in cell.pins]
                node = 'd%s%d%d' % (pin, side[0], side[1])
                arcs.append(node)
                lines += ['x%s %s dclk dclk 0 0 vpwr vpwr %s windo_cdlao22_1' % (node, ' '.join(nets), node),
                          'c%s %s 0 %s' % (node, node, LOAD)]
    lines += ['', '* sky130_fd_sc_hd__a22o_1, each input rising and falling with its partner high and the other pair off',
              'vkin kin 0 pwl(0 0 1.5n 0 {1.5n + ramp} {vdd} 3.5n {vdd} {3.5n + ramp} 0)']
    kit_pins = ['a1', 'a2', 'b1', 'b2']
    kit_arcs = []
    for k, pin in enumerate(kit_pins):
        partner = kit_pins[k ^ 1]
        other = [p for p in kit_pins if p not in (pin, partner)]
        for side in ((0, 0), (0, 1), (1, 0)):
            levels = dict(zip(other, side), **{partner: 1})
            nets = ['kin' if p == pin else ('high' if levels[p] else '0') for p in kit_pins]
            node = 'k%s%d%d' % (pin, side[0], side[1])
            kit_arcs.append(node)
            lines += ['x%s %s 0 0 vpwr vpwr %s sky130_fd_sc_hd__a22o_1' % (node, ' '.join(nets), node),
                      'c%s %s 0 %s' % (node, node, LOAD)]
    lines += evaluate_control([name(vector) for vector in cell.evaluating], 'ABCD')
    lines += ['let data_worst = 0', 'set data_at = none']
    for node in arcs:
        lines += ['meas tran t_%s trig v(pin) val=$&half rise=1 targ v(%s) val=$&half rise=1' % (node, node),
                  'let delay = 1e12*t_%s' % node]
        lines += keep_largest('delay', node, 'data_worst', 'data_at')
    lines += ['let kit_worst = 0', 'set kit_at = none']
    for node in kit_arcs:
        for edge in ('rise', 'fall'):
            lines += ['meas tran t_%s%s trig v(kin) val=$&half %s=1 targ v(%s) val=$&half %s=1' % (node, edge, edge, node, edge),
                      'let delay = 1e12*t_%s%s' % (node, edge)]
            lines += keep_largest('delay', node + edge, 'kit_worst', 'kit_at')
    lines += ['let ratio = data_worst/kit_worst',
              'echo "largest skew $&skew_worst % in state $skew_at, largest keeper slowdown $&slow_worst % in state $slow_at"',
              'echo "slowest data arc $&data_worst ps ($data_at: pin, then the other stack), slowest a22o_1 arc '
              '$&kit_worst ps ($kit_at), ratio $&ratio"',
              '.endc']
    return lines


# charge sharing: an evaluating cycle, then a cycle that must not evaluate. The previous inputs fall as CLK
# falls, or as its ramp ends. The present inputs rise after CLK, or a whole stack rises after FCLK has fallen
# at the end of a test window.
WINDOW = 0.6e-9
HISTORIES = {'with': 0.0, 'late': RAMP}
PRESENTS = {'after': 'idle', 'window': 'evaluating'}


def cdlao22_share(cell, history, present):
    pairs = [(previous, now) for previous in cell.evaluating for now in getattr(cell, PRESENTS[present])]
    tag = '%s_%s' % (history, present)
    footer = 'sclk' if present == 'after' else 'wclk'
    lines = []
    for i, pin in enumerate(cell.pins):
        changes = []
        for k, (previous, now) in enumerate(pairs):
            rise = SHARE_START + 2 * k * SHARE_PERIOD
            later = rise + SHARE_PERIOD
            start = later + RAMP if present == 'after' else later + WINDOW + 2 * RAMP
            changes += [(rise - 1.5e-9, cell.bits(previous)[i]), (rise + SHARE_PERIOD / 2 + HISTORIES[history], 0),
                        (start, cell.bits(now)[i]), (later + SHARE_PERIOD / 2, 0)]
        lines.append('vs%s_%s %s_%s 0 %s' % (tag, pin, tag, pin, pwl(0, changes)))
    lines.append(cell.instance(tag, ['%s_%s' % (tag, pin) for pin in cell.pins], 'sclk', footer, tag + '_out'))
    lines.append('c%s %s_out 0 %s' % (tag, tag, LOAD))
    control = ['compose %s_previous values %s' % (tag, binary(p for p, _ in pairs)),
               'compose %s_present values %s' % (tag, binary(n for _, n in pairs)),
               'let %s_low = 10' % tag, 'let %s_pair = 0' % tag, 'let %s_x = 0' % tag,
               'let k = 0',
               'while k lt %d' % len(pairs),
               '  let from = %g + (2*k + 1)*%g' % (SHARE_START, SHARE_PERIOD),
               '  let to = from + 2e-9',
               '  meas tran low1 min v(x%s.dyn1) from=$&from to=$&to' % tag,
               '  meas tran low2 min v(x%s.dyn2) from=$&from to=$&to' % tag,
               '  meas tran peak max v(%s_out) from=$&from to=$&to' % tag,
               '  let lowest = (low1 + low2 - abs(low1 - low2))/2',
               '  if lowest lt %s_low' % tag,
               '    let %s_low = lowest' % tag,
               '    let %s_pair = k' % tag,
               '  end',
               '  if peak gt %s_x' % tag,
               '    let %s_x = peak' % tag,
               '  end',
               '  let k = k + 1',
               'end',
               'let margin = 1000*(%s_low - vm)' % tag,
               'let was = %s_previous[%s_pair]' % (tag, tag),
               'let now = %s_present[%s_pair]' % (tag, tag),
               'echo "charge sharing, inputs falling %s CLK, present %s: lowest dynamic node $&%s_low V, margin '
               '$&margin mV, previous ABCD = $&was, present ABCD = $&now (leading zeros dropped), highest X $&%s_x V"'
               % ('with' if history == 'with' else 'after', 'inputs rising after CLK' if present == 'after' else
                  'a whole stack rising after FCLK fell at the end of a window', tag, tag)]
    return lines, control, len(pairs)


def cdlao22_margin(kind):
    cell = CDLAO22
    lines = cdlao22_head(kind)
    zeros = ['0'] * 4
    lines += ['', '* thresholds: the NAND2 with the other input at VDD, the NAND2 with its inputs tied, and the feedback '
              'inverters', cell.instance('th', zeros, 'vpwr', '0', 'th_out'), 'vth xth.dyn1 0 0', 'vth_other xth.dyn2 0 {vdd}',
              cell.instance('tt', zeros, 'vpwr', '0', 'tt_out'), 'vtt xtt.dyn1 0 0', 'ett xtt.dyn2 0 xtt.dyn1 0 1',
              '', '* keeper noise on one stack and on both, CLK and FCLK high',
              'vnclk nclk 0 pwl(0 0 1n 0 {1n + ramp} {vdd})', 'vnoise noise 0 {0.4*vdd}']
    noises = {'ab': ['noise', 'noise', '0', '0'], 'cd': ['0', '0', 'noise', 'noise'], 'all': ['noise'] * 4}
    for tag, nets in noises.items():
        lines += [cell.instance('noise_' + tag, nets, 'nclk', 'nclk', 'noise_%s_out' % tag),
                  'cnoise_%s noise_%s_out 0 %s' % (tag, tag, LOAD)]
    lines += ['', '* charge sharing',
              'vsclk sclk 0 pulse(0 {vdd} %.4fn {ramp} {ramp} {2n - ramp} %.4fn)' % (SHARE_START * 1e9, SHARE_PERIOD * 1e9),
              'vwclk wclk 0 pulse(0 {vdd} %.4fn {ramp} {ramp} %.4fn %.4fn)'
              % (SHARE_START * 1e9, (WINDOW - RAMP) * 1e9, SHARE_PERIOD * 1e9)]
    controls, longest = [], 0
    for history in HISTORIES:
        for present in PRESENTS:
            share, control, count = cdlao22_share(cell, history, present)
            lines += share
            controls += control
            longest = max(longest, count)
    lines += ['', '* precharge hold, one legal low-phase state per cycle'] + hold_sources(cell)
    share_end = SHARE_START + 2 * longest * SHARE_PERIOD
    hold_end = HOLD_START + len(hold_states(cell)) * HOLD_PERIOD
    lines += ['', '.control', 'let top = vdd',
              'dc vth 0 $&top 1m',
              'meas dc threshold when v(th_out)=v(xth.dyn1)',
              'meas dc feedback1 when v(xth.fb1)=v(xth.dyn1)',
              'dc vtt 0 $&top 1m',
              'meas dc threshold_tied when v(tt_out)=v(xtt.dyn1)',
              'meas dc feedback2 when v(xtt.fb2)=v(xtt.dyn2)',
              'tran 5p %.4fn' % ((max(share_end, hold_end) + 1e-9) * 1e9),
              'let vm_single = dc1.threshold',
              'let vm_tied = dc2.threshold_tied',
              'let vm_feedback = (dc1.feedback1 + dc2.feedback2 + abs(dc1.feedback1 - dc2.feedback2))/2',
              'let vm = (vm_tied + vm_feedback + abs(vm_tied - vm_feedback))/2',
              'echo "thresholds: NAND2 with the other input at VDD $&vm_single V, NAND2 inputs tied $&vm_tied V, '
              'feedback inverters $&vm_feedback V; margins are taken to $&vm V"', '',
              '* keeper noise']
    for tag in noises:
        lines += ['meas tran noise_%s1 min v(xnoise_%s.dyn1) from=1n to=26n' % (tag, tag),
                  'meas tran noise_%s2 min v(xnoise_%s.dyn2) from=1n to=26n' % (tag, tag),
                  'let lowest = (noise_%s1 + noise_%s2 - abs(noise_%s1 - noise_%s2))/2' % (tag, tag, tag, tag),
                  'let margin = 1000*(lowest - vm)',
                  'echo "keeper noise on %s: lowest dynamic node $&lowest V, margin $&margin mV"'
                  % {'ab': 'A and B', 'cd': 'C and D', 'all': 'all four inputs'}[tag]]
    lines += ['', '* charge sharing'] + controls + [''] + hold_control(cell)
    lines += ['echo "precharge hold: highest X $&hold_high V (limit $&hold_limit V), ABCD = $&hold_inputs, '
              'FCLK = $&hold_footer (leading zeros dropped)"', '.endc']
    return lines


# the characteriser's ripple arc at each input slew of its grid: CLK and FCLK rise, a stack rises, CLK falls with
# FCLK held high and the pin falls as CLK's ramp ends. Then a long fight with the stack held on.
SLEWS = [0.01e-9 * (150 ** (k / 6)) for k in range(7)]
RIPPLE_LOADS = ['0.5f', LOAD]
FIGHT_TIMES = [0.25e-9, 0.5e-9, 1e-9, 2e-9, 4e-9]


def ramp_pwl(points, ramp):
    """pwl from (time, level) steps, each a straight ramp of the given length."""
    text, level = ['0 0'], 0
    for time, new in points:
        if new != level:
            text += ['%.4fn %s' % (time * 1e9, '{vdd}' if level else '0'),
                     '%.4fn %s' % ((time + ramp) * 1e9, '{vdd}' if new else '0')]
            level = new
    return 'pwl(%s)' % ' '.join(text)


def ripple_times(slew):
    ramp = slew / 0.6
    start = 0.1e-9
    pin_rise = start + ramp + 0.5e-9
    clock_fall = pin_rise + ramp + 1.5e-9
    pin_fall = clock_fall + ramp
    return ramp, start, pin_rise, clock_fall, pin_fall


def cdlao22_ripple(kind):
    cell = CDLAO22
    lines = cdlao22_head(kind, ['noclear'])
    cases = []
    lines.append('')
    lines.append('* ripple at each slew, stack A B or C D with the other stack off')
    for k, slew in enumerate(SLEWS):
        ramp, start, pin_rise, clock_fall, pin_fall = ripple_times(slew)
        lines += ['vrclk%d rclk%d 0 %s' % (k, k, ramp_pwl([(start, 1), (clock_fall, 0)], ramp)),
                  'vrfclk%d rfclk%d 0 %s' % (k, k, ramp_pwl([(start, 1)], ramp)),
                  'vrpin%d rpin%d 0 %s' % (k, k, ramp_pwl([(pin_rise, 1), (pin_fall, 0)], ramp))]
        for stack, pin in (('ab', 'a'), ('cd', 'c')):
            for j, load in enumerate(RIPPLE_LOADS):
                node = 'r%d%s%d' % (k, stack, j)
                nets = ['rpin%d' % k if p == pin else ('high' if p in stack else '0') for p in cell.pins]
                lines += [cell.instance(node, nets, 'rclk%d' % k, 'rfclk%d' % k, node), 'c%s %s 0 %s' % (node, node, load)]
                cases.append((node, k, stack, load, pin_fall, ramp))
    middle_ramp, start, pin_rise, clock_fall, middle_fall = ripple_times(SLEWS[3])
    lines += ['', '* ripple arcs at the middle slew, each pin with the other stack in each off state',
              'vmclk mclk 0 %s' % ramp_pwl([(start, 1), (clock_fall, 0)], middle_ramp),
              'vmfclk mfclk 0 %s' % ramp_pwl([(start, 1)], middle_ramp),
              'vmpin mpin 0 %s' % ramp_pwl([(pin_rise, 1), (middle_fall, 0)], middle_ramp)]
    arcs = []
    for stack, other in ((('a', 'b'), ('c', 'd')), (('c', 'd'), ('a', 'b'))):
        for pin in stack:
            for side in ((0, 0), (0, 1), (1, 0)):
                levels = dict(zip(other, side), **{partner: 1 for partner in stack})
                nets = ['mpin' if p == pin else ('high' if levels[p] else '0') for p in cell.pins]
                node = 'm%s%d%d' % (pin, side[0], side[1])
                arcs.append(node)
                lines += [cell.instance(node, nets, 'mclk', 'mfclk', node), 'c%s %s 0 %s' % (node, node, LOAD)]
    fight_fall = 1.5e-9
    lines += ['', '* a long fight: CLK falls with FCLK high and the stack held on, with and without the clock-bar nfet',
              'vfclk fclk 0 %s' % ramp_pwl([(0.5e-9, 1), (fight_fall, 0)], RAMP)]
    fights = []
    for stack in ('ab', 'cd'):
        for suffix in ('', '_noclear'):
            node = 'f%s%s' % (stack, suffix)
            nets = ['high' if p in stack else '0' for p in cell.pins]
            lines += ['x%s %s fclk vpwr 0 0 vpwr vpwr %s windo_cdlao22_1%s' % (node, ' '.join(nets), node, suffix),
                      'c%s %s 0 %s' % (node, node, LOAD)]
            fights.append((node, stack, suffix))
    stop = max(case[4] + case[5] + 1.5e-9 for case in cases)
    lines += ['', '.control', 'let half = vdd/2', 'let top = 0.9*vdd', 'let tenth = 0.1*vdd',
              'tran 1p %.4fn 0 5p' % (max(stop, fight_fall + 5e-9) * 1e9),
              'let start_low = 10', 'set start_at = none', 'let end_high = 0', 'set end_at = none']
    for node, k, stack, load, pin_fall, ramp in cases:
        lines += ['meas tran s_%s find v(%s) at=%.4fn' % (node, node, pin_fall * 1e9),
                  'meas tran e_%s find v(%s) at=%.4fn' % (node, node, (pin_fall + ramp + 1.5e-9) * 1e9),
                  'let level = s_%s/vdd' % node,
                  'let final = e_%s/vdd' % node,
                  'echo "slew %.1f ps, stack %s, %s: X at the pin\'s fall $&level of VDD, X at the end $&final of VDD"'
                  % (SLEWS[k] * 1e12, stack.upper(), load.replace('f', ' fF'))]
        lines += ['if level lt start_low', '  let start_low = level', '  set start_at = %s' % node, 'end',
                  'if final gt end_high', '  let end_high = final', '  set end_at = %s' % node, 'end']
    lines += ['echo "lowest X at the pin\'s fall $&start_low of VDD ($start_at), highest X at the end $&end_high of VDD '
              '($end_at); r<slew index><stack><load index>"', 'let ripple_worst = 0', 'set ripple_at = none']
    for node in arcs:
        lines += ['meas tran x_%s find v(%s) at=%.4fn' % (node, node, middle_fall * 1e9),
                  'meas tran t_%s trig v(mpin) val=$&half fall=1 targ v(%s) val=$&half fall=1 td=%.4fn'
                  % (node, node, middle_fall * 1e9),
                  'let delay = 1e12*t_%s' % node,
                  'let level = x_%s/vdd' % node,
                  'echo "ripple %s: X at the pin\'s fall $&level of VDD, delay $&delay ps"' % node]
        lines += keep_largest('delay', node, 'ripple_worst', 'ripple_at')
    lines += ['echo "slowest ripple arc $&ripple_worst ps ($ripple_at: pin, then the other stack)"']
    for node, stack, suffix in fights:
        window = 'from=%.4fn to=%.4fn' % ((fight_fall + RAMP / 2) * 1e9, (fight_fall + RAMP / 2 + FIGHT_TIMES[-1]) * 1e9)
        words = ['meas tran low_%s min v(%s) %s' % (node, node, window)]
        words += ['meas tran x%d_%s find v(%s) at=%.4fn' % (k, node, node, (fight_fall + RAMP / 2 + time) * 1e9)
                  for k, time in enumerate(FIGHT_TIMES)]
        words += ['meas tran d_%s find v(x%s.dyn%s) at=%.4fn' % (node, node, '1' if stack == 'ab' else '2',
                                                                 (fight_fall + RAMP / 2 + FIGHT_TIMES[-1]) * 1e9)]
        levels = ', '.join('%g ns $&l%d' % (time * 1e9, k) for k, time in enumerate(FIGHT_TIMES))
        lines += words + ['let l%d = x%d_%s/vdd' % (k, k, node) for k in range(len(FIGHT_TIMES))]
        lines += ['let lowest = low_%s/vdd' % node, 'let node = d_%s/vdd' % node,
                  'echo "fight, stack %s%s: X after CLK falls (of VDD) %s; lowest $&lowest; dynamic node '
                  '$&node of VDD at the end"' % (stack.upper(), ', no clock-bar nfet' if suffix else '', levels)]
    lines.append('.endc')
    return lines


DECKS = {'sizing/dand2f_margin.cir': lambda: margin(DAND2F),
         'sizing/dand2f_margin_extracted.cir': lambda: margin(DAND2F, DAND2F_EXTRACTED),
         'sizing/dand2f_chain.cir': dand2f_chain, 'tclkmux2/truth.cir': truth}
for kind, suffix in (('schematic', ''), ('extracted', '_extracted')):
    for deck, writer in (('delay', cdlao22_delay), ('margin', cdlao22_margin), ('ripple', cdlao22_ripple)):
        DECKS['sizing/cdlao22_%s%s.cir' % (deck, suffix)] = (lambda writer, kind: lambda: writer(kind))(writer, kind)

if __name__ == '__main__':
    if sys.argv[1:2] == ['strip']:
        if len(sys.argv) != 4:
            sys.exit('usage: python3 benches/write_decks.py strip <netlist of windo_cdlao22_1> <folder>')
        try:
            write_stripped(sys.argv[2], sys.argv[3])
        except (OSError, ValueError) as error:
            sys.exit('write_decks.py: %s' % error)
        sys.exit(0)
    for path, deck in DECKS.items():
        with open(os.path.join(HERE, path), 'w') as out:
            out.write('\n'.join(deck()) + '\n')
