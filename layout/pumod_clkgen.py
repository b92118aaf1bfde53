#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# pumod_clkgen.py  hand-placed layout of the clock generator (cells/pumod_clkgen.spice)
#-------------------------------------------------------------------------------
# Run:  $PYTHON_EXE layout/pumod_clkgen.py   writes build/layout/pumod_clkgen.gds
#
# The kit's standard cells (sg13g2_stdcell.gds; taps are inside them) in two
# abutted rows that share the VDDA rail:
#   channel 1   Metal3 tracks of row 1's nets
#   row 1       rotated 180 degrees (inputs right, outputs left), the signal runs
#               right to left: F2 chain, NOR NR2, P2 drivers, D2 chain, DAC
#               gating ANDs, D2P and D2N drivers; the chop flip-flop at the
#               right end
#   ----------- VDDA rail (Metal1, with Metal2 and a Metal3 strap over it)
#   row 0       upright, the signal runs left to right: PD inverter, F1 chain,
#               clock inverters, NOR NR1, P1 drivers, D1 chain, P1D drivers,
#               the F2 chain's first cell, then the chop window gates and the
#               four chopper drivers
#   channel 0   Metal3 tracks of row 0's nets
# so that the loop P1D -> F2 -> P2 -> D2 -> D2P/D2N -> F1 -> P1 -> D1 -> P1D
# closes at both ends of the rows. Each pin takes a Via1 on its Metal1 and a
# Metal2 vertical to its net's track in the channel on its row's VSS side (one
# pin, or2's B, jogs clear of A below it). A net in both rows has a Metal4 link
# between its two tracks. The VSS rails are widened outward on Metal1 and
# joined by Metal2 straps at both ends.
# Ports at the left edge: the phase and chopper outputs on Metal3 tracks 0.5 um
# wide, the inputs on their Metal3 tracks, VDDA on its Metal3 strap, VSS on the Metal2 strap.
#-------------------------------------------------------------------------------
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from pumod_bootsw import box, hline, vline, sq  # noqa: E402

STDCELL_GDS = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'),
                           'ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds')
H = 3.78                  # row height; row 0 from 0 to H, row 1 from H to 2H
X_L = -2.0                # left edge: ports
W_SIG, W_OUT = 0.3, 0.5   # Metal3 track widths: signals, phase outputs
GAP = 0.3                 # Metal3 space between tracks
OUTPUTS = ('P1', 'P1B', 'P1D', 'P1DB', 'P2', 'P2B', 'D2P', 'D2PB', 'D2N', 'D2NB',
           'CIS', 'CIX', 'COS', 'COX')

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
    'sg13g2_dlygate4sd1_1': {'A': (0.54, 1.685), 'X': (3.555, 0.85)},
    'sg13g2_dlygate4sd2_1': {'A': (0.52, 1.685), 'X': (3.555, 0.85)},
    'sg13g2_dlygate4sd3_1': {'A': (0.6, 1.745), 'X': (3.815, 0.95)},
    'sg13g2_nor2b_1': {'B_N': (0.445, 1.685), 'Y': (1.49, 0.95), 'A': (1.955, 1.685)},
    'sg13g2_nand3b_1': {'A_N': (0.935, 1.685), 'C': (1.47, 1.685), 'B': (1.95, 1.685),
                        'Y': (2.95, 0.93)},
    'sg13g2_dfrbp_1': {'D': (0.43, 1.48), 'RESET_B': (2.45, 1.74), 'CLK': (6.72, 1.68),
                       'Q_N': (11.53, 2.3), 'Q': (13.35, 2.6)},
}
WIDTH = {'sg13g2_inv_1': 1.44, 'sg13g2_inv_2': 1.92, 'sg13g2_or2_1': 2.4,
         'sg13g2_nor2_1': 1.92, 'sg13g2_nand2_1': 1.92, 'sg13g2_nand2_2': 2.88,
         'sg13g2_and2_1': 2.4, 'sg13g2_dlygate4sd1_1': 3.84,
         'sg13g2_dlygate4sd2_1': 3.84, 'sg13g2_dlygate4sd3_1': 4.32,
         'sg13g2_nor2b_1': 2.4, 'sg13g2_nand3b_1': 3.36, 'sg13g2_dfrbp_1': 13.92}
