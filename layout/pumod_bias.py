#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# pumod_bias.py  hand-placed layout of the bias and VCMI reference (cells/pumod_bias.spice)
#-------------------------------------------------------------------------------
# Run:  $PYTHON_EXE layout/pumod_bias.py     writes build/layout/pumod_bias.gds
#
# Floorplan, left to right: the transistors; the two resistors; the 2 pF MIM.
# Transistors, bottom to top:
#   ptap rail (VSS, Metal1), the nres track
#   NMOS mirror units, two rows: 5u/2u devices (row A) under their 5u/0.5u
#     self-cascodes (row B), one unit a column, all in the same orientation;
#     D O1 O2 O2 O1 B B A B B O1 O2 O2 O1 D X, A = XM1/XM1C, B = XM2/XM2C
#     (K = 4, common centroid about A), O1/O2 = XMO1/XMO2 (4 units each, same
#     centroid), D = dummies on VSS, X = XMD/XMDC (the VCMI clamp, sized as XM1)
#     Between the rows: one poly bar joins both rows' gates (Metal2 strap on
#     nbias), and tracks for the units' middle nodes n2, o1, o2.
#   channel C: cascode drains (n2c o1c o2c nbias VCMI) and VSS
#   row N2: PD inverter NMOS, PD clamp XMP1, start-up sense XMS2, the kick
#     stack XMK2/XMK1 (one diffusion), the PD switches XSW0/XSW1/XSW2; ptaps
#   channel D: PD pdb nsu pbias nbias VCMI IB1 IB2 VSS
#   PMOS mirror units (n-well on VDDA): 2.5u/0.5u cascodes (row P1) under the
#     2.5u/2u devices (row P2): D C C M3 M4 C C D, M3 = XM3/XM3C, M4 = XM4/XM4C,
#     C = XMC/XMCC (4 units of XM4), D = dummies on VDDA; the poly bar (pbias)
#     and the pc track between the rows. Right of them: XMI1, XMP2, XMP3 and the
#     start-up pull-up, five 0.15u/30u PMOS in series under one poly plate on
#     VSS (narrow active, widened only at the contacts).
#   ntap rail (VDDA, Metal1)
# Resistors: nine straight rppd segments, 1 um wide, interleaved R2 R1 R2 ... R1 R2
#   (XR1 = 4 x 28u = 112u, XR2 = 5 x 25u = 125u: their ratio sets VCMI), joined in
#   series on Metal1 at the heads; LVS merges the series segments.
# MIM: top plate (VCMI) by TopMetal1 to a stack just left of it, bottom plate
#   (VSS) by a Metal5 tab down to the ptap rail.
# Wiring: each pin drops on Metal1 to its net's Metal2 track in the channel
# beside its row; nets found in more than one channel join on Metal3 (VSS at the
# left edge, nbias on the mirror's centre line, VCMI right of the transistors).
# Ports are labelled at the left edge: VDDA, VSS on the rails' Metal1; PD, IB1,
# IB2, VCMI on their Metal2 tracks in channel D.
#-------------------------------------------------------------------------------
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pumod_bootsw as bs                                   # noqa: E402
from pumod_bootsw import box, sq, hline, vline, via, label, tap  # noqa: E402

bs.L.update({'EXTBlock': (111, 0)})

P = 3.9           # unit pitch of both mirror arrays
XL = -4.0         # left edge: port labels
TRK = 0.7         # track pitch

# NMOS mirror: unit types left to right (see the header)
NUNITS = ['D', 'O1', 'O2', 'O2', 'O1', 'B', 'B', 'A', 'B', 'B', 'O1', 'O2', 'O2', 'O1', 'D', 'X']
# net of each unit type: bottom source, middle node, cascode drain, gate
NNETS = {'A': ('VSS', 'n1', 'nbias', 'nbias'), 'B': ('nres', 'n2', 'n2c', 'nbias'),
         'O1': ('VSS', 'o1', 'o1c', 'nbias'), 'O2': ('VSS', 'o2', 'o2c', 'nbias'),
         'X': ('VSS', 'nd', 'VCMI', 'VCMI'), 'D': ('VSS', 'VSS', 'VSS', 'VSS')}
PUNITS = ['D', 'C', 'C', 'M3', 'M4', 'C', 'C', 'D']
PNETS = {'M3': ('VDDA', 'p3', 'nbias', 'pbias'), 'M4': ('VDDA', 'p4', 'pbias', 'pbias'),
         'C': ('VDDA', 'pc', 'VCMI', 'pbias'), 'D': ('VDDA', 'VDDA', 'VDDA', 'VDDA')}

