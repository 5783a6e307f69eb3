import os
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import corners

STAGE1 = ['g0', 'g1', 'g2', 'g3', 'p0', 'p1', 'p2', 'p3', 'ct', 'cf']
STAGE3 = ['G10', 'G32', 'P10', 'P32', 'sum0', 'sum1', 'sum2', 'sum3']
STAGE5 = ['G30', 'P30']

# sinks per net, for the wiring allowance
SINKS = {'g0': 1, 'g1': 1, 'g2': 1, 'g3': 1, 'p0': 1, 'p1': 2, 'p2': 1, 'p3': 2, 'ct': 4, 'cf': 4,
         'G10': 1, 'G32': 1, 'P10': 1, 'P32': 2, 'sum0': 1, 'sum1': 1, 'sum2': 1, 'sum3': 1, 'G30': 1, 'P30': 1}
FLOP_D = ['sum0', 'sum1', 'sum2', 'sum3', 'G30', 'P30']


def sums(a, b, c0):
    out, c = [], c0
    for i in range(4):
        out.append(a[i] ^ b[i] ^ c)
        c = (a[i] & b[i]) | ((a[i] | b[i]) & c)
    return out


def vector_bits(v):
    a = [(v >> i) & 1 for i in range(4)]
    b = [(v >> (4 + i)) & 1 for i in range(4)]
    ci = (v >> 8) & 1
    return a, b, ci


