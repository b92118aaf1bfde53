#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# pumod_int.py  hand-placed layout of the first integrator (cells/pumod_int.spice)
#-------------------------------------------------------------------------------
# Run:  $PYTHON_EXE layout/pumod_int.py      writes build/layout/pumod_int.gds
#       PUMOD_NO_OTA=1 leaves the OTA out (to check the rest on its own)
#
# Floorplan, top to bottom, mirrored about x = 0 (P side left, N side right):
#   channel A2   Metal2 tracks of the input side's ports (VIN*, P1D*, D2*, VDDA, VSS)
#   row A        bootstrapped switches (cells/pumod_bootsw.spice) and the
#                reference switches M3 (PMOS) and M4 (NMOS) of each side
#   channel A1   AP, AN, VREFP, VREFN
#   Cs array     4 x 6 units of 250 fF: a 2 x 4 checkerboard of P and N inside a
#                ring of dummies; bottom plates (AP/AN) leave at the top, top
#                plates (GP/GN) at the bottom
#   Ci array     6 x 6 units: a 4 x 4 checkerboard inside a ring of dummies; both
#                plates (XP/XN on top, OUTP/OUTN below) leave at the bottom
#   channel B1   VCMI GP GN VSS XP XN VSS OUTP OUTN: the virtual grounds between
#                two VSS tracks, away from every clock
#   row B        M1 M2 M6 of each side, the reset gate M5N/M5P and XIRST (the
#                kit's sg13g2_inv_1), gate contacts below
#   channel B2   the clocks, RST, supplies and the OTA's other ports
#   OTA          pumod_ota (layout/pumod_ota.py), ports on Metal4 trunks: those
#                that reach its top edge rise into B2; the others take a Via4
#                from a Metal5 line that leaves the OTA at its side and turns up
#                on Metal3, with a VSS shield between any two such lines
# Arrays: in the gaps between columns of units run a TopMetal2 track (top plates,
# through TopVia2) and a Metal4 track (bottom plates, through Via4 on a Metal5
# tab of the plate), P in every other gap and N in the rest; the checkerboard
# puts one unit of each side in every row on either side of a gap. At the
# array's edge the P tracks end on a bus one layer down (TopMetal1, Metal3) and
# the N tracks run on to a bus of their own layer, so that P and N never cross.
# Dummies have both plates on VSS.
# Long vertical nets run on Metal3 at the sides; the supplies and VREFP/VREFN
# on Metal3 spines at the left. Ports are labelled at the left ends of their
# tracks (OUTN, the right end of its track).
#-------------------------------------------------------------------------------
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pumod_bootsw as bs                         # noqa: E402
from pumod_bootsw import box, sq, hline, vline, via, label, mos, tap, Tracks  # noqa: E402

PITCH = 16.0          # unit pitch of both arrays (MIM 12.85 um, Metal5 plate 14.05 um)
UNIT = 12.85
X_LABEL = -64.0                           # ports' x at the left edge
# Metal3 spines at the left
SPINE = {'VDDA': -58.0, 'VSS': -59.5, 'VREFP': -61.0, 'VREFN': -62.5}
STDCELL_GDS = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'),
                           'ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds')


