import os
import sys

import write_decks
from write_decks import HEADER, LOAD, RAMP, keep_largest, ramp_pwl

HERE = os.path.dirname(os.path.abspath(__file__))
CELL = 'windo_cdlao21_1'
PINS = ('a', 'b', 'c')
STACKS = (('a', 'b'), ('c',))
KIT = 'sky130_fd_sc_hd__a21o_1'
KIT_PINS = ('a1', 'a2', 'b1')

NETLISTS = {
    'schematic': ('.include cdl/%s.cdl' % CELL, '../../build/benches/schematic',
                  '.include pdk/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice'),
    'extracted': ('.include ../../build/extracted/%s.spice' % CELL, '../../build/benches/extracted',
                  '.include ../../build/extracted/%s.spice' % KIT),
}
FIGHT_TIMES = (0.25e-9, 0.5e-9, 1e-9, 4e-9)


def bits(vector):
    return [(vector >> (len(PINS) - 1 - index)) & 1 for index in range(len(PINS))]


def evaluating():
    return [vector for vector in range(1 << len(PINS))
            if any(all(bits(vector)[PINS.index(pin)] for pin in stack) for stack in STACKS)]


def state(vector):
    return format(vector, '03b')


def nets(levels):
    return ' '.join('high' if level else '0' for level in levels)


def strip_all(source, folder):
    """The copies of the cell in source without its keepers (bare) and without XCLEAR (noclear), in folder."""
    write_decks.write_stripped(source, folder, CELL)


def head(kind, stripped=(), kit=False):
    return write_decks.stripped_head(NETLISTS, CELL, kind, stripped, kit,
                                     HEADER.replace('write_decks.py', 'cdlao21_decks.py'))


def data_arcs():
    """(node, pin, levels) for each pin rising with its stack partner high and the other stack in each off state."""
    arcs = []
    for stack in STACKS:
        others = [pin for pin in PINS if pin not in stack]
        sides = [dict(zip(others, side)) for side in ((0, 0), (0, 1), (1, 0))] if len(others) == 2 else [{others[0]: 0}]
        for pin in stack:
            for side in sides:
                levels = dict(side, **{partner: 1 for partner in stack if partner != pin})
                arcs.append(('d%s%s' % (pin, ''.join(str(levels[p]) for p in others)), pin, levels))
    return arcs


def kit_arcs():
    arcs = []
    for pin, partner in (('a1', 'a2'), ('a2', 'a1')):
        arcs.append(('k%s' % pin, pin, {partner: 1, 'b1': 0}))
    for side in ((0, 0), (0, 1), (1, 0)):
        arcs.append(('kb1%d%d' % side, 'b1', dict(zip(('a1', 'a2'), side))))
    return arcs


