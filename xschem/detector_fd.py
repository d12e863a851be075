# ----------------------------------------------------------------------
# detector_fd.py    Writes the FD section of the detector schematic
# ----------------------------------------------------------------------
import re
import sys

NMOS = ('nfet_01v8', 'vss')
PMOS = ('pfet_01v8', 'vdd')

devices = []      # (section, name, kind, w, l, d, g, s, reason)
sections = []


def section(title, note=None):
    sections.append((title, note))


def dev(name, kind, w, l, d, g, s, reason):
    name = 'MX' + name[1:]
    devices.append((len(sections) - 1, name, kind, w, l, d, g, s, reason))


def fmt(x):
    return ('%g' % x)


# ----------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------
WN, WP, L = 0.42, 0.42, 0.15
MIN_N = 'W = 0.42 um, L = 0.15 um, minimum'
MIN_P = 'W = 0.42 um, L = 0.15 um, minimum'
WS, WK, LK = 1.26, 0.42, 0.3
SLAVE = 'W = 1.26 um, L = 0.15 um, three times minimum so the stack overrides the keeper three to one'


def inv(tag, a, y, what, wn=WN, wp=WP, rn=None, rp=None):
    dev('M%sN' % tag, 'n', wn, L, y, a, 'vss', rn or '%s. %s' % (MIN_N, what))
    dev('M%sP' % tag, 'p', wp, L, y, a, 'vdd', rp or '%s. %s' % (MIN_P, what))


# ----------------------------------------------------------------------
# FD clock
# ----------------------------------------------------------------------
section('FD clock', 'Two non-overlapping phases from delayed copies of refclk: each latch of a flip-flop opens two gate delays after the other has closed, so no path between the flip-flops can race the clock')
inv('K0', 'refclk', 'ckn', 'Reference clock inverse')
inv('K1', 'ckn', 'kd1', 'Delay, refclk after two gates')
inv('K2', 'kd1', 'kd2', 'Delay, inverse after three gates')
inv('K3', 'kd2', 'kd3', 'Delay, refclk after four gates')
dev('MK4A', 'n', WN, L, 'pm', 'refclk', 'vss', '%s. Master phase, closes at the rise of refclk' % MIN_N)
dev('MK4B', 'n', WN, L, 'pm', 'kd3', 'vss', '%s. Master phase, opens four gates after the fall of refclk' % MIN_N)
dev('MK4C', 'p', 1.5, L, 'k4', 'refclk', 'vdd', 'W = 1.5 um, L = 0.15 um. Series pull-up of the master phase, which drives 13 flip-flops')
dev('MK4D', 'p', 1.5, L, 'pm', 'kd3', 'k4', 'W = 1.5 um, L = 0.15 um. Series pull-up of the master phase')
inv('K5', 'pm', 'pmb', 'Master phase inverse, drives 13 gates', wn=0.5, wp=1,
    rn='W = 0.5 um, L = 0.15 um. Master phase inverse, drives 13 gates',
    rp='W = 1 um, L = 0.15 um. Master phase inverse, drives 13 gates')
dev('MK6A', 'n', WN, L, 'ps', 'ckn', 'vss', '%s. Slave phase, closes one gate after the fall of refclk' % MIN_N)
dev('MK6B', 'n', WN, L, 'ps', 'kd2', 'vss', '%s. Slave phase, opens three gates after the rise of refclk' % MIN_N)
dev('MK6C', 'p', 1.5, L, 'k6', 'ckn', 'vdd', 'W = 1.5 um, L = 0.15 um. Series pull-up of the slave phase, which drives 13 flip-flops')
dev('MK6D', 'p', 1.5, L, 'ps', 'kd2', 'k6', 'W = 1.5 um, L = 0.15 um. Series pull-up of the slave phase')
inv('K7', 'ps', 'psb', 'Slave phase inverse, drives 13 gates', wn=0.5, wp=1,
    rn='W = 0.5 um, L = 0.15 um. Slave phase inverse, drives 13 gates',
    rp='W = 1 um, L = 0.15 um. Slave phase inverse, drives 13 gates')