# heights (um)
Y_RAIL = 0.0
Y_NRES = 0.8
YA = 1.5                        # NMOS 5u/2u row
WN = 5.0
AB_TRK = ['n2', 'o1', 'o2']     # middle-node tracks between the NMOS rows
Y_BARN = YA + WN + 0.55         # poly bar and nbias strap
YB = YA + WN + 3.3              # NMOS cascode row
C_TRK = ['VCMI', 'n2c', 'o1c', 'o2c', 'nbias', 'VSS']
YC0 = YB + WN + 0.8
YN2 = YC0 + (len(C_TRK) - 1) * TRK + 0.9      # row N2, bottoms aligned
D_TRK = ['IB1', 'IB2', 'PD', 'pdb', 'nsu', 'pbias', 'nbias', 'VCMI', 'VSS']
YD0 = YN2 + 2.0 + 0.9
YP1 = YD0 + (len(D_TRK) - 1) * TRK + 0.8      # PMOS cascode row
WP = 2.5
Y_BARP = YP1 + WP + 0.55
Y_PC = YP1 + WP + 1.3
YP2 = YP1 + WP + 2.0                          # PMOS 2.5u/2u row
Y_NTAP = YP2 + WP + 0.9

# resistors and MIM
XR0 = 72.5
RPITCH = 2.0
YR1, LR1 = 1.5, 28.0            # XR1: 4 segments
YR2, LR2 = 3.0, 25.0            # XR2: 5 segments
XM, YM, WM = 93.0, 1.0, 36.5    # MIM
X_VCMI = 70.5                   # VCMI trunk
X_VSS = -1.0                    # VSS trunk

#-------------------------------------------------------------------------------
# Drawing with nets: every metal box on Metal1..Metal3 is kept with its net, and
# check() refuses two nets closer than the layer's spacing.
#-------------------------------------------------------------------------------
SPACE = {'M1': 0.18, 'M2': 0.21, 'M3': 0.21}
REG = []


def mbox(c, lay, x1, y1, x2, y2, net):
    box(c, lay, x1, y1, x2, y2)
    REG.append((lay, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2), net))


def mvia(c, x, y, lo, hi, net):
    via(c, x, y, lo, hi)
    for i in range(lo, hi + 1):
        if bs.METAL[i] in SPACE:
            a = bs.PAD[i] / 2
            REG.append((bs.METAL[i], x - a, y - a, x + a, y + a, net))


def check():
    bad = []
    for lay in SPACE:
        s = sorted((r for r in REG if r[0] == lay), key=lambda r: r[1])
        sp = SPACE[lay]
        for i, a in enumerate(s):
            for b in s[i + 1:]:
                if b[1] > a[3] + sp:
                    break
                if a[5] != b[5] and b[1] < a[3] + sp - 1e-6 and \
                        b[2] < a[4] + sp - 1e-6 and a[2] < b[4] + sp - 1e-6:
                    bad.append((lay, a, b))
    if bad:
        for b in bad[:20]:
            print('too close:', b)
        raise RuntimeError('%d metal conflicts' % len(bad))


_PC = {}


