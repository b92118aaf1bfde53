#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# pumod_ota.py  hand-placed layout of the OTA (cells/pumod_ota.spice)
#-------------------------------------------------------------------------------
# Run:  $PYTHON_EXE layout/pumod_ota.py      writes build/layout/pumod_ota.gds
# Use:  import pumod_ota; cell = pumod_ota.draw(layout)
#
# Floorplan, bottom to top: booster caps; NMOS bias row; PMOS bias and PD row;
# PMOS mirrors with the tail; the input chopper; the input pair (two rows,
# AABB/BBAA, common centroid, one dummy at each end, own n-well on TAIL);
# folding sinks with the output chopper at both ends; NMOS cascodes with the
# boosters' NMOS mirrors at both ends; PMOS cascodes; top sources with the CMC
# and VBPN clamps (XMP3, XMP4), which keeps CMC off the lower rows; CMFB
# switches (PMOS, NMOS); CMFB capacitors, the two sense capacitors with mirrored
# leads. Each half of the amplifier sits mirrored about x = 0.
#
# Wiring: every transistor has its gates strapped in poly under a Metal1 bar above
# the active, and every source/drain stripe reaches the channel above (drains) or
# below (sources) on a Metal2 stub. Each channel holds one Metal3 track per net;
# a net found in more than one channel, and every port, has a vertical Metal4
# trunk over the rows near its pins (the two halves' trunks on mirrored columns;
# CMC on the centre line; no trunk on the columns next to OUTP's and OUTN's);
# VDDA and VSS run on Metal4 at both sides, full height. Within each channel the
# tracks are ordered so that the two halves' nets, OUTP and OUTN above all, have
# alike neighbours, and no clock runs beside OUTP, OUTN or CMC (_balance). Taps: an ntap ring round every
# PMOS row, a ptap ring round every NMOS row. Capacitor plates come down on Metal4.
# Ports: the Metal4 trunks, pin shape and label on 50/2 (text also on 50/25).
# Metal5 is free outside the capacitor rows, so the level above lands on a port
# with a Via4 from Metal5. The ports' columns are fixed (PORT_X) where the
# integrator expects them.
#-------------------------------------------------------------------------------
import os
import random
import sys

import klayout.db as db

#-------------------------------------------------------------------------------
# Device table: schematic name -> (kind, W um, L um, fingers, D, G, S)
# kind n/p: sg13_lv_nmos/pmos (bulk VSS, or VDDA except the input pair on TAIL)
# kind c: cap_cmim (w, l, top plate, bottom plate); kind r: rppd (w, l, a, b)
#-------------------------------------------------------------------------------
DEV = {
    # PD inverter
    'XMI1':  ('p', 0.6, 0.5, 1, 'PDB', 'PD', 'VDDA'),
    'XMI2':  ('n', 0.3, 0.5, 1, 'PDB', 'PD', 'VSS'),
    # bias input, tail
    'XMIB':  ('p', 5, 1, 1, 'IB', 'IB', 'VDDA'),
    'XMT':   ('p', 25, 1, 5, 'TAIL', 'IB', 'VDDA'),
    # input chopper
    'XMIS1': ('n', 4, 0.13, 1, 'G1', 'CIS', 'INP'),
    'XMIS2': ('n', 4, 0.13, 1, 'G2', 'CIS', 'INN'),
    'XMIX1': ('n', 4, 0.13, 1, 'G2', 'CIX', 'INP'),
    'XMIX2': ('n', 4, 0.13, 1, 'G1', 'CIX', 'INN'),
    # input pair: drawn by pair_row(), listed for the count
    'XM1':   ('p', 60, 0.3, 4, 'FN', 'G1', 'TAIL'),
    'XM2':   ('p', 60, 0.3, 4, 'FP', 'G2', 'TAIL'),
    # folding sinks, output chopper, NMOS cascodes
    'XM3':   ('n', 50, 1, 10, 'FN', 'VBN', 'VSS'),
    'XM4':   ('n', 50, 1, 10, 'FP', 'VBN', 'VSS'),
    'XMOS1': ('n', 10, 0.13, 2, 'CN', 'COS', 'FN'),
    'XMOS2': ('n', 10, 0.13, 2, 'CP', 'COS', 'FP'),
    'XMOX1': ('n', 10, 0.13, 2, 'CP', 'COX', 'FN'),
    'XMOX2': ('n', 10, 0.13, 2, 'CN', 'COX', 'FP'),
    'XM5':   ('n', 40, 0.5, 4, 'OUTN', 'GBN', 'CN'),
    'XM6':   ('n', 40, 0.5, 4, 'OUTP', 'GBP', 'CP'),
    # boosters of the NMOS cascodes
    'XMA1':  ('p', 8, 0.5, 2, 'GBN', 'CN', 'SA'),
    'XMA2':  ('p', 8, 0.5, 2, 'DA', 'NR', 'SA'),
    'XMA3':  ('n', 8, 4, 1, 'GBN', 'DA', 'VSS'),
    'XMA4':  ('n', 8, 4, 1, 'DA', 'DA', 'VSS'),
    'XMAT':  ('p', 2.5, 1, 1, 'SA1', 'IB', 'VDDA'),
    'XMKA':  ('p', 2, 0.13, 1, 'SA', 'PD', 'SA1'),
    'XCA':   ('c', 11.5, 11.5, 'GBN', 'VSS'),
    'XMD1':  ('p', 8, 0.5, 2, 'GBP', 'CP', 'SB'),
    'XMD2':  ('p', 8, 0.5, 2, 'DB', 'NR', 'SB'),
    'XMD3':  ('n', 8, 4, 1, 'GBP', 'DB', 'VSS'),
    'XMD4':  ('n', 8, 4, 1, 'DB', 'DB', 'VSS'),
    'XMDT':  ('p', 2.5, 1, 1, 'SB1', 'IB', 'VDDA'),
    'XMKD':  ('p', 2, 0.13, 1, 'SB', 'PD', 'SB1'),
    'XCD':   ('c', 11.5, 11.5, 'GBP', 'VSS'),
    # PMOS cascodes, top sources
    'XM7':   ('p', 100, 0.5, 8, 'OUTN', 'VCP', 'TN'),
    'XM8':   ('p', 100, 0.5, 8, 'OUTP', 'VCP', 'TP'),
    'XM9':   ('p', 50, 1, 4, 'TN', 'CMC', 'VDDA'),
    'XM10':  ('p', 50, 1, 4, 'TP', 'CMC', 'VDDA'),
    # sink reference
    'XMRB':  ('p', 5, 1, 1, 'NB1', 'IB', 'VDDA'),
    'XMKR':  ('p', 2, 0.13, 1, 'VBN', 'PD', 'NB1'),
    'XMRC':  ('n', 10, 0.5, 2, 'VBN', 'VCN', 'NR'),
    'XMR':   ('n', 10, 1, 2, 'NR', 'VBN', 'VSS'),
    # NMOS cascode bias
    'XMB2':  ('p', 2.5, 1, 1, 'NB2', 'IB', 'VDDA'),
    'XMKC':  ('p', 2, 0.13, 1, 'VCN', 'PD', 'NB2'),
    'XMCN':  ('n', 5, 0.5, 1, 'VCN', 'VCN', 'NX'),
    'XRCN':  ('r', 0.5, 64, 'NX', 'VSS'),
    # PMOS cascode bias
    'XMN1':  ('n', 5, 1, 1, 'NP1', 'VBN', 'VSS'),
    'XMN2':  ('n', 5, 1, 1, 'NP2', 'VCN', 'NP1'),
    'XMKP':  ('n', 2, 0.13, 1, 'VCP', 'PDB', 'NP2'),
    'XMCP':  ('p', 20, 0.5, 2, 'VCP', 'VCP', 'PX'),
    'XRCP':  ('r', 0.5, 64, 'VDDA', 'PX'),
    # replica of a top source
    'XMQN1': ('n', 5, 1, 1, 'NQ1', 'VBN', 'VSS'),
    'XMQN2': ('n', 5, 1, 1, 'NQ2', 'VCN', 'NQ1'),
    'XMKQ':  ('n', 2, 0.13, 1, 'VBPN', 'PDB', 'NQ2'),
    'XMQC':  ('p', 20, 0.5, 2, 'VBPN', 'VCP', 'TQ'),
    'XMQ':   ('p', 10, 1, 2, 'TQ', 'VBPN', 'VDDA'),
    # power-down clamps
    'XMP1':  ('p', 0.5, 0.5, 1, 'IB', 'PDB', 'VDDA'),
    'XMP2':  ('p', 0.5, 0.5, 1, 'VCP', 'PDB', 'VDDA'),
    'XMP3':  ('p', 0.5, 0.5, 1, 'CMC', 'PDB', 'VDDA'),
    'XMP4':  ('p', 0.5, 0.5, 1, 'VBPN', 'PDB', 'VDDA'),
    'XMP5':  ('n', 0.5, 0.5, 1, 'VBN', 'PD', 'VSS'),
    'XMP6':  ('n', 0.5, 0.5, 1, 'VCN', 'PD', 'VSS'),
    'XMP7':  ('n', 0.5, 0.5, 1, 'GBN', 'PD', 'VSS'),
    'XMP8':  ('n', 0.5, 0.5, 1, 'GBP', 'PD', 'VSS'),
    # CMFB: sense caps, output clamps
    'XCCP':  ('c', 5.16, 5.16, 'CMC', 'OUTP'),
    'XCCN':  ('c', 5.16, 5.16, 'CMC', 'OUTN'),
    'XMZP':  ('n', 0.5, 0.13, 1, 'OUTP', 'PD', 'VSS'),
    'XMZN':  ('n', 0.5, 0.13, 1, 'OUTN', 'PD', 'VSS'),
}

