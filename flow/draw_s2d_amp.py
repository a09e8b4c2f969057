#!/usr/bin/env python3
"""Wired drawing of pg_s2d_amp from its first-cut schematic.

The first-cut cells/pg_s2d_amp.sch put every device on a grid with a label on
each pin. This script read that file (commit 0b6eb6b), kept every device with
its attributes and the net on each pin, placed the devices by function (bias,
input pair, feedback pair, folded cascode, output stages, common-mode feedback)
with supplies at the top and bottom, and joined the pins of each net with wires
wherever a wire touches no pin or wire of another net, naming each net once.
It writes the schematic that is committed; edit that drawing in xschem from now
on. Check: `make netlists` gives the same pg_s2d netlist before and after.

usage: draw_s2d_amp.py FIRST_CUT.sch OUT.sch
"""
import re, sys
SRC, DST = sys.argv[1], sys.argv[2]
PINS = {
 'nfet_01v8': [(20,-30),(-20,0),(20,30),(20,0)],
 'pfet_01v8_lvt': [(20,30),(-20,0),(20,-30),(20,0)],
 'res_high_po': [(0,30),(0,-30),(-20,0)],
 'cap_mim_m3_1': [(0,-30),(0,30)],
}
lines = open(SRC).read().split('\n')
devs, ports, order = {}, {}, []
cur = None
for l in lines:
    m = re.match(r'C \{([^}]*)\} (\S+) (\S+) (\S+) (\S+) \{(.*)\}$', l)
    if m:
        sym, x, y = m.group(1), float(m.group(2)), float(m.group(3))
        attrs = m.group(6); name = re.search(r'name=(\S+)', attrs).group(1)
        if sym == 'devices/lab_pin.sym':
            lab = re.search(r'lab=(\S+)', attrs).group(1)
            devs[cur]['nets'][(x - devs[cur]['x'], y - devs[cur]['y'])] = lab
        elif sym.startswith('devices/'):
            ports[name] = (sym, attrs)
        else:
            cur = name; order.append(name)
            devs[name] = dict(sym=sym, attrs=attrs, x=x, y=y, nets={}, text=None)
        continue
    m = re.match(r'T \{(.*)\} \S+ \S+ 0 0 0.3 0.3 \{\}', l)
    if m and cur: devs[cur]['text'] = m.group(1)

# placement: name -> (x, y, flip); y grows downwards, vdd rail at -500, vss rail at +520
P = {}
def put(n, x, y, f=0): P[n] = (x, y, f)
# bias
put('MNB', -1600, 380); put('MNB1', -1440, 380); put('MPB', -1440, -380)
put('MPB2', -1280, -380); put('MNCB', -1280, 380)
put('MPR1', -1120, -380); put('MNFD', -1120, 300); put('RFD', -1100, 420)
# input pair and its tails, mirrored about x = -580
put('MPT1', -700, -380); put('MPI1', -700, -220); put('RS1', -580, -300)
put('MPT2', -460, -380, 1); put('MPI2', -460, -220, 1)
# feedback pair and its tails, mirrored about x = -180
put('MPT3', -300, -380); put('MPF1', -300, -220); put('RS2', -180, -300)
put('MPT4', -60, -380, 1); put('MPF2', -60, -220, 1)
# folded cascode, p side then n side mirrored
put('MPLp', 200, -380); put('MNCp', 200, -20)
put('MNFp', 200, 300); put('RFp', 220, 420); put('MNXp', 360, 300); put('RXp', 380, 420)
put('MPLn', 760, -380, 1); put('MNCn', 760, -20, 1)
put('MNFn', 760, 300, 1); put('RFn', 740, 420); put('MNXn', 600, 300, 1); put('RXn', 580, 420)
# output stages with Miller compensation
put('RZp', 1000, -160); put('CCp', 1000, -40); put('MPOp', 1100, -380); put('MNOp', 1100, 300)
put('RZn', 1360, -160); put('CCn', 1360, -40); put('MPOn', 1460, -380); put('MNOn', 1460, 300)
# common-mode feedback, mirrored about x = 1960
put('MPCT1', 1840, -380); put('MPC1', 1840, -220); put('RCM', 1960, -300)
put('MPCT2', 2080, -380, 1); put('MPC2', 2080, -220, 1)
put('MNCD', 1840, 300); put('RXD', 1860, 420); put('MNCD2', 2080, 300, 1); put('RXD2', 2060, 420)
assert set(P) == set(order), set(order) ^ set(P)

pins = []   # (x, y, net)
for n in order:
    d = devs[n]; x, y, f = P[n]
    kind = d['sym'].split('/')[1][:-4]
    for (dx, dy) in PINS[kind]:
        net = d['nets'][(dx, dy)]
        pins.append((x + (-dx if f else dx), y + dy, net))
# ports on the left and right edges
PORTPOS = {'p_vdd': (-1760, -500), 'p_vss': (-1760, 520), 'p_in': (-860, -220), 'p_inref': (-860, -120),
           'p_tap_n': (-860, 60), 'p_tap_p': (-860, 100), 'p_ib': (-1760, 140), 'p_mid': (1640, -220),
           'p_vlo': (2340, -120), 'p_op': (1700, 60), 'p_on': (1700, 100)}
for p, (sym, attrs) in ports.items():
    lab = re.search(r'lab=(\S+)', attrs).group(1)
    pins.append((*PORTPOS[p], lab))