def deck(vectors, ctrl, period, high, change, nodes, wire, clkwire, ftwire, tclkdly, ctrl2_switch=None,
         sized_mux=False, ft2_extra=0):
    lines = []
    add = lines.append
    add('* written by python3 benches/tclkdly/slice.py write; edit the script, not this file')
    add('.include benches/stimulus.cir')
    add('.param ctrl1=%d ctrl2=%d' % ctrl)
    add('.include cdl/windo_dand2f_1.cdl')
    add('.include cdl/windo_cdlao22_1.cdl')
    add('.include benches/tclkdly/standins.cir')
    add('.include %s' % ('cdl/windo_tclkmux2_1.cdl' if sized_mux else 'benches/tclkdly/tclkmux2_standin.cir'))
    add('.include %s' % tclkdly)
    add('')
    add('vpwr vpwr 0 {vdd}')
    add('vctrl1 ctrl1 0 {ctrl1*vdd}')
    # first CLK rise at t0, cycles of `period`, high for `high`
    t0 = 1e-9
    if ctrl2_switch is None:
        add('vctrl2 ctrl2 0 {ctrl2*vdd}')
    else:
        t = t0 + (ctrl2_switch - 1) * period + high + 0.5e-9
        add('* mode 10, then mode 11 from cycle %d' % (ctrl2_switch + 1))
        add('vctrl2 ctrl2 0 pwl(0 0 %.4gn 0 %.4gn {vdd})' % (t * 1e9, t * 1e9 + 0.1))
    add('vclkin clkin 0 pulse(0 {vdd} %g {ramp} {ramp} {%g - ramp} %g)' % (t0, high, period))
    add('')
    add('* precharge clock, multiplexer, delay line, footer buffers')
    add('xclkbuf clkin 0 0 vpwr vpwr clk windo_clkbuf_4')
    add('cclk clk 0 %gf' % clkwire)
    add('xmux ctrl1 ctrl2 clk tap1 tap2 0 0 vpwr vpwr dly ft1m ft2m windo_tclkmux2_1')
    add('xdly dly 0 0 vpwr vpwr tap1 tap2 windo_tclkdly_1')
    add('cdly dly 0 2f')
    add('ctap1 tap1 0 2f')
    add('ctap2 tap2 0 2f')
    add('cft1m ft1m 0 1f')
    add('cft2m ft2m 0 1f')
    add('xft1 ft1m 0 0 vpwr vpwr ft1 windo_clkbuf_4')
    add('xft2 ft2m 0 0 vpwr vpwr ft2 windo_clkbuf_4')
    add('cft1 ft1 0 %gf' % ftwire[0])
    add('cft2 ft2 0 %gf' % ftwire[1])
    add('')
    # input waveforms
    names = ['a%d' % i for i in range(4)] + ['b%d' % i for i in range(4)] + ['ci', 'ci_n'] + \
            ['s0_%d' % i for i in range(4)] + ['s1_%d' % i for i in range(4)]
    values = {n: [] for n in names}
    for v in vectors:
        a, b, ci = vector_bits(v)
        s0, s1 = sums(a, b, 0), sums(a, b, 1)
        for i in range(4):
            values['a%d' % i].append(a[i]); values['b%d' % i].append(b[i])
            values['s0_%d' % i].append(s0[i]); values['s1_%d' % i].append(s1[i])
        values['ci'].append(ci); values['ci_n'].append(1 - ci)
    add('* inputs change %g ps after CLK falls' % (change * 1e12))
    for n in names:
        pts = [(0, values[n][0])]
        for k in range(1, len(vectors)):
            if values[n][k] != values[n][k - 1]:
                t = t0 + (k - 1) * period + high + change
                pts.append((t, values[n][k - 1]))
                pts.append((t + 100e-12, values[n][k]))
        add('v%s %s 0 pwl(%s)' % (n, n, ' '.join('%.4gn {%d*vdd}' % (t * 1e9, x) for t, x in pts)))
    add('')
    add('* stage 1')
    for i in range(4):
        add('xg%d a%d b%d clk clk 0 0 vpwr vpwr g%d windo_dand2f_1' % (i, i, i, i))
        add('xp%d a%d b%d clk clk 0 0 vpwr vpwr p%d windo_dor2f_1' % (i, i, i, i))
    add('xct ci ci clk clk 0 0 vpwr vpwr ct windo_dand2f_1')
    add('xcf ci_n ci_n clk clk 0 0 vpwr vpwr cf windo_dand2f_1')
    add('')
    add('* stage 3')
    add('xG10 p1 g0 g1 clk ft1 0 0 vpwr vpwr G10 windo_cdlao21_1')
    add('xG32 p3 g2 g3 clk ft1 0 0 vpwr vpwr G32 windo_cdlao21_1')
    add('xP10 p1 p0 clk ft1 0 0 vpwr vpwr P10 windo_dand2f_1')
    add('xP32 p3 p2 clk ft1 0 0 vpwr vpwr P32 windo_dand2f_1')
    add('xsum0 s0_0 s1_0 ct cf clk ft1 0 0 vpwr vpwr sum0 windo_dmux2f_1')
    add('xsum1 s0_1 s1_1 ct cf clk ft1 0 0 vpwr vpwr sum1 windo_dmux2f_1')
    add('xsum2 ct s1_2 cf s0_2 clk ft1 0 0 vpwr vpwr sum2 windo_cdlao22_1')
    add('xsum3 ct s1_3 cf s0_3 clk ft1 0 0 vpwr vpwr sum3 windo_cdlao22_2')
    add('')
    add('* stage 5')
    add('xG30 P32 G10 G32 clk ft2 0 0 vpwr vpwr G30 windo_cdlao21_1')
    add('xP30 P32 P10 clk ft2 0 0 vpwr vpwr P30 windo_dand2f_1')
    add('')
    add('* wiring allowance and flip-flop D pins (dfxtp_1, 1.678 fF)')
    for n, k in SINKS.items():
        c = wire[0] + wire[1] * k + (1.678 if n in FLOP_D else 0)
        add('cw_%s %s 0 %gf' % (n, n, c))
    if ft2_extra:
        add('')
        add('* %d more footer gates on FT2' % ft2_extra)
        for k in range(ft2_extra):
            add('xextra%d 0 ft2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15' % k)
    add('')
    stop = t0 + len(vectors) * period
    add('.control')
    add('tran 2p %g 0 10p' % stop)
    add('linearize %s' % ' '.join('v(%s)' % n for n in nodes))
    add('set wr_singlescale')
    add('wrdata wave.txt %s' % ' '.join('v(%s)' % n for n in nodes))
    add('.endc')
    return '\n'.join(lines) + '\n'


def crossings(t, y, level):
    rise, fall = [], []
    for i in range(1, len(t)):
        if y[i - 1] < level <= y[i]:
            rise.append(t[i - 1] + (level - y[i - 1]) * (t[i] - t[i - 1]) / (y[i] - y[i - 1]))
        elif y[i - 1] >= level > y[i]:
            fall.append(t[i - 1] + (level - y[i - 1]) * (t[i] - t[i - 1]) / (y[i] - y[i - 1]))
    return rise, fall


BIT = {'Z': (0, 0), 'P': (1, 0), 'G': (1, 1)}
CLASSES = [x + y for x in 'ZPG' for y in 'ZPG']


def make(low, high, ci):
    a = [BIT[low[0]][0], BIT[low[1]][0], BIT[high[0]][0], BIT[high[1]][0]]
    b = [BIT[low[0]][1], BIT[low[1]][1], BIT[high[0]][1], BIT[high[1]][1]]
    return sum(a[i] << i for i in range(4)) + sum(b[i] << (4 + i) for i in range(4)) + (ci << 8)


def sum_states(v):
    a, b, ci = vector_bits(v)
    s0, s1 = sums(a, b, 0), sums(a, b, 1)
    states = set()
    for i in range(4):
        on, other = (s1[i], s0[i]) if ci else (s0[i], s1[i])
        if on:
            states.add((i, ci, other))
    return states


