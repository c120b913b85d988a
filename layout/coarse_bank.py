"""Draws the coarse bank (spice/coarse_bank.sp) on SKY130 with gdstk: build/layout/coarse_bank.gds.

The bank is 63 improved differential switched-tuning units ("Realization of a voltage controlled
oscillator using 0.35 um SiGe-BiCMOS technology for multi-band applications", section 3.2.3
"Switch Method"): MIM - switch - MIM across the tank, the switch's gate, drain and source each
fed through a res_high_po resistor.  Eight rows of eight unit slots, rows mirrored in pairs so
that each tank rail (met4, horizontal) is shared by two rows; each side's rails meet in a
comb (met4 under met5) that never crosses the other side's: outn's from the left, outp's from
the right.  A unit is drawn once for each set of tracks and placed 63 times, so every unit has
the same wire to its rails and lines.

A unit, from its outn rail up: the row's line channel (met2 tracks: vss, then g and d of the
row's bits), MIM_n, the switch (ten fingers of 5 um, gate bar below them), MIM_p, the outp
rail.  Beside them the three feeds, serpentines of res_high_po_0p35 (l ~100 um): gi's (to the
gate bar) and nb's (to MIM_n's bottom plate) of four legs with both heads at the channel, na's
of five legs with its node head at the top, beside MIM_p's bottom plate.
Each row starts with its bits' drivers (two inverters a bit, k fingers each, the row's share
of the schematic's k).

Usage: python3 layout/coarse_bank.py [--png docs/img/coarse_bank_layout.png]
The GDS goes to build/layout/ (never committed); the PNG is a small picture for the docs.
"""
import argparse
import os
import sys

import gdstk

# ---- kit layers (GDS layer, datatype) -----------------------------------------------------
NWELL, DIFF, TAP, POLY, LICON, LI, MCON = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44)
MET1, VIA1, MET2, VIA2, MET3, VIA3, MET4, VIA4, MET5 = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20), (71, 44), (72, 20)
CAPM, NSDM, PSDM, NPC, HVI, HVNTM, RPM, POLYRES = (89, 44), (93, 44), (94, 20), (95, 20), (75, 20), (125, 20), (86, 20), (66, 13)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5), MET5: (72, 5), LI: (67, 5)}

GRID = 0.005


def snap(v):
    return round(round(v / GRID) * GRID, 4)


class Cell:
    """A gdstk cell with rectangle and via helpers, in um."""

    def __init__(self, lib, name):
        self.c = lib.new_cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        assert x1 > x0 and y1 > y0, (layer, x0, y0, x1, y1)
        self.c.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def label(self, layer, text, x, y):
        lay = LABEL[layer]
        self.c.add(gdstk.Label(text, (snap(x), snap(y)), layer=lay[0], texttype=lay[1]))

    def place(self, cell, x, y, mirror=False):
        self.c.add(gdstk.Reference(cell.c, (snap(x), snap(y)), x_reflection=mirror))

    def cuts(self, layer, size, pitch, x0, y0, x1, y1):
        """An array of square cuts centred in the box x0..x1, y0..y1."""
        nx = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
        ny = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
        cx0 = (x0 + x1 - (nx - 1) * pitch - size) / 2
        cy0 = (y0 + y1 - (ny - 1) * pitch - size) / 2
        for i in range(nx):
            for j in range(ny):
                x, y = snap(cx0 + i * pitch), snap(cy0 + j * pitch)
                self.rect(layer, x, y, x + size, y + size)

    # via stacks: the box is the cut area; each level's metal encloses it as the kit asks
    def mcon(self, x0, y0, x1, y1):          # li to met1
        self.cuts(MCON, 0.17, 0.36, x0, y0, x1, y1)

    def via1(self, x0, y0, x1, y1):          # met1 to met2 (0.15 cuts, 0.17 space)
        self.cuts(VIA1, 0.15, 0.32, x0, y0, x1, y1)

    def via2(self, x0, y0, x1, y1):          # met2 to met3 (0.2 cuts, 0.2 space)
        self.cuts(VIA2, 0.2, 0.4, x0, y0, x1, y1)

    def via3(self, x0, y0, x1, y1):          # met3 to met4 (0.2 cuts, 0.2 space)
        self.cuts(VIA3, 0.2, 0.4, x0, y0, x1, y1)

    def via4(self, x0, y0, x1, y1):          # met4 to met5 (0.8 cuts, 0.8 space)
        self.cuts(VIA4, 0.8, 1.6, x0, y0, x1, y1)

    def stack12(self, x0, y0, x1, y1):
        """met1 and met2 over the box, with via1 cuts 0.085 inside it."""
        self.rect(MET1, x0, y0, x1, y1)
        self.rect(MET2, x0, y0, x1, y1)
        self.via1(x0 + 0.085, y0 + 0.085, x1 - 0.085, y1 - 0.085)

    def stack23(self, x0, y0, x1, y1):
        """met2 and met3 over the box, with via2 cuts 0.085 inside it."""
        self.rect(MET2, x0, y0, x1, y1)
        self.rect(MET3, x0, y0, x1, y1)
        self.via2(x0 + 0.085, y0 + 0.085, x1 - 0.085, y1 - 0.085)

    def stack13(self, x0, y0, x1, y1):
        """met1 up to met3 over the box (stack12 and stack23)."""
        self.stack12(x0, y0, x1, y1)
        self.stack23(x0, y0, x1, y1)


