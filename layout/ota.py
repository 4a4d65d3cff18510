#------------------------------------------------------------------------------
# ota.py  -  layout of the folded-cascode opamp
#------------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pya
import draw

#==== floorplan ================================================================
# Rows from the bottom: small NMOS (E), NMOS signal and bias (D), PMOS with the
# input pair in its own well (C), CMFB-set tops (T), ib mirror (B), output
# loads (A). The power-down resistor and the vcn capacitor fill the left end,
# where the vdd well starts above the channel between rows C and T.

WIDTH    = 88.0
AXIS     = WIDTH / 2
HEIGHT   = 35.3
RAIL     = 1.4         # vss and vdd rail height
WIRE     = 0.3

ROW_E    = 2.2         # activ bottom, gates on top
ROW_D    = 8.6         # activ bottom, gates below
ROW_C    = 20.0        # activ top, gates on top
ROW_T    = 25.0        # activ bottom, gates below
ROW_B    = 27.6        # activ bottom, gates on top
ROW_A    = 31.1        # activ bottom, gates below

# channel between rows E and D
# p1 and p2 lie apart, with pd between them, because the phase lines run the
# whole width and 25 fF between them kicked p2 0.17 V below vss.
P1_Y     = 3.5
PD_Y     = 4.1
P2_Y     = 4.7
RB_Y     = 5.3
VOCM_Y   = 5.9
CTRL_Y   = 6.5
VBN_Y    = 7.1
VCN_Y    = 7.7

# channel between rows C and B
# vdd shields (0.2 um wide) lie between pdb and vcp, vtp and p1b, and p1b and
# p2b, and vdds between vcp and vtp. Side by side, pdb and vcp (9.5 fF) and vcp
# and vtp (8.5 fF) carried the rise of pdb at release into vtp, vdds coupled
# 7.4 fF into p1b, and 1.8 fF from p1b lifted p2b 20 mV over vdd.
PDB_Y    = 20.85
SH1_Y    = 21.31
VCP_Y    = 21.77
VDDS_Y   = 22.28
VTP_Y    = 22.79
SH2_Y    = 23.25
P1B_Y    = 23.71
SH3_Y    = 24.17
P2B_Y    = 24.63

# channel between rows B and A
IB_Y0    = 29.8
IB_Y1    = 30.9

PULL_X   = 29.1        # yp pull-down, left of the cascode column
SWITCH_X = 12.26       # left transmission gate of the p side

# capacitors (MIM boxes)
CC_MIM   = (AXIS - 23.5, 5.38, AXIS - 1.0, 27.88)
CS_MIM   = (9.5, 17.0, 18.4, 25.9)
CR_MIM   = (9.5, 5.5, 18.4, 14.4)
CN_MIM   = (1.4, 18.6, 7.9, 25.1)   # vcn to vss

# power-down resistor, legs upward, both heads at the bottom
RES_X    = 0.9
RES_Y    = 8.9
NOTCH_X  = 11.4        # left edge of the vdd well below the channel


METALS   = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
SPACING  = {"Metal1": 0.18, "Metal2": 0.21, "Metal3": 0.21, "Metal4": 0.21, "Metal5": 0.21}


def mirror(x):
    return WIDTH - x


def size(value):
    return "%gu" % value


#==== drawing with nets ========================================================

class Sheet:
    """The ota cell, with every wire kept by net for the overlap check."""

    def __init__(self, ly):
        self.ly = ly
        self.cell = ly.create_cell("ota")
        self.wires = []

    def rect(self, layer, x1, y1, x2, y2, net=None):
        box = draw.rect(self.cell, layer, x1, y1, x2, y2)
        if net is not None:
            self.wires.append((layer, box, net))
        return box

    def hwire(self, layer, x1, x2, y, net, width=WIRE):
        return self.rect(layer, min(x1, x2) - width / 2, y - width / 2,
                         max(x1, x2) + width / 2, y + width / 2, net)

    def vwire(self, layer, x, y1, y2, net, width=WIRE):
        return self.rect(layer, x - width / 2, min(y1, y2) - width / 2,
                         x + width / 2, max(y1, y2) + width / 2, net)

    def via(self, bottom, top, x, y, net, pad="v"):
        box = draw.via(self.cell, bottom, top, x, y)
        # lone pads on the middle metals would break the minimum area
        order = METALS.index(bottom), METALS.index(top)
        for name in METALS[order[0] + 1:order[1]]:
            if name == "Metal5" and top == "TopMetal1":
                continue
            if pad == "v":
                self.rect(name, x - 0.145, y - 0.25, x + 0.145, y + 0.25, net)
            else:
                self.rect(name, x - 0.25, y - 0.145, x + 0.25, y + 0.145, net)
        # the stack's own pads, taken from the variant that draw.via cached
        stack = draw.via_cell(self.ly, bottom, top)
        shift = box.center() - stack.bbox().center()
        for name in METALS:
            part = stack.bbox_per_layer(draw.layer(self.ly, name))
            if not part.empty():
                self.wires.append((name, part.moved(shift), net))
        return box

    def pin(self, layer, net, x1, y1, x2, y2):
        box = draw.pin(self.cell, layer, net, x1, y1, x2, y2)
        self.wires.append((layer, box, net))
        return box

    def clashes(self):
        """Pairs of wires of two nets closer than the metal's spacing."""
        found = []
        for layer, space in SPACING.items():
            wires = sorted((box.left, box, net) for name, box, net in self.wires if name == layer)
            for i, (_, box, net) in enumerate(wires):
                grown = box.enlarged(draw.nm(space) - 1, draw.nm(space) - 1)
                for left, other, other_net in wires[i + 1:]:
                    if left > grown.right:
                        break
                    if other_net != net and grown.overlaps(other):
                        found.append((layer, net, other_net, box, other))
        return found


#==== transistors ==============================================================

