#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# pumod_clkgen.py  hand-placed layout of the clock generator (cells/pumod_clkgen.spice)
#-------------------------------------------------------------------------------
# Run:  $PYTHON_EXE layout/pumod_clkgen.py   writes build/layout/pumod_clkgen.gds
#
# The kit's standard cells (sg13g2_stdcell.gds; taps are inside them) in two
# abutted rows that share the VDDA rail, and right of them the RC stages' kit
# PCells (library SG13_dev):
#   channel 1   Metal3 tracks of row 1's nets
#   row 1       rotated 180 degrees (inputs right, outputs left), the signal runs
#               right to left: F2 inverters, NOR NR2, P2 drivers, D2 inverters,
#               DAC gating ANDs, D2P and D2N drivers
#   ----------- VDDA rail (Metal1, with Metal2 and a Metal3 strap over it)
#   row 0       upright, the signal runs left to right: PD inverter, OR F1A, F1
#               inverters, clock inverters, NOR NR1, P1 drivers, D1 inverters,
#               P1D drivers
#   channel 0   Metal3 tracks of row 0's nets
# Right of the rows, beyond the right VSS strap:
#   resistors   the four rppd (F1, D1, F2, D2), each two upright 20 um segments
#               joined on Metal1 at one end, heads at the end of their nets'
#               channel (D2's toward channel 1, the others toward channel 0);
#               one pSD and EXTBlock over all eight segments
#   capacitors  the four cap_cmim in a 2 x 2 block on one Metal5 bottom plate
#               (VSS), which reaches back over the right VSS strap by a stack;
#               each top plate by a TopMetal1 tab and a stack down to its RC
#               node's track, the outermost of its channel
# so that the loop P1D -> F2 -> P2 -> D2 -> D2P/D2N -> F1 -> P1 -> D1 -> P1D
# closes through the RC block at the right. Each pin takes a Via1 on its Metal1
# and a Metal2 vertical to its net's track in the channel on its row's VSS side
# (one pin, or2's B, jogs clear of A below it); each resistor head does the
# same. A net in both channels has a Metal4 link between its two tracks (f2r:
# the F2 resistor's head in channel 0, its inverter and capacitor in channel
# 1). The VSS rails are widened outward on Metal1 and joined by Metal2 straps
# at both ends of the rows.
# Ports at the left edge: the phase outputs on Metal3 tracks 0.5 um wide, the
# inputs on their Metal3 tracks, VDDA on its Metal3 strap, VSS on the Metal2 strap.
#-------------------------------------------------------------------------------
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pumod_bootsw as bs  # noqa: E402
from pumod_bootsw import box, hline, vline, sq  # noqa: E402

bs.L.update({'EXTBlock': (111, 0)})

STDCELL_GDS = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'),
                           'ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds')
H = 3.78                  # row height; row 0 from 0 to H, row 1 from H to 2H
X_L = -2.0                # left edge: ports
W_SIG, W_OUT = 0.3, 0.5   # Metal3 track widths: signals, phase outputs
GAP = 0.3                 # Metal3 space between tracks
OUTPUTS = ('P1', 'P1B', 'P1D', 'P1DB', 'P2', 'P2B', 'D2P', 'D2PB', 'D2N', 'D2NB')

# Via1 on each pin, cell coordinates: pin -> (x, y) or (x, y, x of the Metal2
# vertical after a jog). All x of one cell at least 0.41 apart, so that every
# vertical passes the other pins' vias; each via 0.01 inside its Metal1 and
# 0.05 inside at two opposite sides; centres on the 5 nm grid.
PINS = {
    'sg13g2_inv_1': {'A': (0.47, 1.685), 'Y': (0.97, 1.685)},
    'sg13g2_inv_2': {'A': (0.445, 1.685), 'Y': (1.3, 1.685)},
    'sg13g2_or2_1': {'A': (0.96, 1.695), 'B': (0.96, 2.45, 0.42), 'X': (1.985, 0.8)},
    'sg13g2_nor2_1': {'A': (0.515, 1.685), 'B': (1.45, 1.685), 'Y': (0.975, 0.9)},
    'sg13g2_nand2_1': {'B': (0.475, 1.685), 'Y': (0.96, 2.5), 'A': (1.435, 1.685)},
    'sg13g2_nand2_2': {'B': (0.96, 1.665), 'Y': (1.44, 1.9), 'A': (1.92, 2.025)},
    'sg13g2_and2_1': {'A': (0.44, 0.68), 'B': (0.975, 1.65), 'X': (2.025, 1.0)},
}
WIDTH = {'sg13g2_inv_1': 1.44, 'sg13g2_inv_2': 1.92, 'sg13g2_or2_1': 2.4,
         'sg13g2_nor2_1': 1.92, 'sg13g2_nand2_1': 1.92, 'sg13g2_nand2_2': 2.88,
         'sg13g2_and2_1': 2.4}