def array(c, rows, cols, y0, top_side, bot_side, nets, top_off):
    """Common-centroid array of 250 fF units, centred on x = 0, lowest MIM edge at y0.
    nets = {'Ptop', 'Ntop', 'Pbot', 'Nbot'}; top_side/bot_side: 'down' or 'up', the edge
    where the top or bottom plates leave; top_off: how far beside the array the top
    plates' buses come down to Metal3. Returns the Metal3 point of each net
    (x, y) and the array's outer Metal5 edges."""
    ly = c.layout()
    unit = bs.pcell(ly, 'cmim', w='12.85u', l='12.85u')
    x0 = -((cols - 1) * PITCH + UNIT) / 2
    left, right = x0 - 0.6, x0 + (cols - 1) * PITCH + UNIT + 0.6
    ybot, ytop = y0 - 0.6, y0 + (rows - 1) * PITCH + UNIT + 0.6
    dummy = lambda r, k: r in (0, rows - 1) or k in (0, cols - 1)
    side = lambda r, k: 'P' if (r + k) % 2 == 0 else 'N'   # checkerboard, mirror swaps P and N
    tv2 = {'P': [], 'N': []}     # (x, y) of TopVia2 per side
    v4 = {'P': [], 'N': []}      # (x, y) of Via4 per side
    for r in range(rows):
        for k in range(cols):
            ux, uy = x0 + k * PITCH, y0 + r * PITCH
            c.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(ux, uy)))
            if dummy(r, k):
                # bridges to the next dummy: Metal5 and TopMetal1 across the gap, TopVia1 between
                if r in (0, rows - 1) and k < cols - 1:
                    box(c, 'M5', ux + 13.0, uy - 0.6, ux + PITCH, uy + 13.45)
                    box(c, 'TM1', ux + 12.5, uy + 0.125, ux + PITCH + 0.3, uy + 12.725)
                    sq(c, 'TV1', ux + 14.425, uy + 6.425, 0.42)
                if k in (0, cols - 1) and r < rows - 1:
                    box(c, 'M5', ux - 0.6, uy + 13.0, ux + 13.45, uy + PITCH)
                    box(c, 'TM1', ux + 0.125, uy + 12.5, ux + 12.725, uy + PITCH + 0.3)
                    sq(c, 'TV1', ux + 6.425, uy + 14.425, 0.42)
                continue
            s = side(r, k)
            # Both plates go to the tracks in the gap beside the unit that carries
            # its side: P in the odd gaps, N in the even ones (gap g is right of
            # column g). No track runs over or under a unit of the other side.
            on_right = (k % 2 == 1) == (s == 'P')
            xg = ux + 14.425 if on_right else ux - 1.575         # gap centre
            xv = ux + 11.775 if on_right else ux + 1.075         # TopVia2 inside the plate
            yv = uy + 6.425
            sq(c, 'TV2', xv, yv, 0.9)
            hline(c, 'TM2', min(xv - 0.95, xg - 1.0), max(xv + 0.95, xg + 1.0), yv, 2.0)
            tv2[s].append((xg, yv))
            box(c, 'M5', ux + 13.0 if on_right else xg - 0.4, uy + 2.6,
                xg + 0.4 if on_right else ux - 0.15, uy + 3.4)   # tab into the gap
            via(c, xg, uy + 3.0, 4, 5)
            v4[s].append((xg, uy + 3.0))
    # dummies to VSS: a Metal5 tab left of the top-left dummy, stacked to Metal2
    yd = ytop - 0.6 - UNIT / 2
    box(c, 'M5', left - 1.6, yd - 0.4, left + 0.1, yd + 0.4)
    via(c, left - 1.1, yd, 2, 5)
    hline(c, 'M2', SPINE['VSS'], left - 1.1, yd, 0.4)
    via(c, SPINE['VSS'], yd, 2, 3)

    out = {}
    # top plates: P tracks end on a TopMetal1 bus (band 1), N tracks run on to a
    # TopMetal2 bus (band 2); each bus goes down to Metal3 beyond the array's side
    if top_side == 'down':
        b1, b2 = ybot - 3.0, ybot - 7.5
    else:
        b1, b2 = ytop + 3.0, ytop + 7.5
    for s, band in (('P', b1), ('N', b2)):
        cols_x = sorted({x for x, _ in tv2[s]})
        for x in cols_x:
            ys = [y for xx, y in tv2[s] if xx == x]
            far = max(ys) + 1.0 if top_side == 'down' else min(ys) - 1.0
            vline(c, 'TM2', x, band, far, 2.0)
        xs = left - top_off if s == 'P' else right + top_off
        if s == 'P':
            hline(c, 'TM1', xs - 1.0, max(cols_x) + 1.0, band, 2.0)
            for x in cols_x:
                sq(c, 'TV2', x, band, 0.9)
                sq(c, 'TM2', x, band, 2.0)
            via(c, xs, band, 3, 6)
        else:
            hline(c, 'TM2', min(cols_x) - 1.0, xs + 1.0, band, 2.0)
            via(c, xs, band, 3, 7)
        out[nets[s + 'top']] = (xs, band)
    # bottom plates: P tracks end on a Metal3 bus (band 1), N tracks on a Metal4 bus (band 2)
    if bot_side == 'down':
        b1, b2 = ybot - 3.0, ybot - 7.5
    else:
        b1, b2 = ytop + 2.0, ytop + 4.0
    for s, band in (('P', b1), ('N', b2)):
        cols_x = sorted({x for x, _ in v4[s]})
        for x in cols_x:
            ys = [y for xx, y in v4[s] if xx == x]
            far = max(ys) + 0.4 if bot_side == 'down' else min(ys) - 0.4
            vline(c, 'M4', x, band, far, 0.6)
        xs = left - 2.0 if s == 'P' else right + 2.0
        if s == 'P':
            hline(c, 'M3', xs - 0.5, max(cols_x) + 0.5, band, 1.0)
            for x in cols_x:
                via(c, x, band, 3, 4)
        else:
            hline(c, 'M4', min(cols_x) - 0.5, xs + 0.5, band, 1.0)
            via(c, xs, band, 3, 4)
        out[nets[s + 'bot']] = (xs, band)
    return out, (left, ybot, right, ytop)