wires = []  # (x1,y1,x2,y2,net)
labels = []
def on_seg(px, py, s):
    x1, y1, x2, y2 = s[:4]
    if x1 == x2 == px: return min(y1, y2) <= py <= max(y1, y2)
    if y1 == y2 == py: return min(x1, x2) <= px <= max(x1, x2)
    return False
def overlap(a, b):
    # collinear overlap of two segments
    if a[0] == a[2] == b[0] == b[2]:
        return max(min(a[1],a[3]), min(b[1],b[3])) < min(max(a[1],a[3]), max(b[1],b[3]))
    if a[1] == a[3] == b[1] == b[3]:
        return max(min(a[0],a[2]), min(b[0],b[2])) < min(max(a[0],a[2]), max(b[0],b[2]))
    return False
def ok(seg, net):
    if seg[0] == seg[2] and seg[1] == seg[3]: return True
    for (px, py, pn) in pins:
        if pn != net and on_seg(px, py, seg): return False
    for w in wires:
        if w[4] == net: continue
        if overlap(seg, w): return False
        for (ex, ey) in ((w[0], w[1]), (w[2], w[3])):
            if on_seg(ex, ey, seg): return False
        for (ex, ey) in ((seg[0], seg[1]), (seg[2], seg[3])):
            if on_seg(ex, ey, w): return False
    return True
def try_path(pts, net):
    segs = [(p[0], p[1], q[0], q[1], net) for p, q in zip(pts, pts[1:]) if p != q]
    if all(ok(s, net) for s in segs):
        wires.extend(segs)
        return True
    return False
def route(a, b, net):
    # an L first, then a U through a detour row or column
    for c in ((b[0], a[1]), (a[0], b[1])):
        if try_path([a, c, b], net): return True
    for d in (40, -40, 80, -80, 120, -120, 160, -160):
        y = max(a[1], b[1]) + d if d > 0 else min(a[1], b[1]) + d
        if try_path([a, (a[0], y), (b[0], y), b], net): return True
        x = max(a[0], b[0]) + d if d > 0 else min(a[0], b[0]) + d
        if try_path([a, (x, a[1]), (x, b[1]), b], net): return True
    return False

RAIL = {'vdd': -500, 'vss': 520}
xs = [p[0] for p in pins]
for net, yr in RAIL.items():
    wires.append((min(xs) - 40, yr, max(xs) + 40, yr, net))
nets = {}
for p in pins: nets.setdefault(p[2], []).append(p)
for net, pl in nets.items():
    if net in RAIL:
        for p in pl:
            if p[1] == RAIL[net]: continue
            if not route(p[:2], (p[0], RAIL[net]), net):
                # body pin: try to join the device's own supply pin beside it
                if not any(route(p[:2], q[:2], net) for q in pl if q != p and abs(q[0]-p[0]) <= 40 and abs(q[1]-p[1]) <= 30):
                    labels.append(p)
        continue
    done = [pl[0]]
    left = sorted(pl[1:], key=lambda q: abs(q[0]-pl[0][0]) + abs(q[1]-pl[0][1]))
    groups = [[pl[0]]]
    while left:
        best = None
        for q in left:
            for r in done:
                dist = abs(q[0]-r[0]) + abs(q[1]-r[1])
                if best is None or dist < best[0]: best = (dist, q, r)
        _, q, r = best
        cands = sorted(done, key=lambda r: abs(q[0]-r[0]) + abs(q[1]-r[1]))
        if any(route(q[:2], r[:2], net) for r in cands):
            done.append(q)
        else:
            labels.append(q); done.append(q)
        left.remove(q)
    labels.append(pl[0])   # name every net, wired or not


out = ['v {xschem version=3.4.5 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
for w in wires:
    out.append('N %g %g %g %g {lab=%s}' % (w[0], w[1], w[2], w[3], w[4]))
for p, (sym, attrs) in ports.items():
    x, y = PORTPOS[p]
    out.append('C {%s} %g %g 0 0 {%s}' % (sym, x, y, attrs))
PORTNETS = {re.search(r'lab=(\S+)', a).group(1) for (_, a) in ports.values()}
seen = set(); k = 0
for (x, y, net) in labels:
    if (x, y) in seen: continue
    seen.add((x, y)); k += 1
    if net in PORTNETS and not any(q[2] == net and (q[0], q[1]) != (x, y) for q in labels):
        continue
    out.append('C {devices/lab_pin.sym} %g %g 0 0 {name=l%d sel=true lab=%s}' % (x, y, k, net))
for n in order:
    d = devs[n]; x, y, f = P[n]
    out.append('C {%s} %g %g 0 %d {%s}' % (d['sym'], x, y, f, d['attrs']))
    if d['text']:
        if f: out.append('T {%s} %g %g 0 1 0.18 0.18 {}' % (d['text'], x - 40, y + 40))
        else: out.append('T {%s} %g %g 0 0 0.18 0.18 {}' % (d['text'], x + 40, y + 40))
for t, x, y in (('BIAS', -1620, -560), ('INPUT PAIR', -740, -560), ('FEEDBACK PAIR', -340, -560),
                ('FOLDED CASCODE', 180, -560), ('OUTPUT STAGES', 980, -560), ('COMMON-MODE FEEDBACK', 1800, -560)):
    out.append('T {%s} %g %g 0 0 0.4 0.4 {}' % (t, x, y))
out.append('T {Placement and wires written by flow/draw_s2d_amp.py from the first-cut drawing; edit this drawing in xschem.} -1620 -620 0 0 0.25 0.25 {}')
open(DST, 'w').write('\n'.join(out) + '\n')
print('wires', len(wires), 'labels', len(seen), file=sys.stderr)