OUT = {'inv': 'Y', 'nor': 'Y', 'nan': 'Y', 'or2': 'X', 'and': 'X'}

# Instances as in the schematic: name, cell, output net, input nets (A, B)
INV1, INV2, OR2, NOR2 = 'sg13g2_inv_1', 'sg13g2_inv_2', 'sg13g2_or2_1', 'sg13g2_nor2_1'
NAND1, NAND2, AND2 = 'sg13g2_nand2_1', 'sg13g2_nand2_2', 'sg13g2_and2_1'
# row 0, left to right
ROW0 = [('XPDB', INV1, 'pdb', 'PD'),
        ('XF1A', OR2, 'dany', 'D2P', 'D2N'),
        ('XF1D', INV1, 'f1m', 'f1r'), ('XF1E', INV1, 'dfb', 'f1m'),
        ('XIN1', INV1, 'clkb', 'CLK'), ('XIN2', INV1, 'clki', 'clkb'),
        ('XNR1', NOR2, 'ph1', 'clkb', 'dfb'),
        ('XP1C', NAND2, 'P1B', 'ph1', 'pdb'), ('XP1A', NAND1, 'p1n', 'ph1', 'pdb'),
        ('XP1O', INV2, 'P1', 'p1n'),
        ('XD1D', INV1, 'd1m', 'd1r'), ('XD1E', INV1, 'ph1d', 'd1m'),
        ('XQ1C', NAND2, 'P1DB', 'ph1d', 'pdb'), ('XQ1A', NAND1, 'p1dn', 'ph1d', 'pdb'),
        ('XQ1O', INV2, 'P1D', 'p1dn')]
# row 1, left to right (the signal runs right to left)
ROW1 = [('XDNO', INV2, 'D2N', 'dnn'),
        ('XDNA', NAND1, 'dnn', 'dn', 'pdb'), ('XDNC', NAND2, 'D2NB', 'dn', 'pdb'),
        ('XDPO', INV2, 'D2P', 'dpn'),
        ('XDPA', NAND1, 'dpn', 'dp', 'pdb'), ('XDPC', NAND2, 'D2PB', 'dp', 'pdb'),
        ('XAG2', AND2, 'dn', 'ph2d', 'YB'), ('XAG1', AND2, 'dp', 'ph2d', 'Y'),
        ('XD2E', INV1, 'ph2d', 'd2m'), ('XD2D', INV1, 'd2m', 'd2r'),
        ('XP2O', INV2, 'P2', 'p2n'),
        ('XP2A', NAND1, 'p2n', 'ph2', 'pdb'), ('XP2C', NAND2, 'P2B', 'ph2', 'pdb'),
        ('XNR2', NOR2, 'ph2', 'clki', 'pfb'),
        ('XF2E', INV1, 'pfb', 'f2m'), ('XF2D', INV1, 'f2m', 'f2r')]