def delay(kind):
    lines = head(kind, ['bare', 'noclear'], kit=True)
    lines += ['vclk clk 0 pulse(0 {vdd} 1n {ramp} {ramp} 2n 4n)', '',
              '* every evaluating state, FCLK with CLK, with and without the keepers']
    for vector in evaluating():
        for prefix, suffix in (('e', ''), ('b', '_bare')):
            node = '%s%s' % (prefix, state(vector))
            lines += ['x%s %s clk clk 0 0 vpwr vpwr %s %s%s' % (node, nets(bits(vector)), node, CELL, suffix),
                      'c%s %s 0 %s' % (node, node, LOAD)]
    lines += ['', '* FCLK after CLK, state 110 and 001, FCLK rising 0, 50, 100 and 150 ps after CLK']
    lags = (0, 50e-12, 100e-12, 150e-12)
    for index, lag in enumerate(lags):
        lines.append('vlag%d lag%d 0 pulse(0 {vdd} %.4fn {ramp} {ramp} 2n 4n)' % (index, index, (1e-9 + lag) * 1e9))
        for vector in (0b110, 0b001):
            node = 'l%d_%s' % (index, state(vector))
            lines += ['x%s %s clk lag%d 0 0 vpwr vpwr %s %s' % (node, nets(bits(vector)), index, node, CELL),
                      'c%s %s 0 %s' % (node, node, LOAD)]
    lines += ['', '* data arcs: CLK and FCLK high, one pin rises with its partner high and the other stack off',
              'vdclk dclk 0 pwl(0 0 0.5n 0 {0.5n + ramp} {vdd})',
              'vpin pin 0 pwl(0 0 1.5n 0 {1.5n + ramp} {vdd})']
    for node, pin, levels in data_arcs():
        inputs = ' '.join('pin' if p == pin else ('high' if levels[p] else '0') for p in PINS)
        lines += ['x%s %s dclk dclk 0 0 vpwr vpwr %s %s' % (node, inputs, node, CELL), 'c%s %s 0 %s' % (node, node, LOAD)]
    lines += ['', '* %s, each input rising and falling with the others holding the output on the input' % KIT,
              'vkin kin 0 pwl(0 0 1.5n 0 {1.5n + ramp} {vdd} 3.5n {vdd} {3.5n + ramp} 0)']
    for node, pin, levels in kit_arcs():
        inputs = ' '.join('kin' if p == pin else ('high' if levels[p] else '0') for p in KIT_PINS)
        lines += ['x%s %s 0 0 vpwr vpwr %s %s' % (node, inputs, node, KIT), 'c%s %s 0 %s' % (node, node, LOAD)]
    fight_fall = 1.5e-9
    lines += ['', '* a long fight: CLK falls with FCLK high and a stack held on, with and without the clock-bar nfet',
              'vfclk fclk 0 %s' % ramp_pwl([(0.5e-9, 1), (fight_fall, 0)], RAMP)]
    fights = []
    for stack in STACKS:
        for suffix in ('', '_noclear'):
            node = 'f%s%s' % (''.join(stack), suffix)
            levels = [1 if pin in stack else 0 for pin in PINS]
            lines += ['x%s %s fclk vpwr 0 0 vpwr vpwr %s %s%s' % (node, nets(levels), node, CELL, suffix),
                      'c%s %s 0 %s' % (node, node, LOAD)]
            fights.append((node, stack, suffix))
    lines += write_decks.evaluate_control([state(vector) for vector in evaluating()], 'ABC')
    for index, lag in enumerate(lags):
        for vector in (0b110, 0b001):
            node = 'l%d_%s' % (index, state(vector))
            lines += ['meas tran t_%s trig v(clk) val=$&half rise=2 targ v(%s) val=$&half rise=2' % (node, node),
                      'meas tran f_%s trig v(lag%d) val=$&half rise=2 targ v(%s) val=$&half rise=2' % (node, index, node),
                      'let from_clk = 1e12*t_%s' % node,
                      'let from_fclk = 1e12*f_%s' % node,
                      'echo "FCLK %d ps after CLK, state ABC = %s: X from CLK $&from_clk ps, from FCLK $&from_fclk ps"'
                      % (round(lag * 1e12), state(vector))]
    lines += ['let data_worst = 0', 'set data_at = none']
    for node, _, _ in data_arcs():
        lines += ['meas tran t_%s trig v(pin) val=$&half rise=1 targ v(%s) val=$&half rise=1' % (node, node),
                  'let delay = 1e12*t_%s' % node,
                  'echo "data arc %s: $&delay ps"' % node]
        lines += keep_largest('delay', node, 'data_worst', 'data_at')
    lines += ['let kit_worst = 0', 'set kit_at = none']
    for node, _, _ in kit_arcs():
        for edge in ('rise', 'fall'):
            lines += ['meas tran t_%s%s trig v(kin) val=$&half %s=1 targ v(%s) val=$&half %s=1'
                      % (node, edge, edge, node, edge),
                      'let delay = 1e12*t_%s%s' % (node, edge),
                      'echo "%s arc %s %s: $&delay ps"' % (KIT, node, edge)]
            lines += keep_largest('delay', node + edge, 'kit_worst', 'kit_at')
    window = (fight_fall + RAMP / 2, fight_fall + RAMP / 2 + FIGHT_TIMES[-1])
    for node, stack, suffix in fights:
        lines += ['meas tran low_%s min v(%s) from=%.4fn to=%.4fn' % (node, node, window[0] * 1e9, window[1] * 1e9)]
        lines += ['meas tran x%d_%s find v(%s) at=%.4fn' % (k, node, node, (window[0] + time) * 1e9)
                  for k, time in enumerate(FIGHT_TIMES)]
        lines += ['let l%d = x%d_%s/vdd' % (k, k, node) for k in range(len(FIGHT_TIMES))]
        lines += ['let lowest = low_%s/vdd' % node,
                  'echo "fight, stack %s%s: X after CLK falls (of VDD) %s; lowest $&lowest"'
                  % (' '.join(stack).upper(), ', no clock-bar nfet' if suffix else '',
                     ', '.join('%g ns $&l%d' % (time * 1e9, k) for k, time in enumerate(FIGHT_TIMES)))]
    lines += ['let ratio = data_worst/kit_worst',
              'echo "largest skew $&skew_worst % in state $skew_at, largest keeper slowdown $&slow_worst % in state '
              '$slow_at"',
              'echo "slowest data arc $&data_worst ps ($data_at: pin, then the other inputs), slowest a21o_1 arc '
              '$&kit_worst ps ($kit_at), ratio $&ratio"',
              '.endc']
    return lines


DECKS = {'sizing/cdlao21_delay.cir': lambda: delay('schematic'),
         'sizing/cdlao21_delay_extracted.cir': lambda: delay('extracted')}

if __name__ == '__main__':
    if sys.argv[1:2] == ['strip']:
        if len(sys.argv) != 4:
            sys.exit('usage: python3 benches/cdlao21_decks.py strip <netlist of %s> <folder>' % CELL)
        try:
            strip_all(sys.argv[2], sys.argv[3])
        except (OSError, ValueError) as error:
            sys.exit('cdlao21_decks.py: %s' % error)
        sys.exit(0)
    if len(sys.argv) != 1:
        sys.exit('usage: python3 benches/cdlao21_decks.py [strip <netlist> <folder>]')
    for path, deck in DECKS.items():
        with open(os.path.join(HERE, path), 'w') as out:
            out.write('\n'.join(deck()) + '\n')