OUT = {'inv': 'Y', 'nor': 'Y', 'nan': 'Y', 'or2': 'X', 'and': 'X', 'dly': 'X', 'dfr': 'Q'}
# inputs in the order of the instance lists where they are not A, B, and the
# flip-flop's second output
INPUTS = {'sg13g2_nor2b_1': ('A', 'B_N'), 'sg13g2_nand3b_1': ('A_N', 'B', 'C'),
          'sg13g2_dfrbp_1': ('CLK', 'D', 'RESET_B')}
SECOND_OUT = {'sg13g2_dfrbp_1': 'Q_N'}

# Instances as in the schematic: name, cell, output net, input nets (A, B)
INV1, INV2, OR2, NOR2 = 'sg13g2_inv_1', 'sg13g2_inv_2', 'sg13g2_or2_1', 'sg13g2_nor2_1'
NAND1, NAND2, AND2 = 'sg13g2_nand2_1', 'sg13g2_nand2_2', 'sg13g2_and2_1'
SD1, SD2, SD3 = 'sg13g2_dlygate4sd1_1', 'sg13g2_dlygate4sd2_1', 'sg13g2_dlygate4sd3_1'
NOR2B, NAND3B, DFF = 'sg13g2_nor2b_1', 'sg13g2_nand3b_1', 'sg13g2_dfrbp_1'
# row 0, left to right
ROW0 = [('XPDB', INV1, 'pdb', 'PD'),
        ('XF1A', OR2, 'dany', 'D2P', 'D2N'),
        ('XF1B', SD3, 'dfb1', 'dany'), ('XF1C', SD3, 'dfb2', 'dfb1'),
        ('XF1D', SD3, 'dfb3', 'dfb2'), ('XF1E', SD1, 'dfb', 'dfb3'),
        ('XIN1', INV1, 'clkb', 'CLK'), ('XIN2', INV1, 'clki', 'clkb'),
        ('XNR1', NOR2, 'ph1', 'clkb', 'dfb'),
        ('XP1C', NAND2, 'P1B', 'ph1', 'pdb'), ('XP1A', NAND1, 'p1n', 'ph1', 'pdb'),
        ('XP1O', INV2, 'P1', 'p1n'),
        ('XD1A', SD3, 'ph1x', 'ph1'), ('XD1B', SD3, 'ph1y', 'ph1x'),
        ('XD1C', SD3, 'ph1z', 'ph1y'), ('XD1D', SD1, 'ph1d', 'ph1z'),
        ('XQ1C', NAND2, 'P1DB', 'ph1d', 'pdb'), ('XQ1A', NAND1, 'p1dn', 'ph1d', 'pdb'),
        ('XQ1O', INV2, 'P1D', 'p1dn'),
        ('XF2A', SD3, 'pfb1', 'P1D'),
        ('XCEN', NOR2B, 'chen', 'RST', 'pdb'),
        ('XCWB', NAND3B, 'chwb', 'P1', 'P1D', 'chen'),
        ('XCWN', INV1, 'chw', 'chwb'),
        ('XCIS', AND2, 'CIS', 'chwb', 'chqn'), ('XCIX', AND2, 'CIX', 'chwb', 'chq'),
        ('XCOS', OR2, 'COS', 'chw', 'chqn'), ('XCOX', OR2, 'COX', 'chw', 'chq')]