class Mos:
    """One kit MOS PCell, placed by the lower left corner of its Activ."""

    def __init__(self, sheet, kind, w, l, ng, x, y, nets, gate, top=None):
        self.sheet = sheet
        self.l = l
        self.ng = ng
        self.finger = round(w / ng, 3)
        self.pitch = l + 0.38
        self.width = ng * self.pitch + 0.3
        self.x0 = x
        self.y0 = y if top is None else top - self.finger
        self.y1 = self.y0 + self.finger
        self.x1 = x + self.width
        self.nets = [nets[i % 2] for i in range(ng + 1)] if len(nets) == 2 else nets
        self.gate_net = gate
        cell = draw.pcell(sheet.ly, kind, w=size(w), l=size(l), ng=str(ng))
        draw.place(sheet.cell, cell, self.x0, self.y0)
        for i, net in enumerate(self.nets):
            c = self.col(i)
            sheet.wires.append(("Metal1", pya.Box(draw.nm(c - 0.08), draw.nm(self.y0),
                                                  draw.nm(c + 0.08), draw.nm(self.y1)), net))
        self.bar_y = None

    def col(self, i):
        return self.x0 + 0.15 + i * self.pitch

    def gate_center(self, i):
        return self.x0 + 0.34 + i * self.pitch + self.l / 2

    def cols(self, net):
        return [self.col(i) for i, n in enumerate(self.nets) if n == net]

    def bar(self, side):
        """Poly strap over the finger ends with one contact a finger."""
        sheet = self.sheet
        pad = max(0.0, (0.30 - self.l) / 2)
        x1 = self.x0 + 0.34 - pad
        x2 = self.x0 + 0.34 + (self.ng - 1) * self.pitch + self.l + pad
        y = self.y1 + 0.18 if side == "top" else self.y0 - 0.48
        sheet.rect("GatPoly", x1, y, x2, y + 0.30)
        for i in range(self.ng):
            c = self.gate_center(i)
            draw.rect(sheet.cell, "Cont", c - 0.08, y + 0.07, c + 0.08, y + 0.23)
        m1 = self.gate_center(0) - 0.13, self.gate_center(self.ng - 1) + 0.13
        if m1[1] - m1[0] < 0.36:
            mid = (m1[0] + m1[1]) / 2
            m1 = mid - 0.18, mid + 0.18
        sheet.rect("Metal1", m1[0], y + 0.02, m1[1], y + 0.28, self.gate_net)
        # short fingers: columns lengthened away from the gate for Metal1 area
        if self.finger < 0.6:
            for i, net in enumerate(self.nets):
                c = self.col(i)
                if side == "top":
                    sheet.rect("Metal1", c - 0.08, self.y0 - 0.22, c + 0.08, self.y0, net)
                else:
                    sheet.rect("Metal1", c - 0.08, self.y1, c + 0.08, self.y1 + 0.22, net)
        self.bar_y = y + 0.15
        self.bar_x = m1
        return self.bar_y

    def extend_bar(self, x):
        """Widen the gate's Metal1 strap to reach x."""
        lo, hi = min(self.bar_x[0], x - 0.145), max(self.bar_x[1], x + 0.145)
        self.sheet.rect("Metal1", lo, self.bar_y - 0.13, hi, self.bar_y + 0.13, self.gate_net)
        self.bar_x = lo, hi

    def diode(self, i):
        """Gate to column i in Metal1, the bar being drawn first."""
        c = self.col(i)
        self.extend_bar(c)
        y1, y2 = (self.y1, self.bar_y) if self.bar_y > self.y1 else (self.bar_y, self.y0)
        self.sheet.rect("Metal1", c - 0.08, y1, c + 0.08, y2, self.gate_net)

    def strap(self, net, y, layer="Metal2", extra=()):
        """Vias on every column of net at height y, joined in Metal2."""
        xs = self.cols(net) + list(extra)
        for x in xs:
            self.sheet.via("Metal1", layer, x, y, net)
        if len(xs) > 1:
            self.sheet.hwire("Metal2", min(xs), max(xs), y, net)
        else:
            self.sheet.rect("Metal2", xs[0] - 0.145, y - 0.25, xs[0] + 0.145, y + 0.25, net)
        return xs

    def stub(self, x, y, top="Metal2"):
        """Metal1 from the gate strap to height y and a via up to top."""
        sheet = self.sheet
        sheet.rect("Metal1", x - 0.08, min(y, self.bar_y), x + 0.08, max(y, self.bar_y), self.gate_net)
        sheet.via("Metal1", top, x, y, self.gate_net)

    def reach(self, i, y):
        """Column i drawn on in Metal1 to height y, outside the Activ."""
        c = self.col(i)
        y1, y2 = (self.y1, y) if y > self.y1 else (y, self.y0)
        self.sheet.rect("Metal1", c - 0.08, y1 - 0.105 if y < self.y0 else y1,
                        c + 0.08, y2 + 0.105 if y > self.y1 else y2, self.nets[i])

    def short(self, net, y_far):
        """Every terminal of a dummy in Metal1, from the gate strap to y_far."""
        lo = self.col(0) - 0.08
        hi = self.col(self.ng) + 0.08
        y1, y2 = min(self.bar_y - 0.13, y_far), max(self.bar_y + 0.13, y_far)
        self.sheet.rect("Metal1", lo, y1, hi, y2, net)


def nmos(sheet, w, l, ng, x, y, nets, gate, top=None):
    return Mos(sheet, "nmos", w, l, ng, x, y, nets, gate, top)


def pmos(sheet, w, l, ng, x, y, nets, gate, top=None):
    return Mos(sheet, "pmos", w, l, ng, x, y, nets, gate, top)


def mirrored(width, x0):
    """Left edge of the device that mirrors one placed at x0."""
    return mirror(x0 + width)


def mos_width(l, ng):
    return ng * (l + 0.38) + 0.3


#==== block ====================================================================

def draw_ota(ly):
    return build(ly).cell


