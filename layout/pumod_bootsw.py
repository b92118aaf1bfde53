#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# pumod_bootsw.py  hand-placed layout of the bootstrapped switch (cells/pumod_bootsw.spice)
#-------------------------------------------------------------------------------
# Run:  $PYTHON_EXE layout/pumod_bootsw.py   writes build/layout/pumod_bootsw.gds
# Use:  import pumod_bootsw; cell = pumod_bootsw.draw(layout)
#
# Floorplan, bottom to top: ptap (VSS); channel A, one Metal2 track per net of
# the NMOS sources and drains; NMOS row M8 M7 M1 M5 M4 MS with gate contacts on
# top; channel B, the gate nets of both rows; PMOS row M2 M3 M6 (gate contacts
# below) in an n-well on TOP; channel C for the PMOS sources and drains; ntap
# (TOP). Every pin drops a Metal1 line to its net's track. Nets found in more than
# one channel join on Metal3 verticals at the left. The boost capacitor sits
# right of the PMOS row: its top plate (TopMetal1) reaches a TopVia1 just off the
# MIM and a stack down to the ntap's Metal1, so that TOP stays short (its load
# and G's take the boost); its bottom plate (Metal5) comes down on Metal4 to the
# BOT track.
# Ports are labelled on their tracks' left ends (IN OUT CK CKB VDDA on Metal2,
# VSS on the ptap's Metal1).
#-------------------------------------------------------------------------------
import os
import sys

import klayout.db as db

# Layers (GDS layer, datatype) of SG13G2
L = {'Activ': (1, 0), 'GatPoly': (5, 0), 'Cont': (6, 0), 'pSD': (14, 0),
     'NWell': (31, 0), 'MIM': (36, 0),
     'M1': (8, 0), 'M2': (10, 0), 'M3': (30, 0), 'M4': (50, 0), 'M5': (67, 0),
     'TM1': (126, 0), 'TM2': (134, 0),
     'V1': (19, 0), 'V2': (29, 0), 'V3': (49, 0), 'V4': (66, 0),
     'TV1': (125, 0), 'TV2': (133, 0)}
METAL = [None, 'M1', 'M2', 'M3', 'M4', 'M5', 'TM1', 'TM2']
VIA = [None, 'V1', 'V2', 'V3', 'V4', 'TV1', 'TV2']   # VIA[i] joins METAL[i] and METAL[i+1]
# via size and the metal pad drawn round it, below and above (um)
VIA_SIZE = [None, 0.19, 0.19, 0.19, 0.19, 0.42, 0.9]
PAD = [None, 0.30, 0.38, 0.38, 0.38, 0.62, 2.0, 2.0]  # per metal: M1 area 0.09, Mn area 0.144
PAD_TOP = {5: 1.64, 6: 2.0}                           # TM1 over TopVia1, TM2 over TopVia2


def ensure_lib():
    """Registers IHP's PCell library SG13_dev when run outside KLayout."""
    if db.Library.library_by_name('SG13_dev') is None:
        k = os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2/libs.tech/klayout/python')
        sys.path += [k, os.path.join(k, 'pycell4klayout-api/source/python')]
        import sg13g2_pycell_lib  # noqa: F401


def layer(cell, name):
    return cell.layout().layer(*L[name])