# ----------------------------------------------------------------------
# Clocked CMOS flip-flops
# ----------------------------------------------------------------------
# A master is a clocked gate, open while pm is high, and the slave a
# clocked inverter, open while ps is high. pull_up and pull_down are
# lists of (gate, from, to) with the internal nodes named by the caller.
KEPT = {'fq1': 'fq1b', 'fq2': 'fq2b', 'fq3': 'fq3b', 'fen': 'fenb', 'fj3': 'fj3b', 'fj4': 'fj4b'}


def keeper(tag, q, what):
    # The slave output is held statically, so no node floats at the operating
    # point with the reference low, where every slave is closed.
    back = KEPT.get(q)
    if back is None:
        back = 'k_' + q
        inv(tag + 'K', q, back, '%s, keeper' % what)
    dev('M%sWN' % tag, 'n', WK, 1.0, q, back, 'vss', 'W = 0.42 um, L = 1 um. %s, keeper pull-down, under a third of the slave PMOS stack at ff and -40 C' % what)
    dev('M%sWP' % tag, 'p', WK, LK, q, back, 'vdd', 'W = 0.42 um, L = 0.3 um. %s, keeper pull-up, a seventh of the slave NMOS stack' % what)


def flop(tag, q, pull_up, pull_down, what):
    m = 'm_' + q
    for k, (g, a, b) in enumerate(pull_up):
        dev('M%sU%d' % (tag, k + 1), 'p', WP, L, b, g, a, '%s. %s, master pull-up' % (MIN_P, what))
    dev('M%sUC' % tag, 'p', WP, L, m, 'pmb', pull_up[-1][2], '%s. %s, master clock' % (MIN_P, what))
    dev('M%sDC' % tag, 'n', WN, L, m, 'pm', pull_down[0][1], '%s. %s, master clock' % (MIN_N, what))
    for k, (g, a, b) in enumerate(pull_down):
        dev('M%sD%d' % (tag, k + 1), 'n', WN, L, a, g, b, '%s. %s, master pull-down' % (MIN_N, what))
    dev('M%sSU' % tag, 'p', WS, L, 'u_' + q, m, 'vdd', '%s. %s, slave' % (SLAVE, what))
    dev('M%sSP' % tag, 'p', WS, L, q, 'psb', 'u_' + q, '%s. %s, slave clock' % (SLAVE, what))
    dev('M%sSN' % tag, 'n', WS, L, q, 'ps', 'd_' + q, '%s. %s, slave clock' % (SLAVE, what))
    dev('M%sSD' % tag, 'n', WS, L, 'd_' + q, m, 'vss', '%s. %s, slave' % (SLAVE, what))
    keeper(tag, q, what)


def dflop(tag, d, q, what):
    flop(tag, q, [(d, 'vdd', 'a_' + q)], [(d, 'b_' + q, 'vss')], what)


def nand_flop(tag, inputs, q, what):
    # master pull-ups in parallel from vdd to a_q, pull-downs in series
    ups = [(g, 'vdd', 'a_' + q) for g in inputs]
    downs = []
    node = 'b_' + q
    for k, g in enumerate(inputs):
        nxt = 'vss' if k == len(inputs) - 1 else 'c%d_%s' % (k, q)
        downs.append((g, node, nxt))
        node = nxt
    flop(tag, q, ups, downs, what)


section('Sampling flip-flops', 'Clocked CMOS flip-flops. The master floats for at most half a reference cycle, and the slave output has a keeper, so no node floats at an operating point')
dflop('Q1', 'fdi', 'fq1', 'Q1, div_i at the reference edge')
dflop('Q2', 'fdq', 'fq2', 'Q2, div_q at the reference edge, low outside the window')
dflop('EN', 'pump_en', 'fen', 'Pump enable of the edge before')