# every generate/propagate class of bits 0-1 and 2-3, both carries, and every sum-cell state that can occur
def d1_vectors():
    vectors = [make(c, c, ci) for ci in (0, 1) for c in CLASSES]
    need = {(i, ci, o) for i in range(4) for ci in (0, 1) for o in (0, 1)}
    have = set().union(*map(sum_states, vectors))
    for v in range(512):
        if need - have and sum_states(v) & (need - have):
            vectors.append(v)
            have |= sum_states(v)
    return vectors


# the classes of bits 0-1 and 2-3 that can evaluate G30 or P30
def d2_vectors():
    five = ['ZG', 'PG', 'GG', 'GP', 'PP']
    return [make(low, high, 0) for low in five for high in five]


NODES = ['clk', 'ft1', 'ft2', 'tap1', 'tap2', 'dly'] + STAGE1 + STAGE3 + STAGE5
PERIOD, HIGH = 3e-9, 1.5e-9
ARGS = dict(period=PERIOD, high=HIGH, change=300e-12, nodes=NODES, wire=(2, 0.5), clkwire=15, ftwire=(8, 5),
            tclkdly='cdl/windo_tclkdly_1.cdl')

# mode 10 for two cycles, then mode 11
WINDOW = dict(vectors=[0x00f] * 5, ctrl=(1, 0), ctrl2_switch=2)
DECKS = {'d1': dict(vectors=d1_vectors(), ctrl=(0, 0)),
         'd2': dict(vectors=d2_vectors(), ctrl=(0, 1)),
         'window': WINDOW,
         'window12': dict(WINDOW, ft2_extra=9),
         'window_mux': dict(WINDOW, sized_mux=True)}


def write(folder):
    for name, options in DECKS.items():
        with open(os.path.join(folder, 'slice_%s.cir' % name), 'w') as out:
            out.write(deck(**options, **ARGS))


def measure(name, corner, run_folder):
    data = numpy.loadtxt(os.path.join(run_folder, 'wave.txt'))
    time = data[:, 0]
    wave = {n: data[:, 1 + i] for i, n in enumerate(NODES)}
    half = corners.CORNERS[corner][0] / 2
    starts = crossings(time, wave['clk'], half)[0]
    edges = {n: crossings(time, wave[n], half) for n in NODES}

    def first(node, edge, start):
        hits = [t for t in edges[node][edge] if start < t < start + HIGH]
        return (hits[0] - start) * 1e12 if hits else None

    if name.startswith('window'):
        for mode, cycle, tap in (('10', 1, '1'), ('11', 3, '2')):
            print('mode %s: CLK to DLY rising %.1f ps, to Y%s falling %.1f ps' % (
                mode, first('dly', 0, starts[cycle]), tap, first('tap' + tap, 1, starts[cycle])))
            print('window%s_ps %.1f' % (tap, first('ft' + tap, 1, starts[cycle])))
        return
    outputs = STAGE3 if name == 'd1' else STAGE5
    worst = (0, None, None)
    for cycle, start in enumerate(starts):
        row = {n: first(n, 0, start) for n in outputs}
        print('cycle %d %s' % (cycle, ' '.join('%s=%s' % (n, '%.1f' % d if d else '-') for n, d in row.items())))
        worst = max([worst] + [(d, cycle, n) for n, d in row.items() if d])
    print('%s_ps %.1f (cycle %d, %s)' % (name, worst[0], worst[1], worst[2]))


# a stale wave.txt must not be measured again
def run(name, corner, folder=None):
    cir = 'benches/tclkdly/slice_%s.cir' % name
    folder = os.path.abspath(folder) if folder else corners.run_folder(cir, corner)
    wave = os.path.join(folder, 'wave.txt')
    if os.path.exists(wave):
        os.remove(wave)
    code = corners.run(cir, corner, folder)
    if code or not os.path.exists(wave):
        sys.exit('slice.py: ngspice wrote no wave.txt in %s' % folder)
    measure(name, corner, folder)


USAGE = 'usage: python3 benches/tclkdly/slice.py write | run NAME CORNER [FOLDER] | measure NAME CORNER FOLDER'

if __name__ == '__main__':
    command, arguments = sys.argv[1:2], sys.argv[2:]
    known = len(arguments) >= 2 and arguments[0] in DECKS and arguments[1] in corners.CORNERS
    if command == ['write'] and not arguments:
        write(os.path.dirname(os.path.abspath(__file__)))
    elif command == ['run'] and known and len(arguments) <= 3:
        run(*arguments)
    elif command == ['measure'] and known and len(arguments) == 3:
        measure(*arguments)
    else:
        sys.exit(USAGE)