def box(cell, name, x1, y1, x2, y2):
    cell.shapes(layer(cell, name)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def sq(cell, name, x, y, a):
    box(cell, name, x - a / 2, y - a / 2, x + a / 2, y + a / 2)


def hline(cell, name, x1, x2, y, w):
    box(cell, name, x1, y - w / 2, x2, y + w / 2)


def vline(cell, name, x, y1, y2, w):
    box(cell, name, x - w / 2, y1, x + w / 2, y2)


def via(cell, x, y, lo, hi):
    """Via stack from METAL[lo] up to METAL[hi] at (x, y), with pads."""
    for i in range(lo, hi):
        sq(cell, VIA[i], x, y, VIA_SIZE[i])
        sq(cell, METAL[i], x, y, PAD[i])
        sq(cell, METAL[i + 1], x, y, PAD_TOP.get(i, PAD[i + 1]))


def label(cell, name, metal, x, y):
    """A port: pin shape (datatype 2) and its text, on the metal under (x, y)."""
    ln, _ = L[metal]
    li = cell.layout().layer(ln, 2)
    cell.shapes(li).insert(db.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    cell.shapes(li).insert(db.DText(name, db.DTrans(x, y)))


def pcell(ly, name, **params):
    c = ly.create_cell(name, 'SG13_dev', params)
    if c is None:
        raise RuntimeError('PCell %s not found (library SG13_dev)' % name)
    return c


def mos(cell, kind, w, x, y, up=True):
    """One-finger 0.13u transistor, active from x and y (its bottom edge), gate
    contact above the active (up) or below it. Returns the x of the left and right
    stripes and of the gate, the y of the stripes' far edge, and the gate pad's y."""
    ly = cell.layout()
    dev = pcell(ly, kind, w='%gu' % w, l='0.13u', ng='1')
    if up:
        cell.insert(db.DCellInstArray(dev.cell_index(), db.DTrans(x, y)))
        gy = y + w + 0.36
        sd_y = y
    else:
        cell.insert(db.DCellInstArray(dev.cell_index(), db.DTrans(db.DTrans.M0, x, y + w)))
        gy = y - 0.36
        sd_y = y + w
    gx = x + 0.405
    # poly pad, contact, Metal1 pad
    sq(cell, 'GatPoly', gx, gy, 0.32)
    vline(cell, 'GatPoly', gx, gy, y + w / 2, 0.13)
    sq(cell, 'Cont', gx, gy, 0.16)
    sq(cell, 'M1', gx, gy, 0.30)
    return {'s': x + 0.15, 'd': x + 0.66, 'g': gx, 'sd_y': sd_y, 'gy': gy}


def tap(cell, x1, x2, y, p):
    """Substrate (p) or well (n) tap, 0.3 um tall, centred on y, contacts every 0.36 um."""
    box(cell, 'Activ', x1, y - 0.15, x2, y + 0.15)
    box(cell, 'M1', x1, y - 0.15, x2, y + 0.15)
    n = int((x2 - x1 - 0.14) / 0.36)
    x0 = (x1 + x2) / 2 - (n - 1) * 0.36 / 2
    for i in range(n):
        sq(cell, 'Cont', x0 + i * 0.36, y, 0.16)
    if p:
        box(cell, 'pSD', x1 - 0.1, y - 0.25, x2 + 0.1, y + 0.25)


def drop(cell, x, y_pin, y_track):
    """Metal1 line from a pin to its track, and a Via1 onto the Metal2 track."""
    vline(cell, 'M1', x, y_pin, y_track, 0.16)
    via(cell, x, y_track, 1, 2)


class Tracks:
    """Metal2 tracks, one per net of a channel; each spans the x of its pins."""

    def __init__(self, cell):
        self.cell, self.y, self.xs = cell, {}, {}

    def add(self, net, y):
        self.y[net], self.xs[net] = y, []

    def pin(self, net, x, y_pin):
        drop(self.cell, x, y_pin, self.y[net])
        self.xs[net].append(x)

    def reach(self, net, x):
        self.xs[net].append(x)

    def draw(self):
        for net, xs in self.xs.items():
            x1, x2 = min(xs) - 0.2, max(xs) + 0.2
            if x2 - x1 < 0.6:                  # Metal2 area 0.144 um2
                x2 = x1 + 0.6
            hline(self.cell, 'M2', x1, x2, self.y[net], 0.3)


def draw(layout):
    ensure_lib()
    c = layout.create_cell('pumod_bootsw')

    # NMOS row (bulk VSS): name -> (x, W); stripes (left, right) and gate nets
    nmos = {'M8': (0.0, 1.0, 'VSS', 'GM', 'CKB'),
            'M7': (2.0, 1.0, 'GM', 'G', 'VDDA'),
            'M1': (4.0, 1.0, 'VSS', 'BOT', 'CKB'),
            'M5': (6.0, 1.0, 'BOT', 'P', 'CK'),
            'M4': (8.0, 1.0, 'IN', 'BOT', 'G'),
            'MS': (10.0, 2.0, 'IN', 'OUT', 'G')}     # switch, 2u
    # PMOS row, n-well on TOP; offset by half a pitch from the NMOS gates
    pmos = {'M2': (1.0, 1.0, 'VDDA', 'TOP', 'G'),
            'M3': (3.0, 1.0, 'TOP', 'G', 'P'),
            'M6': (5.0, 0.5, 'TOP', 'P', 'G')}       # 0.5u

    y_ptap, y_pmos, y_ntap = -5.2, 7.0, 10.9
    chA, chB, chC = Tracks(c), Tracks(c), Tracks(c)
    # P keeps the input off the output: P and G are steady while the switch holds
    for i, net in enumerate(['GM', 'G', 'BOT', 'IN', 'P', 'OUT']):
        chA.add(net, -0.8 - 0.7 * i)
    for i, net in enumerate(['G', 'CKB', 'CK', 'VDDA', 'P']):
        chB.add(net, 3.0 + 0.7 * i)
    for i, net in enumerate(['G', 'VDDA', 'P']):     # VDDA keeps G off P
        chC.add(net, 8.6 + 0.7 * i)

    for name, (x, w, a, b, g) in nmos.items():
        p = mos(c, 'nmos', w, x, 0.0, up=True)
        for xs, net in ((p['s'], a), (p['d'], b)):
            if net == 'VSS':
                vline(c, 'M1', xs, y_ptap, 0.0, 0.16)
            else:
                chA.pin(net, xs, 0.0)
        chB.pin(g, p['g'], p['gy'])
    for name, (x, w, a, b, g) in pmos.items():
        p = mos(c, 'pmos', w, x, y_pmos, up=False)
        for xs, net in ((p['s'], a), (p['d'], b)):
            if net == 'TOP':
                vline(c, 'M1', xs, y_pmos + w, y_ntap, 0.16)
            else:
                chC.pin(net, xs, y_pmos + w)
        chB.pin(g, p['g'], p['gy'])

    # taps: VSS under the NMOS row, TOP over the PMOS row in one n-well
    tap(c, -2.9, 11.2, y_ptap, p=True)
    tap(c, 0.8, 6.2, y_ntap, p=False)
    box(c, 'NWell', 0.4, y_pmos - 0.45, 6.6, y_ntap + 0.5)

    # joins on Metal3 at the left: G and P in all three channels, VDDA in B and C
    for net, xj, chans in (('G', -1.0, (chA, chB, chC)), ('VDDA', -1.6, (chB, chC)),
                           ('P', -2.2, (chA, chB, chC))):
        ys = [ch.y[net] for ch in chans]
        vline(c, 'M3', xj, min(ys), max(ys), 0.3)
        for ch in chans:
            ch.reach(net, xj)
            via(c, xj, ch.y[net], 2, 3)
    # ports at the left end of their tracks
    for net, ch in (('IN', chA), ('OUT', chA), ('CK', chB), ('CKB', chB)):
        ch.reach(net, -2.8)
    chB.reach('VDDA', -2.8)

    # boost capacitor, 11.5u x 11.5u (200 fF), right of the PMOS row: MIM from (9, 6.5)
    xc, yc = 9.0, 6.5
    cb = pcell(layout, 'cmim', w='11.5u', l='11.5u')
    c.insert(db.DCellInstArray(cb.cell_index(), db.DTrans(xc, yc)))
    # TOP, the node whose load takes boost from G: the plate's TopMetal1 reaches
    # left to a TopVia1 just off the MIM, stacked down onto the ntap's Metal1
    xt = xc - 1.7
    box(c, 'TM1', xt - 0.82, y_ntap - 0.82, xc + 1.0, y_ntap + 0.82)
    via(c, xt, y_ntap, 1, 6)
    hline(c, 'M1', 6.0, xt, y_ntap, 0.3)
    # BOT: a Metal5 tab under the plate, down on Metal4 to the BOT track
    yb, xb = chA.y['BOT'], xc + 3.9
    box(c, 'M5', xb - 0.4, yc - 1.5, xb + 0.4, yc - 0.5)
    via(c, xb, yc - 1.2, 4, 5)
    vline(c, 'M4', xb, yb, yc - 1.2, 0.4)
    via(c, xb, yb, 2, 4)
    chA.reach('BOT', xb)

    for ch in (chA, chB, chC):
        ch.draw()

    for net, ch in (('IN', chA), ('OUT', chA), ('CK', chB), ('CKB', chB), ('VDDA', chB)):
        label(c, net, 'M2', -2.7, ch.y[net])
    label(c, 'VSS', 'M1', -2.7, y_ptap)
    return c


if __name__ == '__main__':
    ly = db.Layout()
    ly.technology_name = 'sg13g2'
    top = draw(ly)
    os.makedirs('build/layout', exist_ok=True)
    ly.write('build/layout/pumod_bootsw.gds')
    print('build/layout/pumod_bootsw.gds', top.dbbox())