def pcell(ly, name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in _PC:
        _PC[key] = bs.pcell(ly, name, **params)
    return _PC[key]


def mos(c, kind, w, l, x, y, ng=1, nets=None):
    """An ng-finger transistor, active from (x, y); nets: one per S/D stripe.
    Returns stripe x, gate centre x, L and the active's y range."""
    dev = pcell(c.layout(), kind, w='%gu' % w, l='%gu' % l, ng=str(ng))
    c.insert(db.DCellInstArray(dev.cell_index(), db.DTrans(x, y)))
    wf = w / ng
    s = [x + 0.15 + i * (l + 0.38) for i in range(ng + 1)]
    g = [x + 0.34 + l / 2 + i * (l + 0.38) for i in range(ng)]
    if nets:
        for xs, n in zip(s, nets):
            REG.append(('M1', xs - 0.08, y, xs + 0.08, y + wf, n))
    return {'s': s, 'g': g, 'l': l, 'y0': y, 'y1': y + wf}


def gate_pad(c, d, i, side, net, dx=0.0):
    """Contact on gate i, 0.36 um beyond the active's edge on side (+1 above),
    moved dx sideways on a poly jog. Returns the pad's centre."""
    gx, L = d['g'][i], d['l']
    ye = d['y1'] if side > 0 else d['y0']
    py = ye + 0.36 * side
    px = gx + dx
    box(c, 'GatPoly', gx - L / 2, ye, gx + L / 2, py)
    box(c, 'GatPoly', min(gx - L / 2, px - 0.16), py - 0.16, max(gx + L / 2, px + 0.16), py + 0.16)
    sq(c, 'Cont', px, py, 0.16)
    mbox(c, 'M1', px - 0.15, py - 0.15, px + 0.15, py + 0.15, net)
    return px, py


class Channel:
    """Metal2 tracks, one per net, at fixed heights; pins drop to them on Metal1."""

    def __init__(self, c, y0, nets):
        self.c, self.y, self.xs = c, {}, {}
        for i, n in enumerate(nets):
            self.y[n], self.xs[n] = y0 + i * TRK, []

    def pin(self, net, x, y):
        yt = self.y[net]
        mbox(self.c, 'M1', x - 0.08, min(y, yt), x + 0.08, max(y, yt), net)
        mvia(self.c, x, yt, 1, 2, net)
        self.xs[net].append(x)

    def reach(self, net, x):
        self.xs[net].append(x)

    def draw(self):
        for net, xs in self.xs.items():
            if not xs:
                continue
            x1, x2 = min(xs) - 0.2, max(xs) + 0.2
            if x2 - x1 < 0.6:
                x2 = x1 + 0.6
            mbox(self.c, 'M2', x1, self.y[net] - 0.15, x2, self.y[net] + 0.15, net)


def trunk(c, net, x, ys):
    """Metal3 vertical at x joining the Metal2 points at heights ys."""
    mbox(c, 'M3', x - 0.15, min(ys) - 0.19, x + 0.15, max(ys) + 0.19, net)
    for y in ys:
        mvia(c, x, y, 2, 3, net)


#-------------------------------------------------------------------------------
# Mirror arrays
#-------------------------------------------------------------------------------
def mirror(c, kind, units, nets, y_lo, y_hi, w, y_bar, mid_tracks, y_rail, ch_src):
    """Self-cascode units at pitch P. NMOS: the 2u devices in the lower row
    (sources down), cascodes above; PMOS: cascodes in the lower row, the 2u
    devices above (sources up). y_lo/y_hi: the rows' active bottoms. mid_tracks:
    {net: y} of the middle nodes between the rows. y_rail: the supply rail the
    sources go to; ch_src: the channel of a source on a signal net. Returns, for
    each unit but the dummies, its type and the x of its cascode drain and gate
    contact."""
    nmos = kind == 'nmos'
    y_main, y_cas = (y_lo, y_hi) if nmos else (y_hi, y_lo)
    bars = []
    out = []
    for k, u in enumerate(units):
        x0 = k * P
        src, mid, drn, gn = nets[u]
        mos(c, kind, w, 2.0, x0, y_main, nets=[src, mid])
        mos(c, kind, w, 0.5, x0 + 2.38, y_cas, nets=[mid, drn])
        xm = x0 + 2.53
        # middle node: Metal1 between the rows, on its track if it has one
        mbox(c, 'M1', xm - 0.08, y_lo + w, xm + 0.08, y_hi, mid)
        if mid in mid_tracks:
            mvia(c, xm, mid_tracks[mid], 1, 2, mid)
        # gates: poly from both rows to the bar
        box(c, 'GatPoly', x0 + 0.34, y_main + (w if nmos else 0), x0 + 2.34, y_bar)
        box(c, 'GatPoly', x0 + 2.72, y_bar, x0 + 3.22, y_cas + (0 if nmos else w))
        xg = x0 + 1.34
        sq(c, 'Cont', xg, y_bar, 0.16)
        mbox(c, 'M1', xg - 0.15, y_bar - 0.15, xg + 0.15, y_bar + 0.15, gn)
        bars.append((gn, x0 + 0.34, x0 + 3.22))
        # the 2u device's source to the rail or a track
        xs = x0 + 0.15
        ye = y_main if nmos else y_main + w
        if src in ('VSS', 'VDDA'):
            mbox(c, 'M1', xs - 0.08, min(ye, y_rail), xs + 0.08, max(ye, y_rail), src)
        else:
            ch_src.pin(src, xs, ye)
        if u == 'D':
            # dummy: every terminal on the supply
            mbox(c, 'M1', xm - 0.08, min(ye, y_rail), xm + 0.08, max(ye, y_rail), src)
            mbox(c, 'M1', xg - 0.15, y_bar - 0.15, xm + 0.08, y_bar + 0.15, src)
            yt = y_cas + w - 0.2 if nmos else y_cas
            mbox(c, 'M1', x0 + 2.45, yt, x0 + 3.49, yt + 0.2, src)
            continue
        out.append((u, x0 + 3.41, xg))
    # poly bars: one per run of the same gate net
    runs = []
    for gn, a, b in bars:
        if runs and runs[-1][0] == gn and gn != 'VSS' and gn != 'VDDA':
            runs[-1][2] = b
        else:
            runs.append([gn, a, b])
    for gn, a, b in runs:
        box(c, 'GatPoly', a, y_bar - 0.2, b, y_bar + 0.2)
    return out


#-------------------------------------------------------------------------------
# Start-up pull-up: five 0.15u/30u PMOS in series, serpentine
#-------------------------------------------------------------------------------
def startup(c, x0, y_top, ch):
    L = 30.0
    ext = 0.23
    isl = 0.3
    xe = x0 + isl + ext + L + ext + isl          # right end of the active
    xg0, xg1 = x0 + isl + ext, x0 + isl + ext + L
    nodes = ['VDDA', 'nsa', 'nsb', 'nsc', 'nsd', 'nsu']
    ys = [y_top - i * 1.0 for i in range(5)]    # narrow channels' bottom edges
    ends = []
    for i, y in enumerate(ys):
        box(c, 'Activ', x0, y, xe, y + 0.15)
        left, right = (nodes[i], nodes[i + 1]) if i % 2 == 0 else (nodes[i + 1], nodes[i])
        for xi, n in ((x0 + 0.15, left), (xe - 0.15, right)):
            sq(c, 'Activ', xi, y + 0.075, isl)
            sq(c, 'Cont', xi, y + 0.075, 0.16)
            mbox(c, 'M1', xi - 0.15, y + 0.075 - 0.15, xi + 0.15, y + 0.075 + 0.15, n)
        ends.append((left, right, y + 0.075))
    # serpentine joins on Metal1 at alternate ends
    for i in range(4):
        n = nodes[i + 1]
        xi = xe - 0.15 if i % 2 == 0 else x0 + 0.15
        mbox(c, 'M1', xi - 0.08, ys[i + 1] + 0.075, xi + 0.08, ys[i] + 0.075, n)
    # one poly plate over all five channels: every gate on VSS
    yb = ys[-1] - 0.18 - 0.6
    box(c, 'GatPoly', xg0, yb, xg1, ys[0] + 0.15 + 0.18)
    xc, yc = xg0 + 1.0, yb + 0.2
    sq(c, 'Cont', xc, yc, 0.16)
    mbox(c, 'M1', xc - 0.15, yc - 0.15, xc + 0.15, yc + 0.15, 'VSS')
    ch.pin('VSS', xc, yc)
    box(c, 'pSD', x0 - 0.2, ys[-1] - 0.3, xe + 0.2, ys[0] + 0.45)
    # VDDA end up to the rail, nsu end down to its track
    mbox(c, 'M1', x0 + 0.15 - 0.08, ys[0] + 0.075, x0 + 0.15 + 0.08, Y_NTAP, 'VDDA')
    ch.pin('nsu', xe - 0.15, ys[-1] + 0.075)
    return xe


#-------------------------------------------------------------------------------
# Resistors and MIM
#-------------------------------------------------------------------------------
def resistors(c, ch_nres):
    ly = c.layout()
    r1 = pcell(ly, 'rppd', w='1u', l='%gu' % LR1)
    r2 = pcell(ly, 'rppd', w='1u', l='%gu' % LR2)
    heads = {}
    for i in range(9):
        x = XR0 + i * RPITCH
        if i % 2:
            c.insert(db.DCellInstArray(r1.cell_index(), db.DTrans(x, YR1)))
            heads[i] = (x + 0.5, YR1 - 0.28, YR1 + LR1 + 0.28)
        else:
            c.insert(db.DCellInstArray(r2.cell_index(), db.DTrans(x, YR2)))
            heads[i] = (x + 0.5, YR2 - 0.28, YR2 + LR2 + 0.28)
    # series joins: (segment, segment, 'top'/'bot', node)
    joins = [(1, 3, 2, 'r1a'), (3, 5, 1, 'r1b'), (5, 7, 2, 'r1c'),
             (0, 2, 2, 'r2a'), (2, 4, 1, 'r2b'), (4, 6, 2, 'r2c'), (6, 8, 1, 'r2d')]
    for a, b, end, n in joins:
        y = heads[a][end]
        mbox(c, 'M1', heads[a][0] - 0.48, y - 0.15, heads[b][0] + 0.48, y + 0.15, n)
    # the implant and blocking layers as one piece over all segments
    x1, x2 = XR0 - 0.2, XR0 + 8 * RPITCH + 1.2
    box(c, 'pSD', x1 + 0.02, YR1 - 0.61, x2 - 0.02, YR1 + LR1 + 0.61)
    box(c, 'EXTBlock', x1, YR1 - 0.61, x2, YR1 + LR1 + 0.61)
    # ends: nres (R1, segment 1 bottom), VSS (R1 segment 7 bottom, R2 segment 0 bottom),
    # VCMI (R2 segment 8 top)
    ch_nres.pin('nres', heads[1][0], heads[1][1])
    mbox(c, 'M1', heads[1][0] - 0.48, Y_NRES - 0.15, heads[1][0] + 0.48, heads[1][1], 'nres')
    for i in (7, 0):
        mbox(c, 'M1', heads[i][0] - 0.08, Y_RAIL, heads[i][0] + 0.08, heads[i][1], 'VSS')
    return heads[8][0], heads[8][2]


def mim(c, x_vcmi, y_vcmi):
    ly = c.layout()
    cm = pcell(ly, 'cmim', w='%gu' % WM, l='%gu' % WM)
    c.insert(db.DCellInstArray(cm.cell_index(), db.DTrans(XM, YM)))
    # top plate: TopMetal1 out to a stack just left of the Metal5 plate
    xt = XM - 1.5
    box(c, 'TM1', xt - 0.82, y_vcmi - 0.82, XM + 1.0, y_vcmi + 0.82)
    mvia(c, xt, y_vcmi, 1, 6, 'VCMI')
    mbox(c, 'M1', x_vcmi, y_vcmi - 0.15, xt, y_vcmi + 0.15, 'VCMI')
    mbox(c, 'M3', X_VCMI, y_vcmi - 0.15, xt, y_vcmi + 0.15, 'VCMI')
    # bottom plate: a Metal5 tab down to the ptap rail
    xb = XM + 2.0
    box(c, 'M5', xb - 0.4, Y_RAIL - 0.31, xb + 0.4, YM - 0.3)
    mvia(c, xb, Y_RAIL, 1, 5, 'VSS')
    return xb


#-------------------------------------------------------------------------------
def draw(layout):
    bs.ensure_lib()
    c = layout.create_cell('pumod_bias')
    REG.clear()

    chS = Channel(c, Y_NRES, ['nres'])
    chAB = Channel(c, YA + WN + 1.3, AB_TRK)
    chC = Channel(c, YC0, C_TRK)
    chD = Channel(c, YD0, D_TRK)
    chPAB = Channel(c, Y_PC, ['pc'])

    # NMOS mirror
    outs = mirror(c, 'nmos', NUNITS, NNETS, YA, YB, WN, Y_BARN,
                  chAB.y, Y_RAIL, chS)
    for u, xd, xg in outs:
        n = NNETS[u]
        chC.pin(n[2], xd, YB + WN)
        if n[1] in chAB.y:
            chAB.reach(n[1], xg + 1.19)
    # nbias strap over the bar, and the XMD unit's VCMI strap
    xs_nb = [xg for u, xd, xg in outs if NNETS[u][3] == 'nbias']
    for xg in xs_nb:
        mvia(c, xg, Y_BARN, 1, 2, 'nbias')
    x_a = [xd for u, xd, xg in outs if u == 'A'][0]
    mbox(c, 'M2', min(xs_nb) - 0.2, Y_BARN - 0.15, max(xs_nb) + 0.2, Y_BARN + 0.15, 'nbias')
    xd_x, xg_x = [(xd, xg) for u, xd, xg in outs if u == 'X'][0]
    mvia(c, xg_x, Y_BARN, 1, 2, 'VCMI')
    mbox(c, 'M2', xg_x - 0.2, Y_BARN - 0.15, xd_x + 0.2, Y_BARN + 0.15, 'VCMI')
    trunk(c, 'VCMI', xd_x, [Y_BARN, chC.y['VCMI']])
    # nbias on the array's centre line: bar strap, channel C, channel D
    trunk(c, 'nbias', x_a, [Y_BARN, chC.y['nbias'], chD.y['nbias']])
    chC.reach('nbias', x_a)
    chD.reach('nbias', x_a)

    # row N2: (name, kind, w, l, ng, stripes [(net, +1 up / -1 down / 0)], gates [(net, side, dx)])
    n2 = [('tap',),
          ('XMI2', 'nmos', 0.3, 0.5, 1, [('VSS', -1), ('pdb', 1)], [('PD', 1, 0)]),
          ('XMP1', 'nmos', 0.5, 0.5, 1, [('VSS', -1), ('nbias', -1)], [('PD', 1, 0)]),
          ('XMS2', 'nmos', 2.0, 2.0, 1, [('VSS', -1), ('nsu', 1)], [('nbias', -1, 0)]),
          ('tap',),
          ('XMK', 'nmos', 1.0, 0.5, 2, [('VSS', -1), ('nk', 0), ('pbias', 1)],
           [('pdb', 1, 0), ('nsu', 1, 0)]),
          ('XSW0', 'nmos', 2.0, 0.13, 1, [('n2c', -1), ('pbias', 1)], [('pdb', 1, -0.255)]),
          ('XSW1', 'nmos', 2.0, 0.13, 1, [('o1c', -1), ('IB1', 1)], [('pdb', 1, -0.255)]),
          ('XSW2', 'nmos', 2.0, 0.13, 1, [('o2c', -1), ('IB2', 1)], [('pdb', 1, -0.255)])]
    # x of the drops already in channels C and D, which row N2's pins keep clear of
    busyC = [xd for u, xd, xg in outs]
    busyD = [k * P + 3.41 for k, u in enumerate(PUNITS) if u != 'D']
    pm = [('XMI1', 0.6, [('VDDA', 1), ('pdb', -1)], [('PD', -1, 0)]),
          ('XMP2', 0.5, [('VDDA', 1), ('pbias', -1)], [('pdb', -1, 0)]),
          ('XMP3', 0.5, [('VDDA', 1), ('nsu', -1)], [('pdb', -1, 0)])]
    x_pm = [len(PUNITS) * P + 0.4 + 1.8 * i for i in range(len(pm))]
    for x, (name, w, st, gt) in zip(x_pm, pm):
        busyD += [x + 0.15 + 0.88, x + 0.59]
    x_su = x_pm[-1] + 2.2
    busyD += [x_su + 0.53 + 1.0, x_su + 31.06 - 0.15]

    x = 0.3
    for d in n2:
        if d[0] == 'tap':
            tap(c, x, x + 1.6, YN2 + 0.15, p=True)
            chC.pin('VSS', x + 0.8, YN2)
            x += 2.3
            continue
        name, kind, w, l, ng, st, gt = d
        pitch = l + 0.38
        while True:
            sx = [x + 0.15 + i * pitch for i in range(ng + 1)]
            gx = [x + 0.34 + l / 2 + i * pitch + dx for i, (n, s, dx) in enumerate(gt)]
            dn = [xx for xx, (n, s) in zip(sx, st) if s < 0] + \
                 [xx for xx, (n, s, dx) in zip(gx, gt) if s < 0]
            up = [xx for xx, (n, s) in zip(sx, st) if s > 0] + \
                 [xx for xx, (n, s, dx) in zip(gx, gt) if s > 0]
            if all(abs(a - b) >= 0.6 for a in dn for b in busyC) and \
                    all(abs(a - b) >= 0.6 for a in up for b in busyD):
                break
            x += 0.1
        m = mos(c, kind, w, l, x, YN2, ng, nets=[n for n, s in st])
        for xs, (n, s) in zip(m['s'], st):
            if s > 0:
                chD.pin(n, xs, m['y1'])
            elif s < 0:
                chC.pin(n, xs, m['y0'])
            else:                       # a stripe with no drop: widened for Metal1 area
                mbox(c, 'M1', xs - 0.1, m['y0'], xs + 0.1, m['y1'], n)
        for i, (n, s, dx) in enumerate(gt):
            px, py = gate_pad(c, m, i, s, n, dx)
            (chD if s > 0 else chC).pin(n, px, py)
        x = max(sx) + 0.15 + 0.9

    # PMOS mirror
    outs_p = mirror(c, 'pmos', PUNITS, PNETS, YP1, YP2, WP, Y_BARP,
                    chPAB.y, Y_NTAP, None)
    for u, xd, xg in outs_p:
        n = PNETS[u]
        chD.pin(n[2], xd, YP1)
        if n[1] in chPAB.y:
            chPAB.reach(n[1], xg + 1.19)
    xs_pb = [xg for u, xd, xg in outs_p]
    for xg in xs_pb:
        mvia(c, xg, Y_BARP, 1, 2, 'pbias')
    mbox(c, 'M2', min(xs_pb) - 0.2, Y_BARP - 0.15, max(xs_pb) + 0.2, Y_BARP + 0.15, 'pbias')
    x_m4 = [xd for u, xd, xg in outs_p if u == 'M4'][0]
    trunk(c, 'pbias', x_m4, [chD.y['pbias'], Y_BARP])

    # PMOS misc, tops level with row P2, sources up to the rail
    for x, (name, w, st, gt) in zip(x_pm, pm):
        y = YP2 + WP - w
        m = mos(c, 'pmos', w, 0.5, x, y, 1, nets=[n for n, s in st])
        mbox(c, 'M1', m['s'][0] - 0.08, m['y1'], m['s'][0] + 0.08, Y_NTAP, 'VDDA')
        chD.pin(st[1][0], m['s'][1], m['y0'])
        px, py = gate_pad(c, m, 0, -1, gt[0][0])
        chD.pin(gt[0][0], px, py)
    # one pSD over the three (pSD.b between their own)
    box(c, 'pSD', x_pm[0] - 0.18, YP2 + WP - 0.6 - 0.3, x_pm[-1] + 1.18 + 0.18, YP2 + WP + 0.3)
    x_end = startup(c, x_su, YP2 + 2.15, chD)

    # rails, wells
    tap(c, XL, XM + 3.0, Y_RAIL, p=True)
    tap(c, -0.4, x_end + 0.3, Y_NTAP, p=False)
    mbox(c, 'M1', XL, Y_NTAP - 0.15, -0.4, Y_NTAP + 0.15, 'VDDA')
    box(c, 'NWell', -0.8, YP1 - 0.6, x_end + 0.7, Y_NTAP + 0.65)
    REG.append(('M1', XL, Y_RAIL - 0.15, XM + 3.0, Y_RAIL + 0.15, 'VSS'))
    REG.append(('M1', -0.4, Y_NTAP - 0.15, x_end + 0.3, Y_NTAP + 0.15, 'VDDA'))

    # resistors, MIM
    xv, yv = resistors(c, chS)
    mim(c, xv, yv)

    # trunks: VSS at the left edge, VCMI right of the transistors
    mvia(c, X_VSS, Y_RAIL, 1, 2, 'VSS')
    trunk(c, 'VSS', X_VSS, [Y_RAIL, chC.y['VSS'], chD.y['VSS']])
    chC.reach('VSS', X_VSS)
    chD.reach('VSS', X_VSS)
    trunk(c, 'VCMI', X_VCMI, [chC.y['VCMI'], chD.y['VCMI']])
    mbox(c, 'M3', X_VCMI - 0.19, chD.y['VCMI'] - 0.19, X_VCMI + 0.19, yv + 0.15, 'VCMI')
    chC.reach('VCMI', X_VCMI)
    chD.reach('VCMI', X_VCMI)

    # ports at the left edge
    for n in ('PD', 'IB1', 'IB2', 'VCMI'):
        chD.reach(n, XL + 0.2)
    for ch in (chS, chAB, chC, chD, chPAB):
        ch.draw()
    for n in ('PD', 'IB1', 'IB2', 'VCMI'):
        label(c, n, 'M2', XL + 0.1, chD.y[n])
    label(c, 'VSS', 'M1', XL + 0.1, Y_RAIL)
    label(c, 'VDDA', 'M1', XL + 0.1, Y_NTAP)
    check()
    return c


if __name__ == '__main__':
    ly = db.Layout()
    ly.technology_name = 'sg13g2'
    top = draw(ly)
    os.makedirs('build/layout', exist_ok=True)
    ly.write('build/layout/pumod_bias.gds')
    b = top.dbbox()
    print('build/layout/pumod_bias.gds %.2f x %.2f um = %.0f um2' % (b.width(), b.height(),
                                                                   b.width() * b.height()))