def m3down(c, x, y_from, y_to):
    """Metal3 vertical from a Metal3 point to a Metal2 track (Via2 at the track)."""
    vline(c, 'M3', x, y_from, y_to, 0.4)
    via(c, x, y_to, 2, 3)


def draw(layout, with_ota=True):
    bs.ensure_lib()
    ly = layout
    c = ly.create_cell('pumod_int')

    # ---- OTA, its top at y = 0 --------------------------------------------
    ota_pins = []                  # (net, trunk's box in this cell)
    if with_ota:
        import pumod_ota
        ota = pumod_ota.draw(ly)
        bb = ota.dbbox()
        t_ota = db.DTrans(0, -bb.top)
        c.insert(db.DCellInstArray(ota.cell_index(), t_ota))
        rename = {'INP': 'XN', 'INN': 'XP'}         # XOTA ... IB XN XP ... pumod_ota
        m4 = db.Region(ota.begin_shapes_rec(ly.layer(50, 0))).merged()
        ota_m5 = db.Region(ota.begin_shapes_rec(ly.layer(67, 0))).transformed(
            t_ota.to_itype(ly.dbu))
        for sh in ota.shapes(ly.layer(50, 2)).each():
            if sh.is_text():
                pt = db.Point(sh.text.x, sh.text.y)
                for poly in m4.each():
                    if poly.inside(pt) or poly.bbox().contains(pt):
                        tb = (t_ota * poly.bbox().to_dtype(ly.dbu))
                        ota_pins.append((rename.get(sh.text_string, sh.text_string), tb))
                        break
        ota_box = bb.transformed(t_ota)

    # ---- channel B2 and row B ---------------------------------------------
    B2 = Tracks(c)
    b2_nets = ['VREFN', 'VREFP', 'IB', 'PD', 'P2B', 'P1B', 'VDDA', 'VSS',
               'P2', 'P1', 'RSTB', 'RST', 'CIS', 'CIX', 'COS', 'COX']
    for i, net in enumerate(b2_nets):
        B2.add(net, 1.2 + 0.7 * i)
    dy = 0.7 * (len(b2_nets) - 12)         # everything above B2 rises with its track count
    B1 = Tracks(c)
    for i, net in enumerate(['VCMI', 'GP', 'GN', 'VSS', 'XP', 'XN', 'VSS2', 'OUTP', 'OUTN']):
        B1.add(net, 17.8 + dy + 0.7 * i)
    yB = 10.8 + dy                 # row B: active's lower edge, gate contacts below
    # (x, kind, W, left stripe, right stripe, gate); the N side mirrors the P side
    rowB = [(-44.0, 'nmos', 2.0, 'VCMI', 'GP', 'P1'),    # M1P
            (-40.0, 'nmos', 2.0, 'GP', 'XP', 'P2'),      # M2P
            (-36.0, 'nmos', 1.0, 'XP', 'VCMI', 'RST'),   # M6P
            (35.19, 'nmos', 1.0, 'VCMI', 'XN', 'RST'),   # M6N
            (39.19, 'nmos', 2.0, 'XN', 'GN', 'P2'),      # M2N
            (43.19, 'nmos', 2.0, 'GN', 'VCMI', 'P1'),    # M1N
            (-4.0, 'nmos', 6.0, 'OUTP', 'OUTN', 'RST'),  # M5N
            (2.0, 'pmos', 6.0, 'OUTP', 'OUTN', 'RSTB')]  # M5P
    for x, kind, w, a, b, g in rowB:
        p = mos(c, kind, w, x, yB, up=False)
        B1.pin(a, p['s'], yB + w)
        B1.pin(b, p['d'], yB + w)
        B2.pin(g, p['g'], p['gy'])
    # taps: substrate beside each NMOS group, well tap of M5P on VDDA
    for xt in (-47.6, -6.9, 46.8):
        tap(c, xt - 0.3, xt + 0.3, yB + 1.2, p=True)
        B2.pin('VSS', xt, yB + 1.2)
    tap(c, 4.0, 4.6, yB + 3.2, p=False)
    box(c, 'NWell', 1.5, yB - 0.45, 5.0, yB + 6.45)
    B2.pin('VDDA', 4.3, yB + 3.2)
    # XIRST: the kit's inverter; A and Y on Metal2 jogs to Metal3 verticals
    std = db.Layout()
    std.read(STDCELL_GDS)
    inv = ly.create_cell('sg13g2_inv_1')
    inv.copy_tree(std.cell('sg13g2_inv_1'))
    xi, yi = 12.0, yB + 0.2
    c.insert(db.DCellInstArray(inv.cell_index(), db.DTrans(xi, yi)))
    for net, (px, py), xj in (('RST', (0.47, 1.685), -0.4), ('RSTB', (0.97, 2.6), 1.7)):
        sq(c, 'V1', xi + px, yi + py, 0.19)
        hline(c, 'M2', xi + min(px, xj) - 0.19, xi + max(px, xj) + 0.19, yi + py, 0.38)
        via(c, xi + xj, yi + py, 2, 3)
        m3down(c, xi + xj, yi + py, B2.y[net])
        B2.reach(net, xi + xj)
    for net, yr, x1, x2 in (('VSS', 0.0, -1.4, 0.2), ('VDDA', 3.78, 1.2, 2.9)):
        hline(c, 'M1', xi + x1, xi + x2, yi + yr, 0.44)
        xs = xi + (x1 + 0.3 if net == 'VSS' else x2 - 0.3)
        via(c, xs, yi + yr, 1, 3)
        m3down(c, xs, yi + yr, B2.y[net])
        B2.reach(net, xs)

    # OTA ports. A trunk that reaches the OTA's top edge rises on Metal4 to its
    # track. Any other is met by a Via4 from a Metal5 line that leaves the OTA at
    # its nearer side, clear of the OTA's capacitors (its only Metal5), and turns
    # up on Metal3 beside the OTA. Between any two of these Metal3 lines runs a VSS
    # shield, so that the virtual grounds never lie next to a clock.
    busy = []                      # (y, x1, x2) of the Metal5 lines so far
    slot = {1: 0, -1: 0}
    low = {1: 0.0, -1: 0.0}        # lowest Metal5 line of each side
    # Short pads first, the outputs last: OUTP and OUTN take the outermost
    # slots on their sides whatever the other trunks' lengths, so that both
    # see one VSS shield and alike wiring (design notes, L5 and L12).
    for net, tb in sorted(ota_pins, key=lambda p: (p[0] in ('OUTP', 'OUTN'), p[1].height())):
        ch = B1 if net in B1.y else B2
        x = tb.center().x
        if tb.top > -0.5:
            vline(c, 'M4', x, tb.top - 0.3, ch.y[net] + 0.19, 0.3)
            via(c, x, ch.y[net], 2, 4)
            ch.reach(net, x)
            continue
        sgn = 1 if x > 0 else -1
        xs = (ota_box.right + 1.0 if sgn > 0 else ota_box.left - 1.0) + sgn * 1.6 * slot[sgn]
        slot[sgn] += 1
        ym = tb.center().y
        steps = int((tb.height() / 2 - 0.15) / 0.05)
        for y in [ym + d * 0.05 * i for i in range(steps + 1) for d in (1, -1)]:
            line = db.DBox(min(x, xs) - 0.2, y - 0.45, max(x, xs) + 0.2, y + 0.45)
            if all(abs(y - b) > 0.75 or x1 > line.right + 0.3 or x2 < line.left - 0.3
                   for b, x1, x2 in busy) and \
                    ota_m5.interacting(db.Region(line.to_itype(ly.dbu))).is_empty():
                break
        else:
            raise RuntimeError('no Metal5 path to the OTA port %s' % net)
        busy.append((y, min(x, xs) - 0.2, max(x, xs) + 0.2))
        hline(c, 'M5', min(x, xs) - 0.2, max(x, xs) + 0.2, y, 0.4)
        sq(c, 'V4', x, y, 0.19)                   # on the trunk's own Metal4
        sq(c, 'M5', x, y, 0.38)
        via(c, xs, y, 3, 5)
        m3down(c, xs, y, ch.y[net])
        ch.reach(net, xs)
        low[sgn] = min(low[sgn], y)
    for sgn in (1, -1):
        for k in range(slot[sgn] - 1):
            xs = (ota_box.right + 1.0 if sgn > 0 else ota_box.left - 1.0) + sgn * (1.6 * k + 0.8)
            m3down(c, xs, low[sgn] - 1.0, B2.y['VSS'])
            B2.reach('VSS', xs)

    # ---- Ci array --------------------------------------------------------------
    ci_pts, ci_box = array(c, 6, 6, 33.1 + dy, 'down', 'down',
                           {'Ptop': 'XP', 'Ntop': 'XN', 'Pbot': 'OUTP', 'Nbot': 'OUTN'}, 5.0)
    for net in ('XP', 'XN', 'OUTP', 'OUTN'):
        x, y = ci_pts[net]
        m3down(c, x, y, B1.y[net])
        B1.reach(net, x)

    # ---- Cs array --------------------------------------------------------------
    cs_pts, cs_box = array(c, 4, 6, 137.1 + dy, 'down', 'up',
                           {'Ptop': 'GP', 'Ntop': 'GN', 'Pbot': 'AP', 'Nbot': 'AN'}, 8.0)
    for net in ('GP', 'GN'):
        x, y = cs_pts[net]
        m3down(c, x, y, B1.y[net])
        B1.reach(net, x)

    # ---- channel A1, row A, channel A2 ----------------------------------------
    yA1 = cs_box[3] + 6.0
    A1 = Tracks(c)
    for i, net in enumerate(['AP', 'AN', 'VREFP', 'VREFN']):
        A1.add(net, yA1 + 0.7 * i)
    for net in ('AP', 'AN'):
        x, y = cs_pts[net]
        vline(c, 'M3', x, y, A1.y[net], 0.4)
        via(c, x, A1.y[net], 2, 3)
        A1.reach(net, x)
    yA = yA1 + 3.5                 # row A: active's lower edge, gate contacts above
    yb = yA + 5.5                  # bootstrapped switches' origin
    yA2 = yb + 18.0                 # clear of the switches (17.1 um above their origin)
    A2 = Tracks(c)
    for i, net in enumerate(['VSS', 'VDDA', 'P1D', 'P1DB', 'VINP', 'VINN',
                             'D2P', 'D2PB', 'D2N', 'D2NB']):
        A2.add(net, yA2 + 0.7 * i)
    rowA = [(-12.0, 'pmos', 6.0, 'AP', 'VREFP', 'D2PB'),    # M3P: 6u
            (-9.0, 'nmos', 4.0, 'AP', 'VREFN', 'D2N'),      # M4P: 4u
            (8.19, 'nmos', 4.0, 'VREFN', 'AN', 'D2P'),      # M4N
            (11.19, 'pmos', 6.0, 'VREFP', 'AN', 'D2NB')]    # M3N
    for x, kind, w, a, b, g in rowA:
        p = mos(c, kind, w, x, yA, up=True)
        A1.pin(a, p['s'], yA)
        A1.pin(b, p['d'], yA)
        A2.pin(g, p['g'], p['gy'])
    tap(c, -0.3, 0.3, yA + 2.0, p=True)
    A2.pin('VSS', 0.0, yA + 2.0)
    for xt, xn in ((-13.9, -14.5), (13.9, 10.7)):
        tap(c, xt - 0.3, xt + 0.3, yA + 3.0, p=False)
        box(c, 'NWell', xn, yA - 0.45, xn + 3.8, yA + 6.45)
        A2.pin('VDDA', xt, yA + 3.0)

    # bootstrapped switches: P side as drawn at x = -40, N side mirrored at x = 40.
    # Each port leaves its track's end on a Metal2 jog to its own Metal3 vertical.
    sw = bs.draw(ly)
    pins = {'IN': -2.9, 'OUT': -4.3, 'CK': 4.4, 'CKB': 3.7, 'VDDA': 5.1}
    for sgn, xb, vin, ap in ((1, -40.0, 'VINP', 'AP'), (-1, 40.0, 'VINN', 'AN')):
        t = db.DTrans(xb, yb) if sgn > 0 else db.DTrans(db.DTrans.M90, xb, yb)
        c.insert(db.DCellInstArray(sw.cell_index(), t))
        up = {'IN': vin, 'CK': 'P1D', 'CKB': 'P1DB', 'VDDA': 'VDDA'}
        for k, pin in enumerate(['IN', 'CK', 'CKB', 'VDDA', 'OUT']):
            y = yb + pins[pin]
            xk = xb - sgn * (3.4 + 0.7 * k)
            hline(c, 'M2', xb - sgn * 2.8, xk, y, 0.3)
            via(c, xk, y, 2, 3)
            if pin == 'OUT':
                vline(c, 'M3', xk, A1.y[ap], y, 0.3)
                via(c, xk, A1.y[ap], 2, 3)
                A1.reach(ap, xk)
            else:
                vline(c, 'M3', xk, y, A2.y[up[pin]], 0.3)
                via(c, xk, A2.y[up[pin]], 2, 3)
                A2.reach(up[pin], xk)
        xk = xb - sgn * (3.4 + 0.7 * 5)                 # VSS: the ptap's Metal1
        hline(c, 'M1', xb - sgn * 2.8, xk, yb - 5.2, 0.3)
        via(c, xk, yb - 5.2, 1, 3)
        vline(c, 'M3', xk, yb - 5.2, A2.y['VSS'], 0.3)
        via(c, xk, A2.y['VSS'], 2, 3)
        A2.reach('VSS', xk)

    # ---- spines, shields and ports ---------------------------------------------
    for net, x in SPINE.items():
        chans = {'VDDA': (B2, A2), 'VSS': (B2, B1, A2), 'VREFP': (B2, A1), 'VREFN': (B2, A1)}[net]
        ys = []
        for ch in chans:
            for n in ch.y:
                if n.rstrip('2') == net:
                    via(c, x, ch.y[n], 2, 3)
                    ch.reach(n, x)
                    ys.append(ch.y[n])
        vline(c, 'M3', x, min(ys), max(ys), 0.8)
    # the two VSS shields span the virtual grounds' tracks
    for n in ('VSS', 'VSS2'):
        B1.reach(n, max(B1.xs['XN'] + B1.xs['XP']))
    for ch, nets in ((A2, A2.y), (A1, ('VREFP', 'VREFN')),
                     (B2, ('IB', 'PD', 'P2B', 'P1B', 'P2', 'P1', 'RST', 'CIS', 'CIX', 'COS', 'COX')),
                     (B1, ('VCMI', 'OUTP'))):
        for net in nets:
            ch.reach(net, X_LABEL)
            label(c, net, 'M2', X_LABEL, ch.y[net])
    label(c, 'OUTN', 'M2', max(B1.xs['OUTN']), B1.y['OUTN'])
    for ch in (A1, A2, B1, B2):
        ch.draw()
    return c


if __name__ == '__main__':
    ly = db.Layout()
    ly.technology_name = 'sg13g2'
    top = draw(ly, with_ota=not os.environ.get('PUMOD_NO_OTA'))
    os.makedirs('build/layout', exist_ok=True)
    ly.write('build/layout/pumod_int.gds')
    bb = top.dbbox()
    print('build/layout/pumod_int.gds: %.2f x %.2f um = %.0f um2'
          % (bb.width(), bb.height(), bb.width() * bb.height()))