# row 1, left to right (the signal runs right to left)
ROW1 = [('XDNO', INV2, 'D2N', 'dnn'),
        ('XDNA', NAND1, 'dnn', 'dn', 'pdb'), ('XDNC', NAND2, 'D2NB', 'dn', 'pdb'),
        ('XDPO', INV2, 'D2P', 'dpn'),
        ('XDPA', NAND1, 'dpn', 'dp', 'pdb'), ('XDPC', NAND2, 'D2PB', 'dp', 'pdb'),
        ('XAG2', AND2, 'dn', 'ph2d', 'YB'), ('XAG1', AND2, 'dp', 'ph2d', 'Y'),
        ('XD2D', SD2, 'ph2d', 'ph2z'), ('XD2C', SD3, 'ph2z', 'ph2y'),
        ('XD2B', SD3, 'ph2y', 'ph2x'), ('XD2A', SD3, 'ph2x', 'ph2'),
        ('XP2O', INV2, 'P2', 'p2n'),
        ('XP2A', NAND1, 'p2n', 'ph2', 'pdb'), ('XP2C', NAND2, 'P2B', 'ph2', 'pdb'),
        ('XNR2', NOR2, 'ph2', 'clki', 'pfb'),
        ('XF2D', SD1, 'pfb', 'pfb3'), ('XF2C', SD3, 'pfb3', 'pfb2'),
        ('XF2B', SD3, 'pfb2', 'pfb1'),
        ('XCFF', DFF, ('chq', 'chqn'), 'chw', 'chqn', 'chen')]    # Q, Q_N; CLK, D, RESET_B

# Metal3 tracks of each channel, nearest the row first; nets on one track
# follow each other along x. Ports reach the left edge.
TRACKS = {
    0: [['PD', 'dany', 'dfb1', 'dfb2', 'dfb3', 'dfb', 'p1n', 'ph1x', 'ph1y', 'ph1z',
         'p1dn', 'pfb1', 'chen'],
        ['D2P', 'clkb', 'ph1d', 'chwb'],
        ['D2N', 'clki', 'ph1', 'chw'],
        ['CLK', 'chq'],
        ['pdb'],
        ['P1B', 'chqn'], ['P1'], ['P1DB'], ['P1D'],
        ['RST'], ['CIS'], ['CIX'], ['COS'], ['COX']],
    1: [['dnn', 'dpn', 'ph2d', 'ph2z', 'ph2y', 'ph2x', 'p2n', 'pfb', 'pfb3', 'pfb2', 'pfb1',
         'chqn'],
        ['dn', 'clki', 'chq', 'chen'],
        ['dp', 'ph2', 'chw'],
        ['pdb'],
        ['YB'], ['Y'],
        ['D2N'], ['D2NB'], ['D2P'], ['D2PB'], ['P2'], ['P2B']],
}
PORTS = {0: ('PD', 'CLK', 'P1B', 'P1', 'P1DB', 'P1D', 'RST', 'CIS', 'CIX', 'COS', 'COX'),
         1: ('Y', 'YB', 'D2N', 'D2NB', 'D2P', 'D2PB', 'P2', 'P2B')}
# Metal4 links between the two channels' tracks of a net: x
LINKS = {'D2P': 2.9, 'D2N': 1.5, 'pdb': 3.5, 'clki': 23.6, 'pfb1': 57.0,
         'chq': 57.7, 'chen': 62.5, 'chw': 64.0, 'chqn': 70.0}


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
        if cell in SECOND_OUT:
            nets = {OUT[cell[7:10]]: out[0], SECOND_OUT[cell]: out[1]}
        else:
            nets = {OUT[cell[7:10]]: out}
        for pin, net in zip(INPUTS.get(cell, ('A', 'B')), ins):
            nets[pin] = net
        for pin, net in nets.items():
            p = table[pin]
            vx, vy, lx = p[0], p[1], p[2] if len(p) > 2 else p[0]
            wv = t * db.DPoint(vx, vy)
            wl = (t * db.DPoint(lx, vy)).x
            pins.append((net, wv.x, wv.y, wl))
        x0 += w
    return pins, x0


def draw(ly):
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