def build(ly):
    s = Sheet(ly)
    m1, m2, m3 = "Metal1", "Metal2", "Metal3"

    #---- rails and ties --------------------------------------------------------
    s.rect(m1, 0, 0, WIDTH, RAIL, "vss")
    s.pin(m2, "vss", 0, 0, WIDTH, RAIL)
    s.rect(m1, 0, HEIGHT - RAIL, WIDTH, HEIGHT, "vdd")
    s.pin(m2, "vdd", 0, HEIGHT - RAIL, WIDTH, HEIGHT)
    for i in range(40):
        xv = 1.1 + i * 2.2
        s.via(m1, m2, xv, RAIL / 2, "vss")
        s.via(m1, m2, xv, HEIGHT - RAIL / 2, "vdd")
    draw.place(s.cell, draw.pcell(ly, "ptap1", w=size(WIDTH - 1.0), l="1u"), 0.5, 0.2)
    draw.place(s.cell, draw.pcell(ly, "ntap1", w=size(WIDTH - 2.0), l="1u"), 1.0, HEIGHT - 1.3)

    # vdd well, notched around the tail well
    tail_well = (AXIS - 11.14, ROW_C - 5.31, AXIS + 11.14, ROW_C + 0.31)
    s.rect("NWell", NOTCH_X, tail_well[1], tail_well[0] - 1.8, HEIGHT - 0.06)
    s.rect("NWell", tail_well[2] + 1.8, tail_well[1], WIDTH - 1.0, HEIGHT - 0.06)
    s.rect("NWell", 1.0, tail_well[3] + 1.8, WIDTH - 1.0, HEIGHT - 0.06)
    s.rect("NWell", *tail_well)

    #---- row A: output loads ---------------------------------------------------
    wa = mos_width(2, 16)
    load_p = pmos(s, 32, 2, 16, AXIS - 0.3 - wa, ROW_A, ["vdds", "outp"], "ib")
    load_n = pmos(s, 32, 2, 16, AXIS + 0.3, ROW_A, ["vdds", "outn"], "ib")
    dummies_a = [pmos(s, 2, 2, 1, load_p.x0 - 0.6 - mos_width(2, 1), ROW_A, ["vdd", "vdd"], "vdd"),
                 pmos(s, 2, 2, 1, load_n.x1 + 0.6, ROW_A, ["vdd", "vdd"], "vdd")]
    s.rect("pSD", dummies_a[0].x0 - 0.18, ROW_A - 0.3, dummies_a[1].x1 + 0.18, ROW_A + 2.3)
    for dev in (load_p, load_n):
        dev.bar("bottom")
    for dev in dummies_a:
        dev.bar("bottom")
        dev.short("vdd", HEIGHT - RAIL)

    #---- row B: ib mirror ------------------------------------------------------
    x = AXIS - 38.1
    dummy_bl = pmos(s, 2, 2, 1, x, ROW_B, ["vdd", "vdd"], "vdd")
    x = dummy_bl.x1 + 0.6
    pbn = pmos(s, 4, 2, 2, x, ROW_B, ["vdds", "vbn"], "ib")
    bias = pmos(s, 20, 2, 10, pbn.x1 + 0.6, ROW_B, ["vdds", "ib"], "ib")
    tail = pmos(s, 28, 2, 14, bias.x1 + 0.6, ROW_B, ["vdds", "tail"], "ib")
    pcn = pmos(s, 4, 2, 2, tail.x1 + 0.6, ROW_B, ["vdds", "vcn"], "ib")
    dummy_br = pmos(s, 2, 2, 1, pcn.x1 + 0.6, ROW_B, ["vdd", "vdd"], "vdd")
    s.rect("pSD", dummy_bl.x0 - 0.18, ROW_B - 0.3, dummy_br.x1 + 0.18, ROW_B + 2.3)
    for dev in (pbn, bias, tail, pcn, dummy_bl, dummy_br):
        dev.bar("top")
    for dev in (dummy_bl, dummy_br):
        dev.short("vdd", dev.y0)
        s.via(m1, m3, dev.col(0), ROW_B + 1.0, "vdd")
        s.vwire(m3, dev.col(0), ROW_B + 1.0, HEIGHT - 0.7, "vdd")
        s.via(m2, m3, dev.col(0), HEIGHT - 0.7, "vdd")

    # gates of rows A and B share the ib line
    s.rect(m2, load_p.x0, IB_Y0, load_n.x1, IB_Y1, "ib")
    s.pin(m2, "ib", 0, IB_Y0, load_p.x0, IB_Y1)
    for dev in (load_p, load_n, pbn, bias, tail, pcn):
        for i in range(0, dev.ng, 2):
            s.via(m1, m2, dev.gate_center(i), dev.bar_y, "ib")

    # sources to vdds, drains to their nets
    ya_s, ya_d = ROW_A + 0.45, ROW_A + 1.55
    load_p.strap("vdds", ya_s)
    load_n.strap("vdds", ya_s)
    s.hwire(m2, load_p.col(16), load_n.col(0), ya_s, "vdds")
    load_p.strap("outp", ya_d)
    load_n.strap("outn", ya_d)

    yb_d, yb_s = ROW_B + 0.45, ROW_B + 1.55
    for dev in (pbn, bias, tail, pcn):
        dev.strap("vdds", yb_s)
    s.hwire(m2, pbn.col(0), pcn.col(2), yb_s, "vdds")
    pbn.strap("vbn", yb_d)
    bias.strap("ib", yb_d)
    tail.strap("tail", yb_d)
    pcn.strap("vcn", yb_d)
    s.via(m2, m3, AXIS - 10.0, yb_d, "ib")
    s.vwire(m3, AXIS - 10.0, yb_d, IB_Y0 + 0.3, "ib")
    s.via(m2, m3, AXIS - 10.0, IB_Y0 + 0.3, "ib")

    #---- row C: input pair in the tail well ------------------------------------
    # The pair shares one diffusion of 20 fingers in the order two dummies,
    # xmip (A), xmin (B), B, A, two dummies, so both centroids sit on the axis.
    # Each device is drawn as two ng=4 halves, which LVS merges. Neighbouring
    # PCells overlap on their end column, which is always tail.
    wd = mos_width(0.5, 1)
    pitch = 0.5 + 0.38
    x_row = AXIS - mos_width(0.5, 20) / 2
    units = []
    for start, ng, w, nets, gate in ((0, 2, 10, ["tail", "tail"], "tail"),
                                     (2, 4, 20, ["tail", "xp"], "inp"),
                                     (6, 4, 20, ["tail", "xn"], "inn"),
                                     (10, 4, 20, ["tail", "xn"], "inn"),
                                     (14, 4, 20, ["tail", "xp"], "inp"),
                                     (18, 2, 10, ["tail", "tail"], "tail")):
        units.append(pmos(s, w, 0.5, ng, x_row + start * pitch, 0, nets, gate, top=ROW_C))
    dummy_cl, in_pl, in_nl, in_nr, in_pr, dummy_cr = units
    taps = []
    for xt in (AXIS - 10.9, AXIS + 9.9):
        draw.place(s.cell, draw.pcell(ly, "ntap1", w="1u", l="5u"), xt, ROW_C - 5.0)
        taps.append(xt + 0.5)
    s.rect("pSD", dummy_cl.x0 - 0.18, ROW_C - 5.3, dummy_cr.x1 + 0.18, ROW_C + 0.3)

    # inp gates contacted above the row, inn gates below, each strap the same length
    for dev in (dummy_cl, in_pl, in_pr, dummy_cr):
        dev.bar("top")
    for dev in (in_nl, in_nr):
        dev.bar("bottom")
    for dev in (dummy_cl, dummy_cr):
        dev.short("tail", dev.y1)
    y_gate_hi, y_gate_lo = in_pl.bar_y, in_nl.bar_y
    strap_x = in_pl.gate_center(0) - 0.13, in_pr.gate_center(3) + 0.13
    s.rect(m1, strap_x[0], y_gate_hi - 0.13, strap_x[1], y_gate_hi + 0.13, "inp")
    s.rect(m1, strap_x[0], y_gate_lo - 0.13, strap_x[1], y_gate_lo + 0.13, "inn")

    # drains on two straps of equal span, tail on a third
    yc_d, yc_n, yc_s = ROW_C - 4.4, ROW_C - 2.8, ROW_C - 0.8
    span = in_pl.col(1), in_pr.col(3)
    for net, y in (("xp", yc_d), ("xn", yc_n)):
        for dev in units:
            for xc in dev.cols(net):
                s.via(m1, m2, xc, y, net)
        s.hwire(m2, span[0], span[1], y, net)
    columns = sorted(set(round(xc, 3) for dev in units for xc in dev.cols("tail")))
    for xc in columns + taps:
        s.via(m1, m2, xc, yc_s, "tail")
    s.hwire(m2, taps[0], taps[1], yc_s, "tail")
    for xt in (AXIS - 2.0, AXIS + 2.0):
        s.via(m2, m3, xt, yb_d, "tail")
        s.vwire(m3, xt, yb_d, yc_s, "tail")
        s.via(m2, m3, xt, yc_s, "tail")

    # inputs rise to the top edge
    # The pin columns lie over xp drains, so each input crosses the row on the
    # tail column beside it. Neither input then couples to one drain alone.
    x_inp = AXIS - 6.17
    for x_pin, x_cross, net in ((x_inp, in_pl.col(0), "inp"),
                                (mirror(x_inp), in_pr.col(4), "inn")):
        s.hwire(m3, x_pin, x_cross, y_gate_lo, net)
        s.vwire(m3, x_cross, y_gate_lo, y_gate_hi, net)
        s.hwire(m3, x_cross, x_pin, y_gate_hi, net)
        s.pin(m3, net, x_pin - 0.15, y_gate_hi - 0.15, x_pin + 0.15, HEIGHT)
    s.via(m1, m3, x_inp, y_gate_hi, "inp", pad="h")
    s.via(m1, m3, mirror(x_inp), y_gate_lo, "inn", pad="h")

    #---- row C: PMOS of the vdd well -------------------------------------------
    cas_p = pmos(s, 4, 0.5, 1, AXIS - 13.25 - wd, 0, ["tp", "yp"], "vcp", top=ROW_C)
    cas_n = pmos(s, 4, 0.5, 1, mirrored(wd, cas_p.x0), 0, ["yn", "tn"], "vcp", top=ROW_C)
    wg = mos_width(1, 1)
    cmd = pmos(s, 2, 1, 1, 23.43, 0, ["vdds", "vtp"], "vtp", top=ROW_C)
    dcp = pmos(s, 0.5, 1, 1, mirrored(wg, cmd.x0), 0, ["vcp", "vdds"], "vcp", top=ROW_C)
    ws = mos_width(0.13, 4)
    switch = pmos(s, 20, 0.13, 4, cmd.x0 - 1.5 - ws, 0, ["vdd", "vdds"], "pdl", top=ROW_C)
    wm = mos_width(0.13, 1)
    pdip = pmos(s, 0.3, 0.13, 1, switch.x0 - 0.7 - wm, 0, ["pdb", "vdd"], "pdl", top=ROW_C)
    puib = pmos(s, 4, 0.13, 1, pdip.x0 - 0.7 - wm, 0, ["ib", "vdd"], "pdb", top=ROW_C)
    putp = pmos(s, 1, 0.13, 1, puib.x0 - 0.7 - wm, 0, ["vtp", "vdd"], "pdb", top=ROW_C)
    for dev in (cas_p, cas_n, cmd, dcp, switch, pdip, puib, putp):
        dev.bar("top")

    cmd.diode(1)
    dcp.diode(0)
    for dev, net in ((cmd, "vdds"), (dcp, "vdds")):
        xv = dev.cols(net)[0]
        s.via(m1, m3, xv, ROW_C - 0.4, net)
        s.vwire(m3, xv, ROW_C - 0.4, VDDS_Y, net)
        s.via(m2, m3, xv, VDDS_Y, net)

    # gates to the channel above
    cmd.stub(cmd.gate_center(0), VTP_Y)
    for dev in (cas_p, cas_n, dcp):
        dev.stub(dev.gate_center(0), VCP_Y)
    for dev in (puib, putp):
        dev.stub(dev.gate_center(0), PDB_Y)

    #---- row T: CMFB-set tops ----------------------------------------------------
    wt = mos_width(1, 2)
    top_p = pmos(s, 4, 1, 2, AXIS - 0.3 - wt, ROW_T, ["vdds", "tp"], "vtp")
    top_n = pmos(s, 4, 1, 2, AXIS + 0.3, ROW_T, ["vdds", "tn"], "vtp")
    dummy_tl = pmos(s, 2, 1, 1, top_p.x0 - 0.6 - wg, ROW_T, ["vdd", "vdd"], "vdd")
    dummy_tr = pmos(s, 2, 1, 1, top_n.x1 + 0.6, ROW_T, ["vdd", "vdd"], "vdd")
    s.rect("pSD", dummy_tl.x0 - 0.18, ROW_T - 0.3, dummy_tr.x1 + 0.18, ROW_T + 2.3)
    for dev in (top_p, top_n, dummy_tl, dummy_tr):
        dev.bar("bottom")
    top_p.stub(top_p.gate_center(0), VTP_Y)
    top_n.stub(top_n.gate_center(1), VTP_Y)
    for dev, i in ((dummy_tl, 0), (dummy_tr, 1)):
        dev.short("vdd", dev.y0)
        s.via(m1, m3, dev.col(i), ROW_T + 0.3, "vdd")
        s.vwire(m3, dev.col(i), ROW_T + 0.3, HEIGHT - 0.7, "vdd")
        s.via(m2, m3, dev.col(i), HEIGHT - 0.7, "vdd")

    # tp and tn run over to the cascode sources
    yt_s, yt_d = ROW_T + 0.45, ROW_T + 1.55
    top_p.strap("vdds", yt_s)
    top_n.strap("vdds", yt_s)
    s.hwire(m2, top_p.col(2), top_n.col(0), yt_s, "vdds")
    for top_dev, cas, net in ((top_p, cas_p, "tp"), (top_n, cas_n, "tn")):
        xd = top_dev.cols(net)[0]
        xc = cas.cols(net)[0]
        s.via(m1, m2, xd, yt_d, net)
        s.hwire(m2, xc, xd, yt_d, net)
        s.via(m2, m3, xc, yt_d, net)
        s.vwire(m3, xc, ROW_C - 1.6, yt_d, net)
        s.via(m1, m3, xc, ROW_C - 1.6, net)

    # power-down switch and its neighbours
    y_small = ROW_C - 0.3
    y_low = ROW_C - 1.0
    switch.strap("vdd", y_small, extra=[pdip.col(1), puib.col(1), putp.col(1)])
    switch.strap("vdds", ROW_C - 4.4)
    x_vdds = switch.col(1)
    s.via(m2, m3, x_vdds, ROW_C - 4.4, "vdds")
    s.vwire(m3, x_vdds, ROW_C - 4.4, ya_s, "vdds")
    for yv in (VDDS_Y, yb_s, ya_s):
        s.via(m2, m3, x_vdds, yv, "vdds")
    for xv in (mirror(x_vdds), AXIS):
        s.vwire(m3, xv, VDDS_Y, ya_s, "vdds")
        for yv in (VDDS_Y, yb_s, ya_s):
            s.via(m2, m3, xv, yv, "vdds")
    s.via(m2, m3, AXIS, yt_s, "vdds")
    s.hwire(m2, x_vdds, mirror(x_vdds), VDDS_Y, "vdds")

    x_vdd = switch.col(4)
    s.via(m2, m3, x_vdd, y_small, "vdd")
    s.vwire(m3, x_vdd, y_small, HEIGHT - 0.7, "vdd")
    s.via(m2, m3, x_vdd, HEIGHT - 0.7, "vdd")

    # pdl runs down a Metal3 column from the switch gate to the pdb inverter
    # in row E, and takes a Metal2 jog from the resistor at the left end.
    pdip.extend_bar(switch.bar_x[0])
    x_pdl = (pdip.x1 + switch.x0) / 2
    s.via(m1, m3, x_pdl, switch.bar_y, "pdl", pad="h")

    for dev, net in ((pdip, "pdb"), (puib, "ib"), (putp, "vtp")):
        dev.reach(0, y_low)
        s.via(m1, m3, dev.col(0), y_low, net)
    x_pdb = pdip.col(0)
    s.vwire(m3, x_pdb, ROW_E + 0.15, PDB_Y, "pdb")
    s.via(m2, m3, x_pdb, PDB_Y, "pdb")
    s.vwire(m3, puib.col(0), y_low, IB_Y0 + 0.3, "ib")
    s.via(m2, m3, puib.col(0), IB_Y0 + 0.3, "ib")
    s.vwire(m3, putp.col(0), y_low, VTP_Y, "vtp")
    s.via(m2, m3, putp.col(0), VTP_Y, "vtp")

    #---- row D: folded sinks, cascodes and output devices ----------------------
    wf = mos_width(2, 2)
    fold_p = nmos(s, 11, 2, 2, AXIS - 0.3 - wf, ROW_D, ["vss", "xp"], "vbn")
    fold_n = nmos(s, 11, 2, 2, AXIS + 0.3, ROW_D, ["vss", "xn"], "vbn")
    wdd = mos_width(2, 1)
    dummy_dl = nmos(s, 5.5, 2, 1, fold_p.x0 - 0.6 - wdd, ROW_D, ["vss", "vss"], "vss")
    dummy_dr = nmos(s, 5.5, 2, 1, fold_n.x1 + 0.6, ROW_D, ["vss", "vss"], "vss")
    cas_np = nmos(s, 4, 0.5, 1, dummy_dl.x0 - 0.6 - wd, ROW_D, ["xp", "yp"], "vcn")
    cas_nn = nmos(s, 4, 0.5, 1, mirrored(wd, cas_np.x0), ROW_D, ["yn", "xn"], "vcn")
    x_outp = 31.65
    out_p = nmos(s, 2, 0.5, 1, x_outp - 0.15, ROW_D, ["outp", "vss"], "yp")
    out_n = nmos(s, 2, 0.5, 1, mirrored(wd, out_p.x0), ROW_D, ["vss", "outn"], "yn")
    for dev in (fold_p, fold_n, dummy_dl, dummy_dr, cas_np, cas_nn, out_p, out_n):
        dev.bar("bottom")
    for dev in (dummy_dl, dummy_dr):
        dev.short("vss", dev.y0)

    yd_s = ROW_D + 0.6
    for dev in (dummy_dl, fold_p, fold_n, dummy_dr):
        dev.strap("vss", yd_s)
    s.hwire(m2, dummy_dl.col(0), dummy_dr.col(1), yd_s, "vss")
    for xv in (dummy_dl.col(0) + 0.5, mirror(dummy_dl.col(0) + 0.5)):
        vss_drop(s, xv, yd_s)

    # xp: pair drain, sink drain and cascode source
    y_x = ROW_D + 4.8
    for dev, net, side in ((fold_p, "xp", cas_np), (fold_n, "xn", cas_nn)):
        i_cas = side.nets.index(net)
        side.reach(i_cas, y_x)
        s.via(m1, m2, side.col(i_cas), y_x, net)
        s.via(m1, m2, dev.col(1), y_x, net)
        s.hwire(m2, side.col(i_cas), dev.col(1), y_x, net)
    # both drops cross both straps, on mirrored tail columns
    x_xp = in_pl.col(4)
    for xv, net, y_strap in ((x_xp, "xp", yc_d), (mirror(x_xp), "xn", yc_n)):
        s.via(m2, m3, xv, y_x, net)
        s.vwire(m3, xv, y_x, yc_n, net)
        s.via(m2, m3, xv, y_strap, net)
        s.via(m3, "Metal5", xv, yc_d - 1.1, net)

    # yp: cascode drains, output device gate and the power-down pull-down
    y_y = ROW_D + 3.3
    for casc, pcas, outdev, net in ((cas_np, cas_p, out_p, "yp"), (cas_nn, cas_n, out_n, "yn")):
        xv = pcas.cols(net)[0]
        xc = casc.cols(net)[0]
        side = 1 if net == "yp" else -1
        x0 = PULL_X if side == 1 else mirrored(mos_width(0.13, 1), PULL_X)
        pull = nmos(s, 0.3, 0.13, 1, x0, y_y - 0.15, ["vss", net][::side], "pd")
        pull.bar("bottom")
        xp_ = pull.cols(net)[0]
        s.via(m1, m2, xc, y_y, net)
        s.via(m1, m2, xp_, y_y, net)
        s.via(m2, m3, xv, y_y, net)
        s.hwire(m2, xp_, xc, y_y, net)
        s.via(m1, m3, xv, ROW_C - 3.6, net)
        outdev.extend_bar(xv)
        s.via(m1, m3, xv, outdev.bar_y, net, pad="h")
        s.vwire(m3, xv, outdev.bar_y, ROW_C - 3.6, net)

        x_vss = pull.cols("vss")[0]
        s.via(m1, m3, x_vss, y_y, "vss")
        vss_drop(s, x_vss, y_y, via=False)
        x_pdm = xp_ + 0.14 * side
        pull.extend_bar(x_pdm)
        pull.stub(x_pdm, pull.bar_y - 0.5, top=m3)
        s.vwire(m3, x_pdm, PD_Y, pull.bar_y - 0.5, "pd")
        s.via(m2, m3, x_pdm, PD_Y, "pd")

    # outputs: drain of the output device, top edge pin and the loads
    for dev, load, net in ((out_p, load_p, "outp"), (out_n, load_n, "outn")):
        xo = dev.cols(net)[0]
        s.via(m1, m3, xo, ROW_D + 1.6, net)
        s.via(m2, m3, xo, ya_d, net)
        s.vwire(m3, xo, ROW_D + 1.6, ya_d, net)
        s.pin(m3, net, xo - 0.15, ya_d, xo + 0.15, HEIGHT)
        xs = dev.cols("vss")[0]
        s.via(m1, m3, xs, ROW_D + 0.4, "vss")
        vss_drop(s, xs, ROW_D + 0.4, via=False)

    # cascode and sink gates
    for dev in (cas_np, cas_nn):
        dev.stub(dev.gate_center(0), VCN_Y)
    for dev in (fold_p, fold_n):
        dev.stub(fold_p.gate_center(0) + 0.5 if dev is fold_p else fold_n.gate_center(1) - 0.5, VBN_Y)

    #---- row D: bias ---------------------------------------------------------
    bn = nmos(s, 2, 2, 1, 26.0, ROW_D, ["vbn", "vss"], "vbn")
    ncp = nmos(s, 2, 2, 1, 22.75, ROW_D, ["vcp", "vss"], "vbn")
    dcn = nmos(s, 0.4, 2, 1, 19.0, ROW_D, ["vcn", "vss"], "vcn")
    cm = nmos(s, 2, 2, 1, 59.2, ROW_D, ["vtp", "cms"], "ctrl")
    cms = nmos(s, 2, 0.13, 1, cm.x1 + 0.62, ROW_D, ["cms", "vss"], "pdb")
    for dev in (bn, ncp, dcn, cm, cms):
        dev.bar("bottom")
    bn.diode(0)
    dcn.diode(0)
    bn.stub(bn.gate_center(0), VBN_Y)
    ncp.stub(ncp.gate_center(0), VBN_Y)
    dcn.stub(dcn.gate_center(0), VCN_Y)
    cm.stub(cm.gate_center(0), CTRL_Y)
    for dev in (bn, ncp, dcn, cms):
        xs = dev.cols("vss")[0]
        s.via(m1, m3, xs, dev.y0 + 0.2 if dev is dcn else dev.y0 + 0.4, "vss")
        vss_drop(s, xs, dev.y0 + 0.2 if dev is dcn else dev.y0 + 0.4, via=False)

    x_vcp = ncp.col(0)
    s.via(m1, m3, x_vcp, ROW_D + 1.6, "vcp")
    s.vwire(m3, x_vcp, ROW_D + 1.6, VCP_Y, "vcp")
    s.via(m2, m3, x_vcp, VCP_Y, "vcp")
    s.hwire(m2, x_vcp, dcp.gate_center(0), VCP_Y, "vcp")

    x_vtp = cm.col(0)
    s.via(m1, m3, x_vtp, ROW_D + 1.6, "vtp")
    s.vwire(m3, x_vtp, ROW_D + 1.6, VTP_Y, "vtp")
    s.via(m2, m3, x_vtp, VTP_Y, "vtp")
    s.hwire(m2, putp.col(0), x_vtp, VTP_Y, "vtp")

    s.via(m1, m2, cm.col(1), ROW_D + 1.0, "cms")
    s.via(m1, m2, cms.col(0), ROW_D + 1.0, "cms")
    s.hwire(m2, cm.col(1), cms.col(0), ROW_D + 1.0, "cms")

    x_pdb_d = cms.col(1) + 0.7
    cms.extend_bar(x_pdb_d)
    s.via(m1, m3, x_pdb_d, cms.bar_y, "pdb", pad="h")
    s.vwire(m3, x_pdb_d, cms.bar_y, PDB_Y, "pdb")
    s.via(m2, m3, x_pdb_d, PDB_Y, "pdb")
    s.hwire(m2, putp.gate_center(0), x_pdb_d, PDB_Y, "pdb")

    # shields, each tied to the vdd column beside the switch
    s.hwire(m2, putp.gate_center(0) - 0.5, max(x_pdb_d, dcp.gate_center(0)) + 0.5, SH1_Y, "vdd", width=0.2)
    for y in (SH2_Y, SH3_Y):
        s.hwire(m2, 0.15, mirror(12.4), y, "vdd", width=0.2)
    for y in (SH1_Y, SH2_Y, SH3_Y):
        s.via(m2, m3, x_vdd, y, "vdd")

    # bias lines from row B
    for dev, net, y_line in ((pbn, "vbn", VBN_Y), (pcn, "vcn", VCN_Y)):
        xb = dev.cols(net)[0]
        s.via(m2, m3, xb, yb_d, net)
        s.vwire(m3, xb, y_line, yb_d, net)
        s.via(m2, m3, xb, y_line, net)

    #---- row E: power-down and CMFB switches -----------------------------------
    pdi = nmos(s, 0.3, 0.13, 1, pdip.x0, ROW_E, ["pdb", "vss"], "pdl")
    pdbn = nmos(s, 0.3, 0.13, 1, bn.x0, ROW_E, ["vbn", "vss"], "pdl")
    pdcp = nmos(s, 0.3, 0.13, 1, x_inp - 0.15, ROW_E, ["inp", "ctrl"], "pd")
    pdcn = nmos(s, 0.3, 0.13, 1, mirrored(wm, pdcp.x0), ROW_E, ["ctrl", "inn"], "pd")
    for dev in (pdi, pdbn, pdcp, pdcn):
        dev.bar("top")
        if dev is pdi:
            dev.extend_bar(x_pdl)
            s.via(m1, m3, x_pdl, dev.bar_y, "pdl", pad="h")
            s.vwire(m3, x_pdl, dev.bar_y, switch.bar_y, "pdl")
        elif dev is pdbn:
            dev.extend_bar(x_pdl)
        else:
            dev.stub(dev.gate_center(0), PD_Y)
        for i, net in enumerate(dev.nets):
            if net == "vss":
                dev.reach(i, RAIL - 0.1)
    s.via(m1, m3, pdi.col(0), ROW_E + 0.15, "pdb")
    s.via(m1, m3, pdbn.col(0), ROW_E + 0.15, "vbn")
    s.vwire(m3, pdbn.col(0), ROW_E + 0.15, VBN_Y, "vbn")
    s.via(m2, m3, pdbn.col(0), VBN_Y, "vbn")
    for dev, net in ((pdcp, "inp"), (pdcn, "inn")):
        xi = dev.cols(net)[0]
        s.via(m1, m3, xi, ROW_E + 0.15, net)
        s.vwire(m3, xi, ROW_E + 0.15, y_gate_lo, net)
        xc = dev.cols("ctrl")[0]
        s.via(m1, m3, xc, ROW_E + 0.15, "ctrl")
        s.vwire(m3, xc, ROW_E + 0.15, CTRL_Y, "ctrl")
        s.via(m2, m3, xc, CTRL_Y, "ctrl")

    # transmission gates: n in row E, p in row C above them
    groups = []
    for side, outnet, rnet in ((1, "outp", "rtp"), (-1, "outn", "rtn")):
        if side == 1:
            xs0, xr0 = SWITCH_X, SWITCH_X + 1.24
            ns, nr = [outnet, rnet], [rnet, "vocm"]
        else:
            xs0, xr0 = mirrored(wm, SWITCH_X), mirrored(wm, SWITCH_X + 1.24)
            ns, nr = [rnet, outnet], ["vocm", rnet]
        groups.append((xs0, ns, "p2", "p2b", xr0, nr, "p1", "p1b", rnet))
    groups.append((67.24, ["rb", "ctrl"], "p2", "p2b", 66.0, ["vbn", "rb"], "p1", "p1b", "rb"))

    mids = {}
    for xs0, ns, gs, gsb, xr0, nr, gr, grb, mid in groups:
        sn = nmos(s, 0.3, 0.13, 1, xs0, ROW_E, ns, gs)
        rn = nmos(s, 0.3, 0.13, 1, xr0, ROW_E, nr, gr)
        sp = pmos(s, 0.3, 0.13, 1, xs0, 0, ns, gsb, top=ROW_C)
        rp = pmos(s, 0.3, 0.13, 1, xr0, 0, nr, grb, top=ROW_C)
        for dev, y_line in ((sn, P2_Y), (rn, P1_Y), (sp, P2B_Y), (rp, P1B_Y)):
            dev.bar("top")
            dev.stub(dev.gate_center(0), y_line)
        # the shared node in Metal1, the others by Metal3 columns
        left, right = (sn, rn) if sn.x0 < rn.x0 else (rn, sn)
        s.rect("pSD", left.x1, ROW_C - 0.6, right.x0, ROW_C + 0.3)
        xa, xb = left.col(1), right.col(0)
        x_mid = (xa + xb) / 2
        for yrow in (ROW_E + 0.15, ROW_C - 0.15):
            s.rect(m1, xa - 0.08, yrow - 0.15, xb + 0.08, yrow + 0.15, mid)
            s.via(m1, m3, x_mid, yrow, mid)
            for x_end, net in ((left.col(0), left.nets[0]), (right.col(1), right.nets[1])):
                s.via(m1, m3, x_end, yrow, net)
        s.vwire(m3, x_mid, ROW_E + 0.15, ROW_C - 0.15, mid)
        mids[mid] = x_mid
        for x_end, net in ((left.col(0), left.nets[0]), (right.col(1), right.nets[1])):
            s.vwire(m3, x_end, ROW_E + 0.15, ROW_C - 0.15, net)
            y_line = {"vocm": VOCM_Y, "vbn": VBN_Y, "ctrl": CTRL_Y}.get(net)
            if y_line:
                s.via(m2, m3, x_end, y_line, net)
            else:
                s.via(m2, m3, x_end, ya_d, net)
                s.vwire(m3, x_end, ROW_C - 0.15, ya_d, net)
        if mid == "rb":
            s.via(m2, m3, x_mid, RB_Y, "rb")

    #---- channel lines ---------------------------------------------------------
    x_end = mirror(12.4)
    for net, y in (("p1", P1_Y), ("p2", P2_Y), ("pd", PD_Y), ("vocm", VOCM_Y),
                   ("p1b", P1B_Y), ("p2b", P2B_Y)):
        s.pin(m2, net, 0, y - 0.15, 1.0, y + 0.15)
        s.hwire(m2, 0.15, x_end, y, net)
    s.hwire(m2, 9.9, mirror(9.9), RB_Y, "rb")
    s.hwire(m2, 10.5, mirror(10.5), CTRL_Y, "ctrl")
    s.hwire(m2, pbn.cols("vbn")[0], 66.15, VBN_Y, "vbn")
    s.hwire(m2, 0.35, pcn.cols("vcn")[0], VCN_Y, "vcn")

    #---- left end: power-down resistor and vcn capacitor -----------------------
    # pd reaches the switch gate, the pdb inverter and the ties through about
    # 300 kOhm, so the switch turns on over a few ns and the ties let go only
    # once vdds is up.
    res = draw.pcell(ly, "rhigh", w="0.5u", l="8u", b="11")
    draw.place(s.cell, res, RES_X, RES_Y)
    x_head_pd, x_head_pdl = RES_X + 0.25, RES_X + 7.73
    y_head = RES_Y - 0.3
    s.via(m1, m3, x_head_pd, y_head, "pd")
    s.vwire(m3, x_head_pd, PD_Y, y_head, "pd")
    s.via(m2, m3, x_head_pd, PD_Y, "pd")
    y_jog = y_head + 0.7                    # clear of the vcn line
    s.via(m1, m2, x_head_pdl, y_head, "pdl")
    s.vwire(m2, x_head_pdl, y_head, y_jog, "pdl")
    s.hwire(m2, x_head_pdl, x_pdl, y_jog, "pdl")
    s.via(m2, m3, x_pdl, y_jog, "pdl")

    # The capacitor holds vcn while ib falls after the release. Its diode does
    # not conduct below vss, and the ib mirror's overlap alone pushed vcn
    # 30 mV under vss. vcn climbs to it along the left edge, clear of the
    # resistor, whose pd end falls fast at release.
    cap(s, CN_MIM, 1)
    x_cn = 0.35
    y_cn = CN_MIM[1] - 1.3
    s.via(m2, m3, x_cn, VCN_Y, "vcn")
    s.vwire(m3, x_cn, VCN_Y, y_cn, "vcn")
    x_top = CN_MIM[0] + 1.0
    s.hwire(m3, x_cn, x_top, y_cn, "vcn")
    s.via(m3, "TopMetal1", x_top, y_cn, "vcn")
    s.rect("TopMetal1", x_top - 0.82, y_cn - 0.82, x_top + 0.82, CN_MIM[1] + 1.0)
    x_cn_vss = CN_MIM[2] - 0.5
    s.via(m3, "Metal5", x_cn_vss, CN_MIM[1] + 0.6, "vss")
    s.vwire(m3, x_cn_vss, RAIL / 2, CN_MIM[1] + 0.6, "vss")
    s.via(m2, m3, x_cn_vss, RAIL / 2, "vss")

    #---- capacitors ------------------------------------------------------------
    for sign in (1, -1):
        def mx(x):
            return x if sign == 1 else mirror(x)
        suffix = "p" if sign == 1 else "n"
        cap(s, CC_MIM, sign)
        cap(s, CS_MIM, sign)
        cap(s, CR_MIM, sign)

        # Cc top plate
        x_out = mx(x_outp)
        s.via(m3, "TopMetal1", x_out, 29.1, "out" + suffix)
        s.rect("TopMetal1", x_out - 0.82, CC_MIM[3] - 1.5, x_out + 0.82, 29.1)
        # Cs top plate joins Cc's
        xa, xb = sorted((mx(CS_MIM[2]), mx(CC_MIM[0])))
        s.rect("TopMetal1", xa - 1.0, 19.0, xb + 1.5, 22.0)
        # Cs bottom plate
        xc = mx(10.5)
        s.vwire(m3, xc, CTRL_Y, 17.6, "ctrl")
        s.via(m2, m3, xc, CTRL_Y, "ctrl")
        s.via(m3, "Metal5", xc, 17.6, "ctrl")
        # Cr plates
        xr = mids["rt" + suffix]
        s.via(m3, "TopMetal1", xr, 4.3, "rt" + suffix)
        s.rect("TopMetal1", xr - 0.82, 4.0, xr + 0.82, CR_MIM[1] + 1.0)
        x_rb = mx(9.9)
        s.vwire(m3, x_rb, RB_Y, 7.2, "rb")
        s.via(m2, m3, x_rb, RB_Y, "rb")
        s.via(m3, "Metal5", x_rb, 7.2, "rb")

    return s


def vss_drop(s, x, y, via=True):
    """Metal3 from a Metal2 strap at y down to the vss rail."""
    if via:
        s.via("Metal2", "Metal3", x, y, "vss")
    s.vwire("Metal3", x, RAIL / 2, y, "vss")
    s.via("Metal2", "Metal3", x, RAIL / 2, "vss")


def cap(s, box, sign):
    x1, y1, x2, y2 = box
    if sign == -1:
        x1, x2 = mirror(x2), mirror(x1)
    c = draw.pcell(s.ly, "cmim", w=size(round(x2 - x1, 3)), l=size(round(y2 - y1, 3)))
    draw.place(s.cell, c, x1, y1)


#==== stand-alone run ==========================================================

if globals().get("out"):
    layout = draw.new_layout()
    sheet = build(layout)
    for layer, net, other, box, near in sheet.clashes():
        print("clash on %s: %s %s and %s %s" % (layer, net, box, other, near))
    draw.write(layout, sheet.cell, out)