# Q3: master is an AOI22, fq2 ? !fq1 : fq3 through the master's inversion
section('Exit side', 'Q3 takes the inverse of Q1 while Q2 is high, so through a slip it holds the side the phase left by, high (up) for the early side')
flop('Q3', 'fq3',
     [('fq2', 'vdd', 'a_fq3'), ('fq1b', 'vdd', 'a_fq3'), ('fq2b', 'a_fq3', 'e_fq3'), ('fq3', 'a_fq3', 'e_fq3')],
     [('fq2', 'b_fq3', 'c_fq3'), ('fq1b', 'c_fq3', 'vss'), ('fq2b', 'b_fq3', 'f_fq3'), ('fq3', 'f_fq3', 'vss')],
     'Q3')
inv('I1', 'fq1', 'fq1b', 'Q1 inverse')
inv('I2', 'fq2', 'fq2b', 'Q2 inverse')
inv('I3', 'fq3', 'fq3b', 'Q3 inverse')
inv('O2', 'fq2b', 'q2', 'q2 to the logic')
inv('O3', 'fq3b', 'q3', 'q3 to the logic')

section('Slip register', 'Shifts in Q2 AND the pump enable of the edge before, so a slip gets four FD cycles, and none unless it began a whole cycle after the pumps were enabled')
nand_flop('S1', ['fq2', 'fen'], 'fs1', 'Slip register, first cycle')
dflop('S2', 'fs1', 'fs2', 'Slip register, second cycle')
dflop('S3', 'fs2', 'fs3', 'Slip register, third cycle')
dflop('S4', 'fs3', 'fs4', 'Slip register, fourth cycle')
inv('I4', 'fen', 'fenb', 'Pump enable inverse')

section('Dwell count', 'A twisted-ring count of the edges spent next to the exit side, cleared on any other edge. The eighth gives one FD cycle')
# run = !Q2 & !S1 & EN & (Q1 xor Q3)
dev('MRN1', 'n', WN, L, 'run', 'fq2', 'vss', '%s. Dwell edge: Q2 low' % MIN_N)
dev('MRN2', 'n', WN, L, 'run', 'fs1', 'vss', '%s. Dwell edge: past the exit cycle' % MIN_N)
dev('MRN3', 'n', WN, L, 'run', 'fenb', 'vss', '%s. Dwell edge: pumps enabled' % MIN_N)
dev('MRN4', 'n', WN, L, 'run', 'fq1', 'r1n', '%s. Dwell edge: Q1 unlike Q3' % MIN_N)
dev('MRN5', 'n', WN, L, 'r1n', 'fq3', 'vss', '%s. Dwell edge: Q1 unlike Q3' % MIN_N)
dev('MRN6', 'n', WN, L, 'run', 'fq1b', 'r2n', '%s. Dwell edge: Q1 unlike Q3' % MIN_N)
dev('MRN7', 'n', WN, L, 'r2n', 'fq3b', 'vss', '%s. Dwell edge: Q1 unlike Q3' % MIN_N)
dev('MRP1', 'p', WP, L, 'r1p', 'fq2', 'vdd', '%s. Five in series, run has a whole cycle to rise' % MIN_P)
dev('MRP2', 'p', WP, L, 'r2p', 'fs1', 'r1p', '%s. Five in series' % MIN_P)
dev('MRP3', 'p', WP, L, 'r3p', 'fenb', 'r2p', '%s. Five in series' % MIN_P)
dev('MRP4', 'p', WP, L, 'r4p', 'fq1', 'r3p', '%s. Five in series' % MIN_P)
dev('MRP5', 'p', WP, L, 'r4p', 'fq3', 'r3p', '%s. Five in series' % MIN_P)
dev('MRP6', 'p', WP, L, 'run', 'fq1b', 'r4p', '%s. Five in series' % MIN_P)
dev('MRP7', 'p', WP, L, 'run', 'fq3b', 'r4p', '%s. Five in series' % MIN_P)
nand_flop('J1', ['run', 'fj4b'], 'fj1', 'Dwell count, first stage, takes the ring inverse')
nand_flop('J2', ['run', 'fj1'], 'fj2', 'Dwell count, second stage')
nand_flop('J3', ['run', 'fj2'], 'fj3', 'Dwell count, third stage')
nand_flop('J4', ['run', 'fj3'], 'fj4', 'Dwell count, fourth stage')
inv('I5', 'fj4', 'fj4b', 'Ring inverse')
inv('I6', 'fj3', 'fj3b', 'Decode of the seventh edge')
nand_flop('DP', ['run', 'fj4', 'fj3b'], 'fdw', 'Dwell pulse, one FD cycle on the eighth dwell edge')