# One CMFB bank (pumod_ota_bank); S SB R RB are P1 P1B P2 P2B in bank A and
# P2 P2B P1 P1B in bank B. Internal nets get the bank's letter in front.
BANK = {
    'C1':  ('c', 6.32, 6.32, 'CA', 'AP1'),
    'C2':  ('c', 6.32, 6.32, 'CA', 'AP2'),
    'C3':  ('c', 6.32, 6.32, 'CA', 'AN1'),
    'C4':  ('c', 6.32, 6.32, 'CA', 'AN2'),
    'S1N': ('n', 0.5, 0.13, 1, 'AP1', 'S', 'OUTP'),
    'S1P': ('p', 1, 0.13, 1, 'AP1', 'SB', 'OUTP'),
    'S2N': ('n', 0.5, 0.13, 1, 'AP2', 'S', 'OUTP'),
    'S2P': ('p', 1, 0.13, 1, 'AP2', 'SB', 'OUTP'),
    'S3N': ('n', 0.5, 0.13, 1, 'AN1', 'S', 'OUTN'),
    'S3P': ('p', 1, 0.13, 1, 'AN1', 'SB', 'OUTN'),
    'S4N': ('n', 0.5, 0.13, 1, 'AN2', 'S', 'OUTN'),
    'S4P': ('p', 1, 0.13, 1, 'AN2', 'SB', 'OUTN'),
    'S5N': ('n', 0.5, 0.13, 1, 'CA', 'S', 'CMC'),
    'S5P': ('p', 1, 0.13, 1, 'CA', 'SB', 'CMC'),
    'R1':  ('p', 1, 0.13, 1, 'AP1', 'RB', 'VREFP'),
    'R2':  ('n', 0.5, 0.13, 1, 'AP2', 'R', 'VREFN'),
    'R3':  ('p', 1, 0.13, 1, 'AN1', 'RB', 'VREFP'),
    'R4':  ('n', 0.5, 0.13, 1, 'AN2', 'R', 'VREFN'),
    'R5N': ('n', 0.5, 0.13, 1, 'CA', 'R', 'VBPN'),
    'R5P': ('p', 1, 0.13, 1, 'CA', 'RB', 'VBPN'),
}
BANKS = {'A': {'S': 'P1', 'SB': 'P1B', 'R': 'P2', 'RB': 'P2B'},
         'B': {'S': 'P2', 'SB': 'P2B', 'R': 'P1', 'RB': 'P1B'}}
GLOBAL = {'VDDA', 'VSS', 'OUTP', 'OUTN', 'CMC', 'VBPN', 'VREFP', 'VREFN'}
for _b, _map in BANKS.items():
    for _n, _d in BANK.items():
        _nets = [_map.get(x, x if x in GLOBAL else _b + x)
                 for x in (_d[3:] if _d[0] == 'c' else _d[4:])]
        DEV[_b + _n] = _d[:3] + tuple(_nets) if _d[0] == 'c' else _d[:4] + tuple(_nets)