# ---- the switch: nfet_g5v0d10v5, W 50 = 10 fingers x 5 um, L 0.5 ------------------------
NF, WF, LG = 10, 5.0, 0.5
SD = 0.29                     # source/drain stripe between gates (licon 0.17 + 2 x 0.06)
FP = LG + SD                  # finger pitch 0.79 (the kit's generator draws the same)
DIFF_W = NF * FP + SD         # 8.19


def switch(u, x0, y0):
    """The switch with its diffusion's lower left corner at x0, y0.  Stripe i (0..10) is na
    (drain) for even i and nb (source) for odd i; na stripes' met1 rise to a met1 bus above the
    diffusion, nb stripes' met1 fall to one below; the gates join in a poly bar under the nb
    bus.  Returns the places the unit connects to."""
    x1, y1 = x0 + DIFF_W, y0 + WF
    u.rect(DIFF, x0, y0, x1, y1)
    u.rect(HVI, x0 - 0.185, y0 - 0.185, x1 + 0.185, y1 + 0.185)      # as the kit's generator
    u.rect(HVNTM, x0 - 0.185, y0 - 0.185, x1 + 0.185, y1 + 0.185)    # as the kit's Magic writes
    u.rect(NSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    bar0, bar1 = y0 - 0.9, y0 - 0.4                                   # gate bar, 0.4 below diff
    for i in range(NF):
        gx = x0 + SD + i * FP
        u.rect(POLY, gx, bar1 - 0.01, gx + LG, y1 + 0.13)              # poly.8 overhang 0.13
    u.rect(POLY, x0 + SD, bar0, x1 + 0.6, bar1)
    # gate contacts along the bar, li strip to the right end, and the gi pad (met1) there
    u.rect(NPC, x0 + SD - 0.1, bar0 - 0.1, x1 + 0.7, bar1 + 0.1)
    for i in range(NF):
        cx = x0 + SD + i * FP + LG / 2
        u.rect(LICON, cx - 0.085, bar0 + 0.165, cx + 0.085, bar0 + 0.335)
    u.rect(LICON, x1 + 0.3, bar0 + 0.165, x1 + 0.47, bar0 + 0.335)
    u.rect(LI, x0 + SD, bar0 + 0.085, x1 + 0.55, bar1 - 0.085)
    u.rect(MCON, x1 + 0.3, bar0 + 0.165, x1 + 0.47, bar0 + 0.335)
    gi_pad = (x1 + 0.2, bar0 + 0.05, x1 + 0.57, bar1 - 0.05)
    u.rect(MET1, *gi_pad)
    # source/drain stripes
    for i in range(NF + 1):
        cx = x0 + i * FP + SD / 2
        u.cuts(LICON, 0.17, 0.34, cx - 0.085, y0 + 0.1, cx + 0.085, y1 - 0.1)
        u.rect(LI, cx - 0.085, y0, cx + 0.085, y1)
        u.cuts(MCON, 0.17, 0.36, cx - 0.085, y0 + 0.1, cx + 0.085, y1 - 0.1)
        if i % 2 == 0:   # na: met1 up to the na bus
            u.rect(MET1, cx - 0.115, y0 + 0.05, cx + 0.115, y1 + 0.8)
        else:            # nb: met1 down to the nb bus
            u.rect(MET1, cx - 0.115, y0 - 0.8, cx + 0.115, y1 - 0.05)
    na_bus = (x0, y1 + 0.4, x1, y1 + 0.8)
    nb_bus = (x0, y0 - 0.8, x1, y0 - 0.4)
    for bus in (na_bus, nb_bus):
        u.rect(MET1, *bus)
        u.rect(MET2, *bus)
        u.via1(bus[0] + 0.1, bus[1] + 0.085, bus[2] - 0.1, bus[3] - 0.085)
        u.via2(bus[0] + 0.1, bus[1] + 0.1, bus[2] - 0.1, bus[3] - 0.1)
    return {"gi_pad": gi_pad, "na_bus": na_bus, "nb_bus": nb_bus}


# ---- the MIM: cap_mim_m3_1 5 x 5 um ------------------------------------------------------
MIM = 5.0


def mim(u, cx, y_capm, plate):
    """capm MIM x MIM with its lower edge at y_capm, centred on cx; the met3 bottom plate is
    the box given (it holds the capm with 0.2 to spare); the top plate's met4 covers the capm
    0.195 inside, with via3 on a 0.4 grid."""
    x0, x1 = cx - MIM / 2, cx + MIM / 2
    u.rect(MET3, *plate)
    u.rect(CAPM, x0, y_capm, x1, y_capm + MIM)
    u.rect(MET4, x0 + 0.195, y_capm + 0.195, x1 - 0.195, y_capm + MIM - 0.195)
    u.via3(x0 + 0.4, y_capm + 0.4, x1 - 0.4, y_capm + MIM - 0.4)
    return (x0 + 0.195, x1 - 0.195)


# ---- the feeds: res_high_po_0p35 serpentines, l ~100 um ----------------------------------
RW, RGAP = 0.35, 0.21          # width, gap between legs of one resistor (poly.2 for precision res)
RPITCH = RW + RGAP
HEAD = 2.08                     # poly beyond the body at each end: licon 0.19 x 2.0 (licon.1c)
RES_SPACE = 0.48                # between resistors (the kit's generator's spacing)
RES_L = 100.0                   # the schematic's l


def leg_length(legs):
    """Magic reads a serpentine's l along its centre line: legs x leg + (legs - 1) x pitch."""
    return (RES_L - (legs - 1) * RPITCH) / legs


def res_width(legs):
    return legs * RW + (legs - 1) * RGAP


def feed(u, x0, y0, legs):
    """One serpentine of `legs` legs, leftmost leg at x0, its first head's lower edge at y0.  The
    last head is at the bottom for an even count, at the top for an odd one.  Returns the two
    heads' met1 pads (first, last)."""
    yb, leg = y0 + HEAD, leg_length(legs)
    for k in range(legs):
        lx = x0 + k * RPITCH
        u.rect(POLY, lx, yb, lx + RW, yb + leg)
        u.rect(POLYRES, lx, yb, lx + RW, yb + leg)
    for k in range(legs - 1):            # bends alternate: top after leg 0, bottom after leg 1 ...
        lx = x0 + k * RPITCH
        yy = (yb + leg, yb + leg + RW) if k % 2 == 0 else (yb - RW, yb)
        u.rect(POLY, lx, yy[0], lx + RPITCH + RW, yy[1])
        u.rect(POLYRES, lx, yy[0], lx + RPITCH + RW, yy[1])
    pads = []
    for k in (0, legs - 1):              # heads: licon 0.19 x 2.0 on the poly beyond the body
        lx = x0 + k * RPITCH
        if k % 2 == 0 and k > 0:         # at the top
            h0, h1 = yb + leg, yb + leg + HEAD
            u.rect(POLY, lx, h0, lx + RW, h1)
            u.rect(LICON, lx + 0.08, h0, lx + 0.27, h1 - 0.08)
            u.rect(LI, lx, h0 - 0.08, lx + RW, h1)
            pad = (lx + 0.05, h0 + 0.03, lx + 0.3, h1 - 0.05)
        else:
            h0, h1 = y0, yb
            u.rect(POLY, lx, h0, lx + RW, h1)
            u.rect(LICON, lx + 0.08, h0 + 0.08, lx + 0.27, h1)
            u.rect(LI, lx, h0, lx + RW, h1 + 0.08)
            pad = (lx + 0.05, h0 + 0.05, lx + 0.3, h1 - 0.03)
        u.cuts(MCON, 0.17, 0.36, lx + 0.09, h0 + 0.1, lx + 0.26, h1 - 0.1)
        u.rect(MET1, *pad)
        pads.append(pad)
    return pads


def feed_implants(u, x0, y0, x1, y1):
    """rpm, psdm and npc over a block of feeds whose poly spans x0..x1, y0..y1."""
    u.rect(NPC, x0 - 0.095, y0 - 0.095, x1 + 0.095, y1 + 0.095)
    u.rect(PSDM, x0 - 0.11, y0 - 0.11, x1 + 0.11, y1 + 0.11)
    u.rect(RPM, x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)


# ---- the unit ------------------------------------------------------------------------------
RAIL = 1.0            # half of a rail (met4, 2 um) inside each row
TRACK0, TRACK_P, TRACK_W = 2.15, 0.6, 0.3     # the channel's met2 tracks (7: vss, g, d x3)
XA0 = 1.5             # the switch's diffusion starts here (a ptap strip left of it)
H = 37.0              # row height, rail centre to rail centre (the feeds' height sets it)
YC = H / 2            # the unit's centre line: switch, MIMs and their wires are symmetric about it
YD0 = YC - WF / 2     # the switch's diffusion, y
YN, YP = 7.6, 24.4    # MIM_n's and MIM_p's capm, lower edges (YC -+ 8.4 to their centres)
YHEAD = 6.8           # the feeds' heads start here (above the channel)
XB0 = 11.2            # the first feed's first leg
UNIT_W = 20.0


FEED_LEGS = (4, 4, 5)
FEED_X = [XB0, XB0 + res_width(4) + RES_SPACE, XB0 + 2 * (res_width(4) + RES_SPACE)]


def track_y(t):
    return TRACK0 + t * TRACK_P


def unit(lib, g_track, d_track):
    """One unit, connected to the tracks g_track and d_track of its row (vss is track 0)."""
    u = Cell(lib, f"coarse_bank_unit_t{g_track}{d_track}")
    cx = XA0 + DIFF_W / 2
    sw = switch(u, XA0, YD0)
    # MIM_n below the switch and MIM_p above it, mirror images about the switch's centre line;
    # each bottom plate (met3) covers its bus of stripes, each top plate reaches its rail by a
    # 1 um met4 strap (narrow: it crosses the line channel, and its 0.4 ohm is nothing beside
    # the MIM's 940 ohm at 3.2 GHz)
    nb_bus, na_bus = sw["nb_bus"], sw["na_bus"]
    yn, yp = YN, YP
    mim(u, cx, yn, (cx - 2.7, yn - 0.2, cx + 2.7, nb_bus[3]))
    mim(u, cx, yp, (cx - 2.7, na_bus[1], cx + 2.7, yp + MIM + 0.2))
    u.rect(MET3, *nb_bus)
    u.rect(MET3, *na_bus)
    u.rect(MET4, cx - 0.5, 0, cx + 0.5, yn + 1.0)
    u.rect(MET4, cx - 0.5, yp + MIM - 1.0, cx + 0.5, H)
    # ptap strip left of the switch (body = vss), met1 down to track 0
    tx0, tx1 = 0.35, 0.69
    u.rect(TAP, tx0, YD0, tx1, YD0 + WF)
    u.rect(PSDM, tx0 - 0.125, YD0 - 0.125, tx1 + 0.125, YD0 + WF + 0.125)
    u.cuts(LICON, 0.17, 0.34, tx0 + 0.085, YD0 + 0.1, tx1 - 0.085, YD0 + WF - 0.1)
    u.rect(LI, tx0 + 0.04, YD0, tx1 - 0.04, YD0 + WF)
    u.cuts(MCON, 0.17, 0.36, tx0 + 0.085, YD0 + 0.1, tx1 - 0.085, YD0 + WF - 0.1)
    u.rect(MET1, tx0 + 0.03, track_y(0) - 0.03, tx1 - 0.03, YD0 + WF)
    u.via1(tx0 + 0.03, track_y(0) + 0.0, tx1 - 0.03, track_y(0) + TRACK_W)
    # the three feeds: gi and nb of four legs (both heads at the channel), na of five (its node
    # head at the top, beside MIM_p, so that na's wire is as short as nb's)
    legs, xs = FEED_LEGS, FEED_X
    pads = [feed(u, x, YHEAD, n) for x, n in zip(xs, legs)]
    top = YHEAD + HEAD + max(leg_length(n) + (RW if n % 2 == 0 else HEAD) for n in legs)
    feed_implants(u, xs[0], YHEAD, xs[-1] + res_width(legs[-1]), top)
    (gi_node, g_head), (d_head_b, nb_node), (d_head_a, na_node) = pads
    # line heads down to their tracks (met1, via1 on the track)
    for pad, t in ((g_head, g_track), (d_head_b, d_track), (d_head_a, d_track)):
        u.rect(MET1, pad[0], track_y(t), pad[2], pad[3])
        u.rect(MET1, pad[0] - 0.05, track_y(t) - 0.03, pad[2] + 0.05, track_y(t) + TRACK_W + 0.03)
        u.via1(pad[0], track_y(t), pad[2], track_y(t) + TRACK_W)
    # gi: gate pad down the gap to the gi head
    gp = sw["gi_pad"]
    gx0 = gp[0]
    u.rect(MET1, gx0, YHEAD + 0.6, gx0 + 0.3, gp[3])
    u.rect(MET1, gx0, YHEAD + 0.6, gi_node[2], YHEAD + 0.9)
    # nb: head up to met3, left to MIM_n's bottom plate
    u.stack13(nb_node[0] - 0.05, YHEAD + 0.3, nb_node[2] + 0.05, YHEAD + 0.9)
    u.rect(MET3, cx, YHEAD + 0.3, nb_node[2] + 0.05, YHEAD + 0.9)
    # na: top head up to met3, left to MIM_p's bottom plate (the mirror of nb's wire)
    ya = 2 * YC - (YHEAD + 0.9)
    u.stack13(na_node[0] - 0.05, ya, na_node[2] + 0.05, ya + 0.6)
    u.rect(MET3, cx, ya, na_node[2] + 0.05, ya + 0.6)
    return u


# ---- the drivers: CMOS inverter of k fingers (nfet_01v8 0.42/0.15, pfet_01v8 0.84/0.15) ---
LG_L, SD_L = 0.15, 0.35       # gate length; stripe between gates (licon 0.17, 0.09 to each gate)
FP_L = LG_L + SD_L
WN, WP = 0.42, 0.84
YN0, YP0 = 0.0, 1.6           # ndiff and pdiff, y, in the inverter's frame
BAR0, BAR1 = 0.75, 1.08       # poly bar joining the gates between the diffusions
YVSS, YVDD = (-1.1, -0.6), (3.04, 3.54)    # met1 rails over the taps
INV_IN = 0.9                  # input contact's width left of the first gate's stripe


def inverter(u, x0, y0, k):
    """Inverter of k fingers with its first stripe at x0 (frame y0).  Sources (even stripes) run
    in li to the taps, drains (odd stripes) rise in met1 to an output bar at the poly bar's
    height.  Returns (input pad, output bar, right end x)."""
    xl = x0 + INV_IN
    x1 = xl + k * FP_L + SD_L
    u.rect(DIFF, xl, y0 + YN0, x1, y0 + YN0 + WN)
    u.rect(NSDM, xl - 0.125, y0 + YN0 - 0.125, x1 + 0.125, y0 + YN0 + WN + 0.125)
    u.rect(DIFF, xl, y0 + YP0, x1, y0 + YP0 + WP)
    u.rect(PSDM, xl - 0.125, y0 + YP0 - 0.125, x1 + 0.125, y0 + YP0 + WP + 0.125)
    for i in range(k):
        gx = xl + SD_L + i * FP_L
        u.rect(POLY, gx, y0 + YN0 - 0.13, gx + LG_L, y0 + YP0 + WP + 0.13)
    u.rect(POLY, x0 + 0.05, y0 + BAR0, xl + SD_L + (k - 1) * FP_L + LG_L, y0 + BAR1)
    u.rect(LICON, x0 + 0.13, y0 + BAR0 + 0.08, x0 + 0.3, y0 + BAR0 + 0.25)
    u.rect(NPC, x0 - 0.05, y0 + BAR0 - 0.1, x0 + 0.48, y0 + BAR1 + 0.1)
    u.rect(LI, x0 + 0.05, y0 + BAR0 + 0.0, x0 + 0.38, y0 + BAR1)
    u.rect(MCON, x0 + 0.13, y0 + BAR0 + 0.08, x0 + 0.3, y0 + BAR0 + 0.25)
    inp = (x0 + 0.0, y0 + BAR0 - 0.02, x0 + 0.43, y0 + BAR1 + 0.02)
    u.rect(MET1, *inp)
    outs = []
    for j in range(k + 1):
        cx = xl + j * FP_L + SD_L / 2
        for yd, w in ((YN0, WN), (YP0, WP)):
            u.cuts(LICON, 0.17, 0.34, cx - 0.085, y0 + yd + 0.06, cx + 0.085, y0 + yd + w - 0.06)
        if j % 2 == 0:   # source: li to both taps
            u.rect(LI, cx - 0.085, y0 + YVSS[0] + 0.1, cx + 0.085, y0 + YN0 + WN)
            u.rect(LI, cx - 0.085, y0 + YP0, cx + 0.085, y0 + YVDD[1] - 0.1)
        else:            # drain: li on each diffusion, met1 joining them
            for yd, w in ((YN0, WN), (YP0, WP)):
                u.rect(LI, cx - 0.085, y0 + yd, cx + 0.085, y0 + yd + w)
                u.cuts(MCON, 0.17, 0.36, cx - 0.085, y0 + yd + 0.06, cx + 0.085, y0 + yd + w - 0.06)
            u.rect(MET1, cx - 0.115, y0 + YN0 + 0.03, cx + 0.115, y0 + YP0 + WP - 0.03)
            outs.append(cx)
    out = (outs[0] - 0.115, y0 + BAR0 - 0.02, x1 + 0.6, y0 + BAR1 + 0.02)
    u.rect(MET1, *out)
    return inp, out, x1


def driver_row(u, x0, y0, ks):
    """Taps, rails and the inverters of one row's drivers, left to right, with k in ks.  Returns
    the list of (input pad, output bar) and the block's right end."""
    placed, x = [], x0
    for k in ks:
        inp, out, x1 = inverter(u, x, y0, k)
        placed.append((inp, out))
        x = x1 + 0.9
    xr = x - 0.3
    # p tap under the n devices, n tap over the p devices in the nwell
    u.rect(TAP, x0, y0 + YVSS[0] + 0.08, xr, y0 + YVSS[1] - 0.08)
    u.rect(PSDM, x0 - 0.125, y0 + YVSS[0] - 0.045, xr + 0.125, y0 + YVSS[1] + 0.045)
    u.rect(TAP, x0, y0 + YVDD[0] + 0.08, xr, y0 + YVDD[1] - 0.08)
    u.rect(NSDM, x0 - 0.125, y0 + YVDD[0] - 0.045, xr + 0.125, y0 + YVDD[1] + 0.045)
    u.rect(NWELL, x0 - 0.3, y0 + YP0 - 0.2, xr + 0.3, y0 + YVDD[1] + 0.2)
    for ys in (YVSS, YVDD):
        u.cuts(LICON, 0.17, 0.34, x0 + 0.1, y0 + ys[0] + 0.165, xr - 0.1, y0 + ys[1] - 0.165)
        u.rect(LI, x0, y0 + ys[0] + 0.1, xr, y0 + ys[1] - 0.1)
        u.mcon(x0 + 0.1, y0 + ys[0] + 0.165, xr - 0.1, y0 + ys[1] - 0.165)
        u.rect(MET1, x0 - 0.0, y0 + ys[0], xr, y0 + ys[1])
    return placed, xr


# ---- rows and the bank -----------------------------------------------------------------------
SLOTS = 8
# row: [(bit, units, line suffix)], as spice/coarse_bank.sp lists them
ROWS = [[(0, 1, ""), (1, 2, ""), (2, 4, "")], [(3, 8, "")], [(4, 8, "a")], [(4, 8, "b")],
        [(5, 8, "a")], [(5, 8, "b")], [(5, 8, "c")], [(5, 8, "d")]]
DRV_X0 = -30.0          # the drivers' first input contact
DRV_Y0 = 8.6            # the drivers' n diffusion, in the row's frame
SPINE_X = {"vss": -50.0, "vdd": -48.0, "b0": -46.0, "b1": -44.0, "b2": -42.0, "b3": -40.0,
           "b4": -38.0, "b5": -36.0}       # met3 spines, 1.2 um wide, each in its rows only
SPINE_W = 1.2
Y_IN = 12.7             # the first input's met2 route to its spine, above the drivers
TANK_X0 = -8.0          # outn's spine starts here; outp's mirrors it beyond the last slot
TANK_W, TANK_GAP = 4.0, 2.0


def row_cell(lib, r, units):
    """Row r: its drivers, the channel's tracks and its units (cells by track pair)."""
    u = Cell(lib, f"coarse_bank_row{r}")
    bits = ROWS[r]
    ks = [k for _, n, _ in bits for k in (max(1, n // 2),) * 2]
    placed, xr = driver_row(u, DRV_X0, DRV_Y0, ks)
    slot = 0
    track_end = {}
    for b, (bit, n, _) in enumerate(bits):
        gt, dt = 1 + 2 * b, 2 + 2 * b
        for _ in range(n):
            u.place(units[(gt, dt)], slot * UNIT_W, 0)
            slot += 1
        track_end[gt] = track_end[dt] = (slot - 1) * UNIT_W + FEED_X[2] + 0.5
        # d: output of the first inverter into the second's input, and down to its track
        (inp_i, out_i), (inp_j, out_j) = placed[2 * b], placed[2 * b + 1]
        u.rect(MET1, out_i[0], out_i[1], inp_j[2], out_i[3])
        for (out, t) in ((out_i, dt), (out_j, gt)):
            xo = out_j[2] - 0.7 if out is out_j else inp_j[0] - 0.55
            u.stack13(xo, out[1], xo + 0.5, out[3])            # up from the output bar
            u.rect(MET3, xo, track_y(t) - 0.1, xo + 0.5, out[3])  # down over the other tracks
            u.stack23(xo, track_y(t) - 0.1, xo + 0.5, track_y(t) + TRACK_W + 0.1)
            u.rect(MET2, xo, track_y(t), track_end[t], track_y(t) + TRACK_W)
    # vss track: from the vss spine to the last unit; the drivers' vss rail joins it
    u.rect(MET2, SPINE_X["vss"], track_y(0), (slot - 1) * UNIT_W + 1.0, track_y(0) + TRACK_W)
    # spines: vss and vdd in every row, each bit's input in its rows
    for name in ["vss", "vdd"] + [f"b{bit}" for bit, _, _ in bits]:
        x = SPINE_X[name]
        u.rect(MET3, x, 0, x + SPINE_W, H)
    xs = SPINE_X["vss"]
    u.stack23(xs, track_y(0) - 0.1, xs + SPINE_W, track_y(0) + TRACK_W + 0.1)
    for name, ys in (("vss", YVSS), ("vdd", YVDD)):
        x = SPINE_X[name]
        u.rect(MET1, x, DRV_Y0 + ys[0], DRV_X0 + 0.5, DRV_Y0 + ys[1])
        u.stack13(x, DRV_Y0 + ys[0], x + SPINE_W, DRV_Y0 + ys[1])
    # inputs: met2 up from each bit's first inverter to its own height, left to its spine
    for b, (bit, _, _) in enumerate(bits):
        inp = placed[2 * b][0]
        y = Y_IN + 0.6 * b
        x = SPINE_X[f"b{bit}"]
        u.stack12(inp[0], inp[1], inp[2], inp[3])
        u.rect(MET2, inp[0], inp[1], inp[2], y + 0.3)
        u.rect(MET2, x, y, inp[2], y + 0.3)
        u.stack23(x, y - 0.05, x + SPINE_W, y + 0.35)
    return u


def bank(lib):
    units = {}
    for gt, dt in ((1, 2), (3, 4), (5, 6)):
        units[(gt, dt)] = unit(lib, gt, dt)
    top = Cell(lib, "coarse_bank")
    for r in range(len(ROWS)):
        rc = row_cell(lib, r, units)
        mirror = r % 2 == 1
        top.place(rc, 0, (r + 1) * H if mirror else r * H, mirror=mirror)
    # tank rails: met4 on every row boundary, outn on even ones (row 0 has outn below).  The
    # sides meet in two combs that never cross: outn's rails run from its spine at the left,
    # outp's from its spine at the right, each spine met4 under met5.
    nrail = len(ROWS) + 1
    x_units = SLOTS * UNIT_W
    combs = {"outn": (TANK_X0, TANK_X0 + TANK_W), "outp": (x_units + TANK_GAP, x_units + TANK_GAP + TANK_W)}
    for i in range(nrail):
        if i % 2 == 0:
            top.rect(MET4, combs["outn"][0], i * H - RAIL, x_units, i * H + RAIL)
        else:
            top.rect(MET4, TANK_X0 + TANK_W + TANK_GAP, i * H - RAIL, combs["outp"][1], i * H + RAIL)
    for side, (x0, x1) in combs.items():
        top.rect(MET4, x0, -RAIL, x1, (nrail - 1) * H + RAIL)
        top.rect(MET5, x0, -RAIL, x1, (nrail - 1) * H + RAIL)
        top.via4(x0 + 0.31, -RAIL + 0.31, x1 - 0.31, (nrail - 1) * H + RAIL - 0.31)
        top.label(MET5, side, (x0 + x1) / 2, (nrail - 1) * H / 2)
    # port labels on the spines
    for name, x in SPINE_X.items():
        r = 0 if name in ("vss", "vdd") else next(r for r, bits in enumerate(ROWS) if any(f"b{b}" == name for b, _, _ in bits))
        top.label(MET3, name, x + SPINE_W / 2, r * H + H / 2)
    return top


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default="build/layout/coarse_bank.gds")
    ap.add_argument("--cell", default="coarse_bank")
    ap.add_argument("--png")
    args = ap.parse_args(argv)
    lib = gdstk.Library("coarse_bank", unit=1e-6, precision=1e-9)
    top = bank(lib)
    os.makedirs(os.path.dirname(args.out) or ".", exist_ok=True)
    lib.write_gds(args.out)
    print(f"coarse_bank: wrote {args.out}")
    if args.png:
        picture(top.c, args.png)
    return 0


# A few layers, drawn bottom to top, for the docs' picture.
SHOWN = [(DIFF, "#4caf50"), (POLY, "#e53935"), (POLYRES, "#ff9800"), (MET1, "#1e88e5"),
         (MET2, "#8e24aa"), (MET3, "#00acc1"), (CAPM, "#fdd835"), (MET4, "#6d4c41"), (MET5, "#9e9e9e")]


def picture(cell, path):
    """A small PNG of the layout (matplotlib, flattened polygons of the layers in SHOWN)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection
    flat = cell.copy(cell.name + "_flat").flatten()
    fig, ax = plt.subplots(figsize=(6.0, 6.4), dpi=110)
    for layer, colour in SHOWN:
        polys = [p.points for p in flat.polygons if (p.layer, p.datatype) == layer]
        ax.add_collection(PolyCollection(polys, facecolors=colour, edgecolors="none",
                                         alpha=0.45, label=f"{layer[0]}/{layer[1]}"))
    (x0, y0), (x1, y1) = flat.bounding_box()
    ax.set_xlim(x0 - 2, x1 + 2)
    ax.set_ylim(y0 - 2, y1 + 2)
    ax.set_aspect("equal")
    ax.set_xlabel("x (um)")
    ax.set_ylabel("y (um)")
    names = ["diff", "poly", "res_high_po", "met1", "met2", "met3", "capm (MIM)", "met4", "met5"]
    ax.legend(handles=[plt.Rectangle((0, 0), 1, 1, color=c, alpha=0.6) for _, c in SHOWN],
              labels=names, fontsize=6, loc="upper left", bbox_to_anchor=(1.0, 1.0))
    ax.set_title(f"coarse_bank, {x1 - x0:.0f} x {y1 - y0:.0f} um (layout/coarse_bank.py)", fontsize=8)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    print(f"coarse_bank: wrote {path}")


if __name__ == "__main__":
    sys.exit(main())