section('Pump control', 'The FD pump runs while Q2 is low, the pumps are enabled and the slip register or the dwell pulse holds a one, up while Q3 is high')
dev('MQN1', 'n', WN, L, 'quiet', 'fs1', 'vss', '%s. No slip cycle left and no dwell pulse' % MIN_N)
dev('MQN2', 'n', WN, L, 'quiet', 'fs2', 'vss', '%s. No slip cycle left and no dwell pulse' % MIN_N)
dev('MQN3', 'n', WN, L, 'quiet', 'fs3', 'vss', '%s. No slip cycle left and no dwell pulse' % MIN_N)
dev('MQN4', 'n', WN, L, 'quiet', 'fs4', 'vss', '%s. No slip cycle left and no dwell pulse' % MIN_N)
dev('MQN5', 'n', WN, L, 'quiet', 'fdw', 'vss', '%s. No slip cycle left and no dwell pulse' % MIN_N)
dev('MQP1', 'p', WP, L, 'g1p', 'fs1', 'vdd', '%s. Five in series, quiet has a whole cycle to rise' % MIN_P)
dev('MQP2', 'p', WP, L, 'g2p', 'fs2', 'g1p', '%s. Five in series' % MIN_P)
dev('MQP3', 'p', WP, L, 'g3p', 'fs3', 'g2p', '%s. Five in series' % MIN_P)
dev('MQP4', 'p', WP, L, 'g4p', 'fs4', 'g3p', '%s. Five in series' % MIN_P)
dev('MQP5', 'p', WP, L, 'quiet', 'fdw', 'g4p', '%s. Five in series' % MIN_P)
dev('MAN1', 'n', WN, L, 'fdact', 'fq2', 'vss', '%s. FD active, NOR of Q2, enb and quiet' % MIN_N)
dev('MAN2', 'n', WN, L, 'fdact', 'enb', 'vss', '%s. FD active' % MIN_N)
dev('MAN3', 'n', WN, L, 'fdact', 'quiet', 'vss', '%s. FD active' % MIN_N)
dev('MAP1', 'p', 0.84, L, 'h1p', 'fq2', 'vdd', 'W = 0.84 um, L = 0.15 um. Three in series, twice minimum')
dev('MAP2', 'p', 0.84, L, 'h2p', 'enb', 'h1p', 'W = 0.84 um, L = 0.15 um. Three in series')
dev('MAP3', 'p', 0.84, L, 'fdact', 'quiet', 'h2p', 'W = 0.84 um, L = 0.15 um. Three in series')
inv('A1', 'fdact', 'fdidle', 'FD idle')
dev('MUBN1', 'n', WN, L, 'fupb', 'fdact', 'j1n', '%s. Up while Q3 is high' % MIN_N)
dev('MUBN2', 'n', WN, L, 'j1n', 'fq3', 'vss', '%s. Up while Q3 is high' % MIN_N)
dev('MUBP1', 'p', WP, L, 'fupb', 'fdact', 'vdd', '%s. Up while Q3 is high' % MIN_P)
dev('MUBP2', 'p', WP, L, 'fupb', 'fq3', 'vdd', '%s. Up while Q3 is high' % MIN_P)
inv('A2', 'fupb', 'fup', 'Up, drives the sink dump')
dev('MDNN1', 'n', WN, L, 'fdn', 'fdidle', 'vss', '%s. Down while Q3 is low' % MIN_N)
dev('MDNN2', 'n', WN, L, 'fdn', 'fq3', 'vss', '%s. Down while Q3 is low' % MIN_N)
dev('MDNP1', 'p', 0.84, L, 'j2p', 'fdidle', 'vdd', 'W = 0.84 um, L = 0.15 um. Down while Q3 is low, two in series')
dev('MDNP2', 'p', 0.84, L, 'fdn', 'fq3', 'j2p', 'W = 0.84 um, L = 0.15 um. Down while Q3 is low, two in series')
inv('A3', 'fdn', 'fdnb', 'Down, drives the source dump')
inv('E1', 'pump_en', 'enb', 'Standby level')
inv('E2', 'enb', 'enp', 'Drives the standby switches')