# nets of the two halves, whose trunks are placed mirrored about x = 0
MIRROR = {'OUTP': 'OUTN', 'FN': 'FP', 'CN': 'CP', 'G1': 'G2', 'GBN': 'GBP', 'TN': 'TP', 'DA': 'DB', 'SA': 'SB',
          'SA1': 'SB1'}
MIRROR.update({v: k for k, v in list(MIRROR.items())})

# trunk on the centre line: the sense node sees both halves alike
CENTRE = {'CMC'}
# trunks with no other trunk on the next column either side, over their span
GUARD = {'OUTP', 'OUTN'}

# ports' trunks where the integrator above expects them (um), placed first
PORT_X = {'OUTN': -5.6, 'OUTP': 5.6, 'PD': 3.5, 'IB': -11.9, 'INP': -9.8, 'INN': -8.4,
          'P1': -2.1, 'P1B': -1.4, 'P2': 2.8, 'P2B': 3.5, 'VREFN': 8.4, 'VREFP': 4.2}

PORTS = 'VDDA VSS PD IB INP INN OUTP OUTN P1 P1B P2 P2B VREFP VREFN CIS CIX COS COX'.split()

# Input pair: fingers of one row, A = XM1 (INP, FN), B = XM2 (INN, FP); 'D' dummy
# Two rows of AABB over BBAA: a cross-coupled quad of finger pairs, each pair on
# a shared drain, so both rows together are common-centroid in x and in y.
PAIR_ROWS = ['D' + 'AABB' + 'D', 'D' + 'BBAA' + 'D']

# capacitors drawn mirrored left to right: the two sense capacitors' leads
# mirror each other about x = 0
FLIPX = {'XCCP'}

_bA = ['A' + n for n in ('S1P', 'S2P', 'R1', 'S5P', 'R5P', 'R3', 'S3P', 'S4P')]
# bank B is bank A mirrored with its OUTP and OUTN sides exchanged
_bB = ['B' + n for n in ('S2P', 'S1P', 'R1', 'R5P', 'S5P', 'R3', 'S4P', 'S3P')]
# Rows, bottom to top: (kind, devices). kind n/p: transistor row with its ring;
# pair0/pair1: input pair rows; capu/capd: capacitors with plates led up/down.
ROWS = [
    ('capu', ['XCA', 'XCD']),
    ('n', ['XRCN', 'XMCN', 'XMN1', 'XMN2', 'XMKP', 'XMI2', 'XMP5',
           'XMP6', 'XMKQ', 'XMQN2', 'XMQN1', 'XRCP']),
    ('p', ['XMI1', 'XMP1', 'XMKA', 'XMA1', 'XMA2', 'XMKR', 'XMKC',
           'XMD2', 'XMD1', 'XMKD', 'XMP2']),
    ('p', ['XMAT', 'XMRB', 'XMIB', 'XMT', 'XMB2', 'XMDT']),
    ('n', ['XMIX2', 'XMIS1', 'XMIS2', 'XMIX1']),
    ('pair0', []),
    ('pair1', []),
    ('n', ['XMOX1', 'XMOS1', 'XM3', 'XMR', 'XM4', 'XMOS2', 'XMOX2']),
    ('n', ['XMA4', 'XMA3', 'XMP7', 'XMZN', 'XM5', 'XMRC', 'XM6', 'XMZP',
           'XMP8', 'XMD3', 'XMD4']),
    ('p', ['XM7', 'XMCP', 'XMQC', 'XM8']),
    ('p', ['XM9', 'XMP3', 'XMQ', 'XMP4', 'XM10']),     # CMC and VBPN clamps beside their nets
    ('p', _bA + _bB),
    ('n', ['AS1N', 'AS2N', 'AR2', 'AS5N', 'AR5N', 'AR4', 'AS3N', 'AS4N',
           'BS2N', 'BS1N', 'BR2', 'BR5N', 'BS5N', 'BR4', 'BS4N', 'BS3N']),
    ('capd', ['XCCN', 'AC1', 'AC2', 'AC3', 'AC4', 'XCCP']),
    ('capd', ['BC1', 'BC2', 'BC3', 'BC4']),
]

#-------------------------------------------------------------------------------
# Layers and rules (um)
#-------------------------------------------------------------------------------
L = {'Activ': (1, 0), 'GatPoly': (5, 0), 'Cont': (6, 0), 'pSD': (14, 0),
     'Metal1': (8, 0), 'Via1': (19, 0), 'Metal2': (10, 0), 'Via2': (29, 0),
     'Metal3': (30, 0), 'Via3': (49, 0), 'Metal4': (50, 0), 'Metal4pin': (50, 2),
     'Metal4txt': (50, 25), 'Via4': (66, 0), 'Metal5': (67, 0), 'NWell': (31, 0),
     'TopVia1': (125, 0), 'TopMetal1': (126, 0), 'EXTBlock': (111, 0), 'SalBlock': (28, 0)}
GAP = 1.2       # active to active between devices of a row
RING_IN = 0.5   # device extent to tap ring
RING_W = 0.4    # tap ring width
TRK = 0.6       # Metal3 track pitch (0.3 wide)
CH_MIN = 2.8    # channel height; keeps 1.8 um of p-well between the TAIL and VDDA wells
COL = 0.7       # Metal4 trunk pitch (0.3 wide)
STUB_SP = 0.41  # centre distance under which two 0.2 um Metal2 stubs touch

#-------------------------------------------------------------------------------
# Drawing helpers
#-------------------------------------------------------------------------------
def _g(v):
    return int(round(v * 1000.0))