# Metal3 tracks of each channel, nearest the row first; nets on one track
# follow each other along x. Ports reach the left edge. The nets of the RC
# stages run out to the resistors and capacitors right of the rows; the
# capacitors' nodes take the outermost tracks, beyond the capacitors' Metal5.
TRACKS = {
    0: [['PD', 'f1m', 'p1n', 'd1m', 'p1dn', 'f2r'],
        ['D2P', 'dfb', 'ph1d'],
        ['D2N', 'clki'],
        ['clkb'],
        ['ph1'],
        ['pdb'],
        ['dany'],
        ['CLK'],
        ['P1B'], ['P1'], ['P1DB'], ['P1D'],
        ['d1r'], ['f1r']],
    1: [['dnn', 'dpn', 'ph2d', 'p2n', 'pfb'],
        ['dn', 'd2m', 'f2m'],
        ['dp', 'ph2'],
        ['pdb'],
        ['YB', 'clki'],
        ['Y'],
        ['D2N'], ['D2NB'], ['D2P'], ['D2PB'], ['P2'], ['P2B'],
        ['d2r'], ['f2r']],
}
PORTS = {0: ('PD', 'CLK', 'P1B', 'P1', 'P1DB', 'P1D'),
         1: ('Y', 'YB', 'D2N', 'D2NB', 'D2P', 'D2PB', 'P2', 'P2B')}
# Metal4 links between the two channels' tracks of a net: x (None: set in draw)
LINKS = {'D2P': 2.9, 'D2N': 1.5, 'pdb': 3.5, 'clki': None, 'f2r': None}

# RC stages: rppd 0.5 um wide in two 20 um segments joined at one end (40 um,
# about 21 kOhm), cap_cmim 5.5 x 5.5 um (D2: 6 x 6 um); the schematic's sizes.
R_W, R_SEG, R_PITCH = 0.5, 20.0, 1.5
C_MAX = 6.0
STAGES = [('dany', 'f1r', 0, (1, 0), 5.5), ('ph1', 'd1r', 0, (0, 0), 5.5),
          ('P1D', 'f2r', 0, (1, 1), 5.5), ('ph2', 'd2r', 1, (0, 1), 6.0)]


def layer(c, ln, dt=0):
    return c.layout().layer(ln, dt)


def v1(c, x, y):
    sq(c, 'V1', x, y, 0.19)


def place(c, std, row):
    """Places one row's cells; returns the world (x, y) of every pin's via, the
    x of its Metal2 vertical, and the pin's net."""
    ly = c.layout()
    pins, x0 = [], 0.0
    for inst in row:
        name, cell, out = inst[0], inst[1], inst[2]
        ins = inst[3:]
        w = WIDTH[cell]
        if ly.cell(cell) is None:
            ly.create_cell(cell).copy_tree(std.cell(cell))
        ci = ly.cell(cell).cell_index()
        if row is ROW0:
            t = db.DTrans(x0, 0.0)
        else:
            t = db.DTrans(db.DTrans.R180, x0 + w, 2 * H)
        c.insert(db.DCellInstArray(ci, t))
        table = PINS[cell]
        nets = {OUT[cell[7:10]]: out, 'A': ins[0]}
        if len(ins) > 1:
            nets['B'] = ins[1]
        for pin, net in nets.items():
            p = table[pin]
            vx, vy, lx = p[0], p[1], p[2] if len(p) > 2 else p[0]
            wv = t * db.DPoint(vx, vy)
            wl = (t * db.DPoint(lx, vy)).x
            pins.append((net, wv.x, wv.y, wl))
        x0 += w
    return pins, x0