# ----------------------------------------------------------------------
# Emit the section
# ----------------------------------------------------------------------
def emit(first_label):
    out = []
    lab = first_label
    columns = [12000, 15500, 17000, 18500, 20000, 21500, 23000, 24500]
    col = 0
    out.append('T {Frequency detector} 12000 -300 0 0 0.4 0.4 {}')
    out.append('T {The FD pumps for the first four cycles of a slip, with the sign of the side the phase left the PD\'s window by, and for one cycle in eight while the phase stays in the quadrant next to that side} 12000 -220 0 0 0.25 0.25 {}')
    out.append('T {This section is written by xschem/detector_fd.py from its device list. Edit the list and run it again} 12000 -160 0 0 0.25 0.25 {}')
    y = 0
    current = -1
    for (sec, name, kind, w, l, d, g, s, reason) in devices:
        if sec != current:
            title, note = sections[sec]
            y += 100
            out.append('T {%s} %d %d 0 0 0.3 0.3 {}' % (title, columns[col], y))
            y += 60
            if note:
                out.append('T {%s} %d %d 0 0 0.2 0.2 {}' % (note, columns[col], y))
                y += 80
            y += 40
            current = sec
        if y > 6200:
            col += 1
            y = 0
        x = columns[col] + 150
        sym = 'nfet_01v8' if kind == 'n' else 'pfet_01v8'
        model = sym
        body = 'vss' if kind == 'n' else 'vdd'
        out.append('C {sky130_fd_pr/%s.sym} %d %d 0 0 {name=%s W=%s L=%s nf=1 mult=1 model=%s spiceprefix=X}'
                   % (sym, x, y, name, fmt(w), fmt(l), model))
        top, bottom = (d, s) if kind == 'n' else (s, d)
        for (px, py, flip, net) in ((x + 20, y - 30, 1, top), (x - 20, y, 0, g), (x + 20, y + 30, 1, bottom), (x + 20, y, 1, body)):
            out.append('C {devices/lab_pin.sym} %d %d 0 %d {name=l%d sig_type=std_logic lab=%s}' % (px, py, flip, lab, net))
            lab += 1
        out.append('T {%s  %s} %d %d 0 0 0.2 0.2 {}' % (name, reason, x + 200, y - 12))
        y += 170
    return out


if __name__ == '__main__':
    src, dst = sys.argv[1], sys.argv[2]
    text = open(src).read().split('\n')
    start = text.index('T {Frequency detector} 12000 -300 0 0 0.4 0.4 {}')
    end = text.index('T {FD pump} 13500 -300 0 0 0.4 0.4 {}')
    used = [int(m) for m in re.findall(r'name=l(\d+) ', '\n'.join(text))]
    new = emit(max(used) + 1)
    open(dst, 'w').write('\n'.join(text[:start] + new + text[end:]))
    n = sum(1 for d in devices)
    print('devices', n, 'nmos', sum(1 for d in devices if d[2] == 'n'), 'pmos', sum(1 for d in devices if d[2] == 'p'))