class Dev:
    """One placed unit: shapes, PCell instances and pins in local um."""
    def __init__(self, name):
        self.name = name
        self.shapes = []   # (layer, x0, y0, x1, y1)
        self.insts = []    # (cell, dx, dy)
        self.pins = []     # (net, x, y, +1 up / -1 down, 'M2' or 'M4')
        self.box = None    # extent for placement (x0, y0, x1, y1)

    def rect(self, layer, x0, y0, x1, y1):
        self.shapes.append((layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def via1(self, x, y):
        self.rect('Via1', x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def _pcell(ly, name, params):
    c = ly.create_cell(name, 'SG13_dev', params)
    if c is None:
        raise RuntimeError('PCell %s %s not made: is SG13_dev loaded?' % (name, params))
    return c


def _region(ly, cell, layer):
    return db.Region(cell.begin_shapes_rec(ly.layer(*L[layer])))


def mos(ly, name, kind, w, l, ng, stripes, gates, top, bot=None):
    """A transistor of ng fingers. stripes: net of each S/D stripe (ng+1);
    gates: net of each finger; top/bot: gate nets strapped above/below.
    A stripe whose net is stripes[0] is led down, others up; a finger whose
    net is neither top nor bot is a dummy tied to its outer stripe."""
    d = Dev(name)
    wf = w / ng
    pc = _pcell(ly, 'pmos' if kind == 'p' else 'nmos',
                {'w': '%gu' % w, 'l': '%gu' % l, 'ng': ng})
    d.insts.append(pc)
    act = _region(ly, pc, 'Activ').merged().bbox()
    assert abs(act.height() - _g(wf)) <= 1, (name, act, wf)
    conts = _region(ly, pc, 'Cont').merged()
    sx = sorted({round((b.left + b.right) / 2000.0, 3) for b in (p.bbox() for p in conts.each())})
    polys = _region(ly, pc, 'GatPoly').merged()
    gx = sorted(round((p.bbox().left + p.bbox().right) / 2000.0, 3) for p in polys.each())
    assert len(sx) == ng + 1 and len(gx) == ng, (name, sx, gx)
    down = stripes[0]
    dirs = [-1 if n == down else 1 for n in stripes]
    for x, n, s in zip(sx, stripes, dirs):
        y = 0.15 if s < 0 else wf - 0.15
        # a narrow finger's pad reaches below the active for Metal1 area (M1.d)
        d.rect('Metal1', x - 0.105, y - 0.145 if wf >= 0.45 else -0.15, x + 0.105, y + 0.145)
        d.via1(x, y)
        d.pins.append((n, x, y, s, 'M2'))
    for net, side in ((top, 1), (bot, -1)):
        if net is None:
            continue
        ks = [k for k in range(ng) if gates[k] == net]
        if not ks:
            continue
        # top bar at least 0.52 up, so that its stub clears a source stub of a 0.3 um finger
        yb = max(wf + 0.18, 0.52) if side > 0 else -0.48
        yc = yb + 0.15
        # poly bars over each run of fingers of this net
        run = [ks[0]]
        for k in ks[1:] + [None]:
            if k is not None and k == run[-1] + 1:
                run.append(k)
                continue
            d.rect('GatPoly', gx[run[0]] - 0.15, min(yb, wf + 0.18) if side > 0 else yb,
                   gx[run[-1]] + 0.15, yb + 0.30)
            run = [k]
        for k in ks:
            d.rect('Cont', gx[k] - 0.08, yc - 0.08, gx[k] + 0.08, yc + 0.08)
        # via over a stripe that is led the other way, near the middle
        cand = [x for x, s in zip(sx, dirs) if s != side and
                min(gx[ks[0]], gx[ks[-1]]) - 0.7 <= x <= max(gx[ks[0]], gx[ks[-1]]) + 0.7]
        mid = (gx[ks[0]] + gx[ks[-1]]) / 2
        if not cand:
            # a long single gate has no such stripe near it: the via sits on the
            # gate's middle, at least l/2 clear of both stripes' stubs
            assert l >= 2 * STUB_SP, (name, l)
            cand = [gx[k] for k in ks]
        vx = min(cand, key=lambda x: (abs(x - mid), x))
        x0 = min(gx[ks[0]] - 0.13, vx - 0.15)
        x1 = max(gx[ks[-1]] + 0.13, vx + 0.15)
        if x1 - x0 < 0.36:      # Metal1 area (M1.d)
            x0, x1 = vx - 0.18, vx + 0.18
        d.rect('Metal1', x0, yc - 0.13, x1, yc + 0.13)
        d.via1(vx, yc)
        d.pins.append((net, vx, yc, side, 'M2'))
    for k in range(ng):
        if gates[k] in (top, bot):
            continue
        e = 0 if k == 0 else ng          # dummy: gate to its outer stripe
        assert gates[k] == stripes[e] == stripes[e + (1 if e == 0 else -1)], name
        yb = wf + 0.18
        d.rect('GatPoly', gx[k] - 0.15, yb, gx[k] + 0.15, yb + 0.30)
        d.rect('Cont', gx[k] - 0.08, yb + 0.07, gx[k] + 0.08, yb + 0.23)
        d.rect('Metal1', sx[e] - 0.08, wf - 0.1, sx[e] + 0.08, yb + 0.28)
        d.rect('Metal1', min(sx[e], gx[k]) - 0.13, yb + 0.02, max(sx[e], gx[k]) + 0.13, yb + 0.28)
    bb = pc.bbox()
    d.box = (min(bb.left / 1000.0, -0.3), -0.48, max(bb.right / 1000.0, act.right / 1000.0 + 0.3),
             max(wf + 0.18, 0.52) + 0.30)
    return d


def simple_mos(ly, name):
    kind, w, l, ng, dn, gn, sn = DEV[name]
    stripes = [sn if i % 2 == 0 else dn for i in range(ng + 1)]
    if dn == sn:
        raise ValueError(name)
    return mos(ly, name, kind, w, l, ng, stripes, [gn] * ng, gn)


def pair_row(ly, idx):
    pat = PAIR_ROWS[idx]
    ng = len(pat)
    net_d = {'A': 'FN', 'B': 'FP'}
    net_g = {'A': 'G1', 'B': 'G2', 'D': 'TAIL'}
    stripes = []
    for i in range(ng + 1):
        left = pat[i - 1] if i > 0 else 'D'
        right = pat[i] if i < ng else 'D'
        # a drain lies between two fingers of one device that start a pair
        if left == right and left != 'D' and (pat[:i].count(left) % 2 == 1):
            stripes.append(net_d[left])
        else:
            stripes.append('TAIL')
    stripes[0] = 'TAIL'
    gates = [net_g[c] for c in pat]
    wf = DEV['XM1'][1] / DEV['XM1'][3]
    top, bot = ('G1', 'G2') if idx == 0 else ('G2', 'G1')
    return mos(ly, 'PAIR%d' % idx, 'p', wf * ng, DEV['XM1'][2], ng, stripes, gates, top, bot)


def cap(ly, name, up, flipx=False):
    """A MIM with its plates led to pins below (or above, up): the bottom plate at
    the left, the top plate at the right, or the other way round with flipx."""
    _, w, l, top, bot = DEV[name]
    d = Dev(name)
    pc = _pcell(ly, 'cmim', {'w': '%gu' % w, 'l': '%gu' % l})
    d.insts.append(pc)
    s = w
    sh = []
    sh.append(('Metal5', 0.3, -2.0, 1.3, -0.5))                     # bottom plate lead
    sh.append(('Via4', 0.705, -1.695, 0.895, -1.505))
    sh.append(('Metal4', 0.65, -1.75, 0.95, -1.45))
    sh.append(('TopMetal1', s - 2.3, -4.2, s - 0.4, 0.5))             # top plate lead
    sh.append(('Metal5', s - 2.1, -4.0, s - 0.6, -2.8))
    sh.append(('TopVia1', s - 1.56, -3.61, s - 1.14, -3.19))
    sh.append(('Via4', s - 1.895, -3.495, s - 1.705, -3.305))
    sh.append(('Metal4', s - 1.95, -3.55, s - 1.65, -3.25))
    pins = [(bot, 0.8, -1.6), (top, s - 1.8, -3.4)]
    if flipx:   # mirror about the plate's vertical centre line (the cmim is symmetric)
        sh = [(ly_, s - x1, y0, s - x0, y1) for ly_, x0, y0, x1, y1 in sh]
        pins = [(n, s - x, y) for n, x, y in pins]
    if up:   # mirror about the plate's centre line
        sh = [(ly_, x0, s - y1, x1, s - y0) for ly_, x0, y0, x1, y1 in sh]
        pins = [(n, x, s - y) for n, x, y in pins]
        d.flip = s
    else:
        d.flip = None
    for r in sh:
        d.rect(*r)
    for n, x, y in pins:
        d.pins.append((n, x, y, 1 if up else -1, 'M4'))
    d.box = (-0.6, -4.2 if not up else -0.6, s + 0.6, s + 0.6 if not up else s + 4.2)
    return d


def res(ly, name):
    _, w, l, a, b = DEV[name]
    nseg = 8
    d = Dev(name)
    pc = _pcell(ly, 'rppd', {'w': '%gu' % w, 'l': '%gu' % (l / nseg), 'Calculate': 'R',
                             'NumberOfSegments': nseg, 'SegmentConnection': 'Serial',
                             'SegmentSpacing': '1u'})
    d.insts.append(pc)
    pads = [p.bbox() for p in _region(ly, pc, 'Metal1').merged().each()
            if p.bbox().top < 0 and p.bbox().width() < _g(w)]
    pads.sort(key=lambda b: b.left)
    assert len(pads) == 2, (name, pads)
    for n, bx in zip((a, b), pads):
        x = (bx.left + bx.right) / 2000.0
        y = (bx.bottom + bx.top) / 2000.0
        d.via1(x, y)
        d.pins.append((n, x, y, -1, 'M2'))
    # the segments' implant and blocking layers drawn as one piece (pSD.b, EXTB.b, Sal.b)
    for lay, num in (('pSD', (14, 0)), ('EXTBlock', (111, 0)), ('SalBlock', (28, 0))):
        b = db.Region(pc.begin_shapes_rec(ly.layer(*num))).bbox()
        d.rect(lay, b.left / 1000.0, b.bottom / 1000.0, b.right / 1000.0, b.top / 1000.0)
    bb = pc.bbox()
    d.box = (bb.left / 1000.0, bb.bottom / 1000.0, bb.right / 1000.0, bb.top / 1000.0)
    return d


#-------------------------------------------------------------------------------
# Track order: the two halves' nets see alike neighbours
#-------------------------------------------------------------------------------
# Nets at a fixed potential while the OTA runs: as neighbours they are all one
QUIET = {'VDDA', 'VSS', 'VBPN', 'VREFP', 'VREFN', 'VCP', 'VCN', 'VBN', 'PD', 'PDB',
         'NR', 'PX', 'TQ', 'IB', 'NB1', 'NB2', 'NP1', 'NP2', 'NQ1', 'NQ2', 'NX'}
# the chop gates serve both halves alike, so each is its own mirror image
CLOCKS = {'P1': 'P2', 'P2': 'P1', 'P1B': 'P2B', 'P2B': 'P1B',
          'CIS': 'CIS', 'CIX': 'CIX', 'COS': 'COS', 'COX': 'COX'}


def _mirror(n):
    """The net that n's mirror image about x = 0 carries."""
    if n in MIRROR:
        return MIRROR[n]
    if n in CLOCKS:
        return CLOCKS[n]
    if n[:1] in ('A', 'B') and n[1:] in ('CA', 'AP1', 'AP2', 'AN1', 'AN2'):
        o = 'B' if n[0] == 'A' else 'A'
        r = n[1:]
        return o + ({'AP': 'AN', 'AN': 'AP'}.get(r[:2], r[:2]) + r[2:])
    return n


def _balance(order, pins, after):
    """Reorder a channel's tracks, within the stub constraints (after), so that
    each mirrored pair of nets has alike neighbours over alike lengths; OUTP and
    OUTN count ten times. Neighbours one track away count fully, two away a quarter;
    a channel's edge counts as a neighbour of its own kind. A pair side by side
    costs twice its common length, a clock beside OUTP, OUTN or CMC much more."""
    ext = {}
    for p in pins:
        lo, hi = ext.get(p[0], (p[1], p[1]))
        ext[p[0]] = (min(lo, p[1]), max(hi, p[1]))
    nets = set(order)
    pairs = [(a, _mirror(a)) for a in order if _mirror(a) in nets and a < _mirror(a)]
    if not pairs:
        return order

    def cls(n):
        return 'G' if n in QUIET else n

    def ov(a, b):
        return max(0.0, min(ext[a][1], ext[b][1]) - max(ext[a][0], ext[b][0]) + 0.4)

    for n, x in list(PORT_X.items()) + [(n, 0.0) for n in CENTRE]:
        if n in ext:          # the track runs on to its trunk
            ext[n] = (min(ext[n][0], x), max(ext[n][1], x))
    ext['|'] = (-1e3, 1e3)

    def cost(o):
        o = ['|'] + o + ['|']       # the channel's edges: the rows' metal
        pos = {n: i for i, n in enumerate(o)}
        c = 0.0
        for a, b in pairs:
            wgt = 10.0 if a in GUARD else 1.0
            ca, cb = {}, {}
            for d, w in ((1, 1.0), (2, 0.25)):
                for s in (-d, d):
                    for me, acc, mir in ((a, ca, False), (b, cb, True)):
                        j = pos[me] + s
                        if 0 <= j < len(o) and (o[j] != '|' or d == 1):
                            x = o[j]
                            k = cls(_mirror(x) if mir else x)
                            acc[k] = acc.get(k, 0.0) + w * ov(me, x)
            c += wgt * sum(abs(ca.get(k, 0.0) - cb.get(k, 0.0)) for k in set(ca) | set(cb))
        # no clock beside the outputs or the sense node
        for i, n in enumerate(o):
            if n in GUARD | CENTRE:
                for j in (i - 1, i + 1):
                    if o[j] in CLOCKS:
                        c += 20.0 * ov(n, o[j])
        for a, b in pairs:
            wgt = 10.0 if a in GUARD else 1.0
            # the pair side by side loads it differentially, twice over
            if abs(pos[a] - pos[b]) == 1:
                c += wgt * 2 * ov(a, b)
        # a little for moving tracks from the order that the stubs prefer
        c += 0.01 * sum(abs(i - order.index(n)) for i, n in enumerate(o[1:-1]))
        return c

    def valid(o):
        pos = {n: i for i, n in enumerate(o)}
        return all(pos[a] < pos[b] for a in o for b in after[a])

    def descend(o):
        """Best single move or swap of a track, again and again."""
        oc = cost(o)
        while True:
            cand = None
            for i in range(len(o)):
                for j in range(len(o)):
                    if i == j:
                        continue
                    m = o[:i] + o[i + 1:]
                    m.insert(j, o[i])
                    sw = list(o)
                    sw[i], sw[j] = sw[j], sw[i]
                    for t in (m, sw):
                        c = cost(t)
                        if c < oc - 1e-6 and valid(t):
                            cand, oc = t, c
            if cand is None:
                return o, oc
            o = cand

    # from the stubs' order and from a few shaken copies of it (fixed seed)
    best, bc = descend(list(order))
    rng = random.Random(1)
    for _ in range(12):
        o = list(best)
        for _ in range(4):
            i, j = rng.randrange(len(o)), rng.randrange(len(o))
            o[i], o[j] = o[j], o[i]
        if valid(o):
            o, c = descend(o)
            if c < bc - 1e-6:
                best, bc = o, c
    return best


#-------------------------------------------------------------------------------
# Assembly
#-------------------------------------------------------------------------------
def _ensure_lib():
    if db.Library.library_by_name('SG13_dev') is not None:
        return
    k = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), 'ihp-sg13g2/libs.tech/klayout/python')
    for p in (k, os.path.join(k, 'pycell4klayout-api/source/python')):
        if p not in sys.path:
            sys.path.append(p)
    import pya  # noqa: F401  (the PCell library needs it)
    import sg13g2_pycell_lib  # noqa: F401


def draw(layout):
    """Build the cell pumod_ota in layout and return it."""
    _ensure_lib()
    ly = layout
    ly.technology_name = 'sg13g2'
    if ly.dbu != 0.001:
        raise ValueError('dbu must be 1 nm')
    top = ly.create_cell('pumod_ota')
    li = {k: ly.layer(*v) for k, v in L.items()}

    def box(layer, x0, y0, x1, y1):
        top.shapes(li[layer]).insert(db.Box(_g(x0), _g(y0), _g(x1), _g(y1)))

    # devices, row by row
    rows = []
    for kind, names in ROWS:
        if kind.startswith('pair'):
            devs = [pair_row(ly, int(kind[-1]))]
        elif kind.startswith('cap'):
            devs = [cap(ly, n, kind == 'capu', n in FLIPX) for n in names]
        else:
            devs = [res(ly, n) if DEV[n][0] == 'r' else simple_mos(ly, n) for n in names]
        x = 0.0
        for d in devs:
            d.dx = x - d.box[0]
            x = d.dx + d.box[2] + GAP
        width = x - GAP
        for d in devs:
            d.dx -= width / 2.0
        ybot = min(d.box[1] for d in devs)
        ytop = max(d.box[3] for d in devs)
        ring = None
        if kind in ('n', 'p') or kind.startswith('pair'):
            ring = (-width / 2.0 - RING_IN - RING_W, ybot - RING_IN - RING_W,
                    width / 2.0 + RING_IN + RING_W, ytop + RING_IN + RING_W)
            ybot, ytop = ring[1], ring[3]
            xl, xr = ring[0], ring[2]
        else:
            xl, xr = -width / 2.0, width / 2.0
        rows.append({'kind': kind, 'devs': devs, 'ybot': ybot, 'ytop': ytop, 'ring': ring,
                     'xl': xl, 'xr': xr})

    # ring pins (local y): top edge up at the left, bottom edge down at the right
    for r in rows:
        if r['ring'] is None:
            continue
        x0, y0, x1, y1 = r['ring']
        net = 'VSS' if r['kind'] == 'n' else ('TAIL' if r['kind'].startswith('pair') else 'VDDA')
        r['net'] = net
        r['rpins'] = [(net, x0 + RING_W / 2, y1 - RING_W / 2, 1, 'M2'),
                      (net, x1 - RING_W / 2, y0 + RING_W / 2, -1, 'M2')]

    # pins per channel: channel c lies below row c (c = len(rows): above the last)
    nch = len(rows) + 1
    chpins = [[] for _ in range(nch)]      # (net, x, ylocal, dir, layer, row)
    for ri, r in enumerate(rows):
        allp = [(n, x + d.dx, y, s, lay) for d in r['devs'] for n, x, y, s, lay in d.pins]
        allp += r.get('rpins', [])
        for n, x, y, s, lay in allp:
            chpins[ri + 1 if s > 0 else ri].append((n, x, y, s, lay, ri))

    # order tracks: an up stub must end below a down stub at the same x
    chnets = []
    for c in range(nch):
        pins = chpins[c]
        nets = sorted({p[0] for p in pins}, key=lambda n: min(p[1] for p in pins if p[0] == n))
        after = {n: set() for n in nets}
        for a in pins:
            for b in pins:
                if a[3] > 0 and b[3] < 0 and a[0] != b[0] and a[4] == b[4] and \
                        abs(a[1] - b[1]) < (STUB_SP if a[4] == 'M2' else 0.51):
                    after[a[0]].add(b[0])          # track(a) below track(b)
        order, left = [], list(nets)
        indeg = {n: 0 for n in nets}
        for a in nets:
            for b in after[a]:
                indeg[b] += 1
        while left:
            ready = [n for n in left if indeg[n] == 0]
            if not ready:
                raise RuntimeError('channel %d: stub cycle among %s' % (c, left))
            # prefer nets whose stubs come from below
            n = min(ready, key=lambda n: (-sum(1 for p in pins if p[0] == n and p[3] > 0)
                                          + sum(1 for p in pins if p[0] == n and p[3] < 0),
                                          left.index(n)))
            order.append(n)
            left.remove(n)
            for b in after[n]:
                indeg[b] -= 1
        chnets.append(_balance(order, pins, after))

    # vertical placement
    y = 0.0
    chy = []
    for c in range(nch):
        h = max(CH_MIN, len(chnets[c]) * TRK + 1.0)
        if c == 0 or c == nch - 1:
            h = max(1.2, len(chnets[c]) * TRK + 1.0) if chnets[c] else 0.0
        chy.append((y, y + h))
        if c < len(rows):
            r = rows[c]
            r['dy'] = y + h - r['ybot']
            y = r['dy'] + r['ytop']
    tracky = {}
    for c in range(nch):
        for i, n in enumerate(chnets[c]):
            tracky[(c, n)] = chy[c][0] + 0.5 + 0.15 + i * TRK
    height = chy[-1][1]

    # trunks: nets in more than one channel, and ports
    netch = {}
    for c in range(nch):
        for n in chnets[c]:
            netch.setdefault(n, []).append(c)
    allpins = [(p[0], p[1]) for c in range(nch) for p in chpins[c]]
    width_core = max(max(abs(r['xl']), abs(r['xr'])) for r in rows)
    # Metal4 in use before the trunks: the capacitors' leads
    m4 = []
    for c in range(nch):
        for n, x, yl, s, lay, ri in chpins[c]:
            if lay == 'M4':
                yp = yl + rows[ri]['dy']
                yt = tracky[(c, n)]
                m4.append((n, x, min(yp, yt) - 0.3, max(yp, yt) + 0.3))
    # Each signal trunk sits over the rows, on the 0.7 um column nearest the
    # median of its pins that is free over its span; the supplies run at both sides.
    trunks = {}     # net -> list of (x, y0, y1)
    need = [n for n in netch if len(netch[n]) > 1 or n in PORTS]
    need.sort(key=lambda n: (n not in ('VDDA', 'VSS'), n not in PORT_X,
                             -(max(tracky[(c, n)] for c in netch[n]) -
                               min(tracky[(c, n)] for c in netch[n])), n))
    def span(n):
        ys = [tracky[(c, n)] for c in netch[n]]
        y0, y1 = min(ys), max(ys)
        # A port's trunk is at least 3 um long, so that the level above finds
        # room for its Metal5 exit even where two ports share one channel.
        if n in PORTS and n not in ('VDDA', 'VSS') and y1 - y0 < 3.0:
            y0, y1 = (y0 + y1) / 2 - 1.5, (y0 + y1) / 2 + 1.5
        return y0, y1

    leads = len(m4)       # the capacitors' leads come first in m4: short, so any clearance

    def free(x, y0, y1, clear):
        return abs(x) <= width_core and all(
            abs(x - ox) >= (clear if i >= leads else 0.8) or y1 + 0.8 < oy0 or y0 - 0.8 > oy1
            for i, (on, ox, oy0, oy1) in enumerate(m4))

    side = 0
    for n in need:
        if n in trunks:
            continue
        y0, y1 = span(n)
        if n in ('VDDA', 'VSS'):
            for sgn in (-1, 1):
                x = sgn * (width_core + 1.0 + side * COL)
                trunks.setdefault(n, []).append((x, 0.0, height))
            side += 1
            continue
        xs = sorted(x for m, x in allpins if m == n)
        pref = xs[len(xs) // 2]
        k0 = 0 if n in CENTRE else int(round(PORT_X.get(n, pref) / COL))
        # a mirrored pair takes two mirrored columns at once; a guarded one keeps
        # the next columns free on both sides over its span
        m = MIRROR.get(n) if MIRROR.get(n) in need else None
        clear = 2.1 if n in GUARD else 0.8
        if m is not None:
            my0, my1 = span(m)
        for k in sorted(range(-200, 201), key=lambda k: (abs(k - k0), k)):
            x = k * COL
            if m is not None and k == 0:
                continue
            if free(x, y0, y1, clear) and (m is None or free(-x, my0, my1, clear)):
                break
        else:
            raise RuntimeError('no column for trunk %s' % n)
        for nn, xx, (yy0, yy1) in [(n, x, (y0, y1))] + ([(m, -x, (my0, my1))] if m else []):
            m4.append((nn, xx, yy0 - 0.3, yy1 + 0.3))
            if nn in GUARD:       # keep-outs: no other trunk on the next columns
                for dx in (-2 * COL, 2 * COL):
                    m4.append(('keepout', xx + dx, yy0 - 0.3, yy1 + 0.3))
            trunks.setdefault(nn, []).append((xx, yy0, yy1))

    # draw devices and rings
    for r in rows:
        for d in r['devs']:
            dx, dy = d.dx, r['dy']
            for pc in d.insts:
                if getattr(d, 'flip', None) is not None:
                    t = db.Trans(db.Trans.M0, _g(dx), _g(dy + d.flip))
                else:
                    t = db.Trans(_g(dx), _g(dy))
                top.insert(db.CellInstArray(pc.cell_index(), t))
            for lay, x0, y0, x1, y1 in d.shapes:
                box(lay, x0 + dx, y0 + dy, x1 + dx, y1 + dy)
        if r['ring'] is None:
            continue
        x0, y0, x1, y1 = r['ring']
        y0 += r['dy']
        y1 += r['dy']
        w = RING_W
        frame = [(x0, y0, x1, y0 + w), (x0, y1 - w, x1, y1),
                 (x0, y0, x0 + w, y1), (x1 - w, y0, x1, y1)]
        for f in frame:
            box('Activ', *f)
            box('Metal1', *f)
        # contacts along the ring centre line
        for (fx0, fy0, fx1, fy1) in frame:
            horiz = (fx1 - fx0) > (fy1 - fy0)
            lo, hi = (fx0, fx1) if horiz else (fy0, fy1)
            n = int((hi - lo - 2 * w) / 0.5)
            for k in range(n + 1):
                p = lo + w + 0.2 + k * 0.5
                # stop short of the edge and 0.18 um clear of the corner's contact (Cnt.b)
                if p + 0.08 > hi - w or p > hi - w / 2 - 0.34 + 1e-6:
                    break
                cx, cy = (p, (fy0 + fy1) / 2) if horiz else ((fx0 + fx1) / 2, p)
                box('Cont', cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)
        for cx, cy in ((x0 + w / 2, y0 + w / 2), (x1 - w / 2, y0 + w / 2),
                       (x0 + w / 2, y1 - w / 2), (x1 - w / 2, y1 - w / 2)):
            box('Cont', cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)
        if r['kind'] == 'n':
            top.shapes(li['pSD']).insert(
                db.Region(db.Box(_g(x0 - 0.1), _g(y0 - 0.1), _g(x1 + 0.1), _g(y1 + 0.1))) -
                db.Region(db.Box(_g(x0 + w + 0.1), _g(y0 + w + 0.1), _g(x1 - w - 0.1), _g(y1 - w - 0.1))))
        else:
            box('NWell', x0 - 0.3, y0 - 0.3, x1 + 0.3, y1 + 0.3)
        for n, px, py, s, lay in r['rpins']:
            box('Via1', px - 0.095, py + r['dy'] - 0.095, px + 0.095, py + r['dy'] + 0.095)

    # stubs, tracks, vias
    spans = {}
    stubs = []
    for c in range(nch):
        vias = {}
        for n, x, yl, s, lay, ri in sorted(chpins[c], key=lambda p: p[1]):
            yp = yl + rows[ri]['dy']
            yt = tracky[(c, n)]
            lim = STUB_SP if lay == 'M2' else 0.51
            # a stub next to one of its own net shares that one's via
            near = [v for v in vias.get((n, lay), []) if abs(v - x) < lim]
            if lay == 'M2':
                box('Metal2', x - 0.1, min(yp, yt) - 0.145, x + 0.1, max(yp, yt) + 0.145)
                if near:
                    box('Metal2', min(near[0], x) - 0.1, yt - 0.145, max(near[0], x) + 0.1, yt + 0.145)
                else:
                    box('Via2', x - 0.095, yt - 0.095, x + 0.095, yt + 0.095)
            else:
                box('Metal4', x - 0.15, min(yp, yt) - 0.15, x + 0.15, max(yp, yt) + 0.15)
                if near:
                    box('Metal4', min(near[0], x) - 0.15, yt - 0.15, max(near[0], x) + 0.15, yt + 0.15)
                else:
                    box('Via3', x - 0.095, yt - 0.095, x + 0.095, yt + 0.095)
            if not near:
                vias.setdefault((n, lay), []).append(x)
            stubs.append((lay, x, min(yp, yt) - 0.145, max(yp, yt) + 0.145, n))
            spans.setdefault((c, n), []).append(x)
    for (c, n), xs in spans.items():
        for x, y0, y1 in trunks.get(n, []):
            xs = xs + [x]
        yt = tracky[(c, n)]
        x0, x1 = min(xs) - 0.2, max(xs) + 0.2
        if x1 - x0 < 0.6:       # Metal3 area (M3.d)
            x0, x1 = (x0 + x1) / 2 - 0.3, (x0 + x1) / 2 + 0.3
        box('Metal3', x0, yt - 0.15, x1, yt + 0.15)
    for n, tl in trunks.items():
        for x, y0, y1 in tl:
            box('Metal4', x - 0.15, y0 - 0.3, x + 0.15, y1 + 0.3)
            for c in netch[n]:
                yt = tracky[(c, n)]
                box('Via3', x - 0.095, yt - 0.095, x + 0.095, yt + 0.095)
            if n in PORTS:
                yl = (y0 + y1) / 2 if n not in ('VDDA', 'VSS') else y1 - 1.0
                top.shapes(li['Metal4pin']).insert(db.Box(_g(x - 0.15), _g(y0 - 0.3),
                                                          _g(x + 0.15), _g(y1 + 0.3)))
                for lay in ('Metal4pin', 'Metal4txt'):
                    top.shapes(li[lay]).insert(db.Text(n, db.Trans(_g(x), _g(yl))))

    # self-check: Metal2/Metal4 stubs of different nets must not touch
    stubs.sort(key=lambda s: s[1])
    for i, a in enumerate(stubs):
        for b in stubs[i + 1:]:
            if b[1] - a[1] >= 0.6:
                break
            lim = STUB_SP if a[0] == 'M2' else 0.51
            if a[0] == b[0] and a[4] != b[4] and abs(a[1] - b[1]) < lim and \
                    a[2] < b[3] + 0.21 and b[2] < a[3] + 0.21:
                raise RuntimeError('stubs touch: %s %s' % (a, b))
    return top


def count_devices():
    """Transistors and passives drawn, counting the pair's fingers as two devices."""
    return len(DEV)


if __name__ == '__main__':
    here = os.path.dirname(os.path.abspath(__file__))
    out = os.path.join(here, '..', 'build', 'layout', 'pumod_ota.gds')
    os.makedirs(os.path.dirname(out), exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    cell = draw(layout)
    layout.write(out)
    b = cell.bbox()
    pin = layout.layer(*L['Metal4pin'])
    boxes = [sh.box for sh in cell.shapes(pin).each() if sh.is_box()]
    for sh in cell.shapes(pin).each():
        if sh.is_text():
            p = sh.text.trans.disp
            bx = [b for b in boxes if b.contains(p)][0]
            print('  %-6s Metal4 x %7.2f  y %7.2f .. %7.2f' % (
                sh.text.string, bx.center().x / 1000.0, bx.bottom / 1000.0, bx.top / 1000.0))
    print('pumod_ota: %.2f x %.2f um = %.0f um2, %d devices in the table -> %s' % (
        b.width() / 1000.0, b.height() / 1000.0, b.width() * b.height() / 1e6,
        count_devices(), os.path.normpath(out)))