def draw(ly):
    bs.ensure_lib()
    c = ly.create_cell('pumod_clkgen')
    std = db.Layout()
    std.read(STDCELL_GDS)

    rows = {}
    rows[0], len0 = place(c, std, ROW0)
    rows[1], len1 = place(c, std, ROW1)
    x_end = max(len0, len1)

    # supplies. VSS: the outer rails widened outward to 1 um on Metal1, joined
    # by Metal2 straps 1 um wide at both ends. VDDA: the shared middle rail,
    # with Metal2 and a 1 um Metal3 strap over it, Via1 and Via2 every 0.96 um.
    ys0, ys1 = -0.78, 2 * H + 0.78          # outer edges of the VSS rails
    box(c, 'M1', X_L, ys0, len0, 0.22)
    box(c, 'M1', X_L, 2 * H - 0.22, len1, ys1)
    box(c, 'M1', len0, ys0, x_end + 1.6, 0.22)
    box(c, 'M1', len1, 2 * H - 0.22, x_end + 1.6, ys1)
    for xs in (X_L, x_end + 0.6):
        box(c, 'M2', xs, ys0, xs + 1.0, ys1)
        for yr in (ys0 + 0.5, ys1 - 0.5):
            for dx in (0.25, 0.75):
                v1(c, xs + dx, yr)
    hline(c, 'M2', 0.2, min(len0, len1) - 0.2, H, 0.44)
    hline(c, 'M3', X_L, min(len0, len1) - 0.2, H, 1.0)
    xv = 0.48
    while xv + 0.48 < min(len0, len1) - 0.4:
        v1(c, xv, H)
        sq(c, 'V2', xv + 0.48, H, 0.19)
        xv += 0.96

    # channels: track y per net, away from the row on its VSS side
    ytrack = {0: {}, 1: {}}
    for ch, sign, y_edge in ((0, -1, ys0), (1, 1, ys1)):
        y = y_edge + sign * 0.35
        for nets in TRACKS[ch]:
            w = W_OUT if nets[0] in OUTPUTS and nets[0] in PORTS[ch] else W_SIG
            y += sign * w / 2
            for n in nets:
                ytrack[ch][n] = (y, w)
            y += sign * (w / 2 + GAP)

    # pins: Via1, Metal2 vertical (after a jog) to the track, Via2
    span = {0: {}, 1: {}}
    for ch in (0, 1):
        sign = -1 if ch == 0 else 1
        for net, vx, vy, lx in rows[ch]:
            yt, _ = ytrack[ch][net]
            v1(c, vx, vy)
            if lx != vx:
                hline(c, 'M2', min(vx, lx) - 0.1, max(vx, lx) + 0.145, vy, 0.2)
                box(c, 'M2', lx - 0.1, vy + 0.1 * -sign, lx + 0.1, yt + 0.145 * sign)
            else:
                box(c, 'M2', vx - 0.1, vy - 0.145 * sign, vx + 0.1, yt + 0.145 * sign)
            sq(c, 'V2', lx, yt, 0.19)
            span[ch].setdefault(net, []).append(lx)
    # RC stages right of the rows: the resistors' segments upright beside the
    # right VSS strap, heads toward their nets' channel, joined on Metal1 at
    # the other end; each head's Metal2 vertical drops to its net's track
    ybot = min(y - w / 2 for y, w in ytrack[0].values())
    ytop = max(y + w / 2 for y, w in ytrack[1].values())
    y0 = round(((ybot + ytop) / 2 - R_SEG / 2) / 0.005) * 0.005
    x_r0 = x_end + 2.6
    rppd = bs.pcell(c.layout(), 'rppd', w='%gu' % R_W, l='%gu' % R_SEG)
    heads = {0: y0 - 0.28, 1: y0 + R_SEG + 0.28}
    for k, (n_in, n_rc, ch, _, _) in enumerate(STAGES):
        xa, xb = x_r0 + 2 * k * R_PITCH, x_r0 + (2 * k + 1) * R_PITCH
        for xs in (xa, xb):
            c.insert(db.DCellInstArray(rppd.cell_index(), db.DTrans(xs, y0)))
        yj = heads[1 - ch]
        box(c, 'M1', xa + 0.02, yj - 0.15, xb + 0.48, yj + 0.15)
        for xs, net in ((xa, n_in), (xb, n_rc)):
            hx, hy, yt = xs + R_W / 2, heads[ch], ytrack[ch][net][0]
            v1(c, hx, hy)
            box(c, 'M2', hx - 0.1, min(hy, yt) - 0.145, hx + 0.1, max(hy, yt) + 0.145)
            sq(c, 'V2', hx, yt, 0.19)
            span[ch].setdefault(net, []).append(hx)
    x_r1 = x_r0 + (2 * len(STAGES) - 1) * R_PITCH + R_W
    box(c, 'pSD', x_r0 - 0.18, y0 - 0.61, x_r1 + 0.18, y0 + R_SEG + 0.61)
    box(c, 'EXTBlock', x_r0 - 0.2, y0 - 0.61, x_r1 + 0.2, y0 + R_SEG + 0.61)
    LINKS['clki'] = max(lx for n, _, _, lx in rows[1] if n == 'clki') + 0.6
    LINKS['f2r'] = x_r0 + 5 * R_PITCH + R_W / 2 + 0.6

    # capacitors in a 2 x 2 block right of the resistors, on one Metal5 bottom
    # plate (VSS) that reaches over the right VSS strap; each top plate by a
    # TopMetal1 tab out to a stack on its node's outermost track
    x_c0 = x_r1 + 2.0
    pitch = C_MAX + 1.2
    yc = {0: H - 0.6 - C_MAX, 1: H + 0.6}
    for _, n_rc, ch, (col, row), cw in STAGES:
        cmim = bs.pcell(c.layout(), 'cmim', w='%gu' % cw, l='%gu' % cw)
        xc = x_c0 + col * pitch
        yb = yc[row] + (C_MAX - cw if row == 0 else 0.0)
        c.insert(db.DCellInstArray(cmim.cell_index(), db.DTrans(xc, yb)))
        xs, yt = xc + cw / 2, ytrack[row][n_rc][0]
        lim = (yc[0] - 0.6 - 0.31 - 0.6, yc[1] + C_MAX + 0.6 + 0.31 + 0.6)
        if (row == 0 and yt > lim[0]) or (row == 1 and yt < lim[1]):
            raise RuntimeError('%s: track under the capacitors\' Metal5' % n_rc)
        bs.via(c, xs, yt, 3, 6)
        vline(c, 'TM1', xs, min(yt, yb + cw / 2), max(yt, yb + cw / 2), 1.64)
        span[row][n_rc].append(xs)
    box(c, 'M5', x_c0 - 0.6, yc[0] - 0.6, x_c0 + pitch + C_MAX + 0.6, yc[1] + C_MAX + 0.6)
    box(c, 'M5', x_end + 0.6, H - 2.5, x_c0, H + 2.5)
    for yv in (H - 2.0, H, H + 2.0):
        bs.via(c, x_end + 1.1, yv, 2, 5)

    # links on Metal4
    for net, x in LINKS.items():
        for ch in (0, 1):
            sq(c, 'V3', x, ytrack[ch][net][0], 0.19)
            span[ch][net].append(x)
        vline(c, 'M4', x, ytrack[0][net][0] - 0.145, ytrack[1][net][0] + 0.145, 0.3)
    # ports reach the left edge
    for ch in (0, 1):
        for net in PORTS[ch]:
            span[ch].setdefault(net, []).append(X_L)
    # tracks; nets on one track must not touch
    for ch in (0, 1):
        for nets in TRACKS[ch]:
            last = None
            for n in nets:
                xs = span[ch][n]
                yt, w = ytrack[ch][n]
                x1, x2 = min(xs) - 0.15, max(xs) + 0.15
                if x1 == X_L - 0.15:
                    x1 = X_L
                if last is not None and x1 - last < 0.3:
                    raise RuntimeError('channel %d: %s runs into the net before it' % (ch, n))
                last = x2
                hline(c, 'M3', x1, x2, yt, w)
        for n in span[ch]:
            if n not in ytrack[ch]:
                raise RuntimeError('channel %d: no track for %s' % (ch, n))

    # ports: pin shape over the track's end, label at the left edge
    def port(net, metal, y, h):
        ln = {'M2': 10, 'M3': 30}[metal]
        c.shapes(layer(c, ln, 2)).insert(db.DBox(X_L, y - h / 2, X_L + 1.0, y + h / 2))
        c.shapes(layer(c, ln, 2)).insert(db.DText(net, db.DTrans(X_L + 0.5, y)))
    for ch in (0, 1):
        for net in PORTS[ch]:
            yt, w = ytrack[ch][net]
            port(net, 'M3', yt, w)
    port('VDDA', 'M3', H, 1.0)
    port('VSS', 'M2', H + 1.5, 1.0)
    return c


if __name__ == '__main__':
    ly = db.Layout()
    ly.technology_name = 'sg13g2'
    top = draw(ly)
    os.makedirs('build/layout', exist_ok=True)
    ly.write('build/layout/pumod_clkgen.gds')
    bb = top.dbbox()
    print('build/layout/pumod_clkgen.gds: %.2f x %.2f um = %.0f um2'
          % (bb.width(), bb.height(), bb.width() * bb.height()))
