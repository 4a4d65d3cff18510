#------------------------------------------------------------------------------
# ota.py  -  layout of the folded-cascode opamps
#------------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pya
import draw

#==== sizes ====================================================================
# Every size as in the schematic: (w, l, ng) in um for a MOS, the side of a
# square MIM, and (w, l, b) for the power-down resistor. A name stands for its
# p and n twins too (xmip for xmin, xmfoldp for xmfoldn and so on).

OTA = {
    "xrpd":    (0.5,   8,     11),
    "xmsw":    (20,    0.13,  4),
    "xmpuib":  (4,     0.13,  1),
    "xmputp":  (1,     0.13,  1),
    "xmcms":   (2,     0.13,  1),
    "small":   (0.3,   0.13,  1),      # every other 0.13 um device
    "xmbias":  (20,    2,     10),
    "xmpbn":   (4,     2,     2),
    "xmbn":    (2,     4,     1),
    "xmpcn":   (4,     2,     2),
    "xmdcn":   (0.3,   4,     1),
    "xmncp":   (2,     4,     1),
    "xmdcp":   (0.3,   3,     1),
    "xmtail":  (36,    2,     18),
    "xmip":    (48,    0.5,   8),
    "xmfoldp": (16,    4,     8),
    "xmcasnp": (4,     0.5,   1),
    "xmcaspp": (4,     0.5,   1),
    "xmtopp":  (4.5,   3,     3),
    "xmoutp":  (2,     0.5,   1),
    "xmloadp": (32,    2,     16),
    "xmcm":    (2,     4,     1),
    "xmcmd":   (1.5,   3,     1),
    "xcvcn":   6.5,
    "xccp":    27.0,
    "xcsp":    8.9,                    # xcrp alike
}

OTA2 = {
    "xrpd":    (0.5,   8,     11),
    "xmsw":    (20,    0.13,  4),
    "xmpuib":  (4,     0.13,  1),
    "xmputp":  (1,     0.13,  1),
    "xmcms":   (2,     0.13,  1),
    "small":   (0.3,   0.13,  1),
    "xmbias":  (20,    2,     10),
    "xmpbn":   (4,     2,     2),
    "xmbn":    (2,     4,     1),
    "xmpcn":   (4,     2,     2),
    "xmdcn":   (0.3,   4,     1),
    "xmncp":   (2,     4,     1),
    "xmdcp":   (0.3,   3,     1),
    "xmtail":  (12,    2,     6),
    "xmip":    (8,     0.5,   2),
    "xmfoldp": (8,     4,     4),
    "xmcasnp": (4,     0.5,   1),
    "xmcaspp": (4,     0.5,   1),
    "xmtopp":  (3,     3,     2),
    "xmoutp":  (0.75,  0.5,   1),
    "xmloadp": (12,    2,     6),
    "xmcm":    (5,     4,     1),
    "xmcmd":   (4.5,   3,     1),
    "xcvcn":   6.5,
    "xccp":    18.2,
    "xcsp":    8.9,
}

#==== floorplan ================================================================
# Rows from the bottom: small NMOS (E), folded sinks (D), NMOS cascodes, output
# devices and bias diodes (N), PMOS with the input pair in its own well (C),
# CMFB-set tops (T), ib mirror (B), output loads (A). The signal path is
# mirrored about the vertical axis. The power-down resistor and the vcn
# capacitor fill the left end, where the vdd well starts above the channel
# between rows C and T. The compensation capacitors lie over the middle, the
# CMFB capacitors and switches at both ends.

RAIL     = 1.4         # vss and vdd rail height
WIRE     = 0.3
GAP      = 0.6         # between neighbouring PCells of a row
LEFT_END = 9.6         # resistor column, clear of the NMOS rows

ROW_E    = 2.2         # activ bottom, gates on top
ROW_D    = 8.6         # activ bottom, gates below
ROW_N    = 11.8        # activ bottom, gates below
ROW_C    = 22.8        # activ top, gates on top
ROW_T    = ROW_C + 5.0 # activ bottom, gates below
ROW_B    = ROW_T + 2.6 # activ bottom, gates on top
ROW_A    = ROW_B + 3.5 # activ bottom, gates below
HEIGHT   = ROW_A + 4.2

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

# channel between rows C and T
# vdd shields (0.2 um wide) lie between pdb and vcp, vtp and p1b, and p1b and
# p2b, and vdds between vcp and vtp. Side by side, pdb and vcp (9.5 fF) and vcp
# and vtp (8.5 fF) carried the rise of pdb at release into vtp, vdds coupled
# 7.4 fF into p1b, and 1.8 fF from p1b lifted p2b 20 mV over vdd.
PDB_Y    = ROW_C + 0.85
SH1_Y    = ROW_C + 1.31
VCP_Y    = ROW_C + 1.77
VDDS_Y   = ROW_C + 2.28
VTP_Y    = ROW_C + 2.79
SH2_Y    = ROW_C + 3.25
P1B_Y    = ROW_C + 3.71
SH3_Y    = ROW_C + 4.17
P2B_Y    = ROW_C + 4.63

# channel between rows B and A
IB_Y0    = ROW_B + 2.2
IB_Y1    = ROW_B + 3.3

# straps inside the rows
YD_S     = ROW_D + 0.45        # sink sources
YN_S     = ROW_N + 0.45        # row N sources
YN_X     = ROW_N + 0.5         # cascode sources to the xp column
YN_Y     = ROW_N + 3.3         # cascode drains to the yp column
Y_LOW    = ROW_C - 1.0         # reach of the small row C devices

SWITCH_X = 12.26       # left transmission gate of the p side
RES_X    = 0.9         # power-down resistor, legs upward, heads at the bottom
RES_Y    = 10.55
JOG_Y    = 10.95       # pdl from the resistor, between rows D and N

# capacitors, lower left corners of the MIM
CS_X     = 9.5
CS_Y     = 19.8
CR_Y     = 5.5
CN_X     = 1.4
CN_Y     = 20.7
CC_GAP   = 2.1         # MIM to MIM
CC_TOP   = ROW_T + 2.88
NOTCH_X  = 11.4        # left edge of the vdd well below the channel

METALS   = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
SPACING  = {"Metal1": 0.18, "Metal2": 0.21, "Metal3": 0.21, "Metal4": 0.21, "Metal5": 0.21}


def size(value):
    return "%gu" % value


#==== drawing with nets ========================================================

class Sheet:
    """One cell, with every wire kept by net for the overlap check."""

    def __init__(self, ly, name="ota"):
        self.ly = ly
        self.cell = ly.create_cell(name)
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

    def column(self, x, y1, y2, net, bottom="Metal2", top="Metal2", layer="Metal3", pad="v"):
        """A vertical wire from y1 to y2 with a via from each named metal."""
        self.vwire(layer, x, y1, y2, net)
        for y, metal in ((y1, bottom), (y2, top)):
            if metal is None or metal == layer:
                continue
            lo, hi = sorted((metal, layer), key=METALS.index)
            self.via(lo, hi, x, y, net, pad=pad)

    def free_x(self, lo, hi, net, spans, near=None):
        """The x in lo to hi, on a 10 nm grid, whose spans (layer, y1, y2,
        half width) clear every wire of another net by the most."""
        best, score = None, None
        for k in range(int(round((hi - lo) / 0.01)) + 1):
            x = lo + 0.01 * k
            worst = 10.0
            for layer, y1, y2, half in spans:
                space = SPACING[layer]
                probe = pya.Box(draw.nm(x - half), draw.nm(y1), draw.nm(x + half), draw.nm(y2))
                for name, box, other in self.wires:
                    if name != layer or other == net:
                        continue
                    if box.bottom >= probe.top + draw.nm(space) or box.top <= probe.bottom - draw.nm(space):
                        continue
                    gap = max(box.left - probe.right, probe.left - box.right) / 1000.0
                    worst = min(worst, gap - space)
            key = (min(worst, 0.3), -abs(x - (near if near is not None else x)))
            if score is None or key > score:
                best, score = x, key
        if score[0] < 0:
            raise RuntimeError("no room for %s between %.2f and %.2f" % (net, lo, hi))
        return round(best, 2)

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

    def middle(self):
        return (self.x0 + self.x1) / 2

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


def mos_width(l, ng):
    return ng * (l + 0.38) + 0.3


def twin_nets(ng, source, drain):
    """Nets of the right twin of a device, so that its columns mirror the left's."""
    return [drain, source] if ng % 2 else [source, drain]


def interdigitate(order, devices, shared):
    """Runs of one diffusion: (owner, first finger, nets) for each run of gates.

    order names the owner of each gate, "dummy" for a dummy; devices maps an
    owner to its drain. Columns take the shared net or an owner's drain, and a
    dummy shorts its column pair. With an odd number of fingers in a run the
    outer columns are drains.
    """
    first = next(owner for owner in order if owner != "dummy")
    for start in (shared, devices[first]):
        column, columns, fits = start, [start], True
        for owner in order:
            if owner != "dummy":
                if column not in (shared, devices[owner]):
                    fits = False
                    break
                column = devices[owner] if column == shared else shared
            columns.append(column)
        if fits:
            break
    runs, i = [], 0
    while i < len(order):
        j = i
        while j < len(order) and order[j] == order[i]:
            j += 1
        runs.append((order[i], i, columns[i:j + 1]))
        i = j
    return runs


#==== block ====================================================================

def draw_ota(ly):
    return build(ly, "ota", OTA).cell


def build(ly, name, sizes):
    return Opamp(ly, name, sizes).s


class Opamp:
    """The opamp of one size table, drawn row by row."""

    def __init__(self, ly, name, sizes):
        self.ly = ly
        self.z = sizes
        self.s = Sheet(ly, name)
        self.floorplan()
        self.rails()
        self.row_a()
        self.row_b()
        self.row_c_pair()
        self.row_c()
        self.row_t()
        self.row_d()
        self.row_n()
        self.row_e()
        self.left_end()
        self.capacitors()
        self.lines()
        self.sink_drops()
        self.wells()

    #---- outline -----------------------------------------------------------
    def floorplan(self):
        z = self.z
        w_fold = mos_width(z["xmfoldp"][1], z["xmfoldp"][2])
        half_d = 0.3 + w_fold + GAP + mos_width(z["xmfoldp"][1], 1)
        w_load = mos_width(z["xmloadp"][1], z["xmloadp"][2])
        half_a = 0.3 + w_load + GAP + mos_width(z["xmloadp"][1], 1)
        half_b = self.row_b_halves()
        half_cc = z["xccp"] + 1.0 + CC_GAP + z["xcsp"] + CS_X
        axis = max(LEFT_END + half_d, half_a + 1.2, max(half_b) + 1.2, half_cc)
        self.axis = round(axis * 20 + 0.499) / 20.0
        self.width = 2 * self.axis

    def mirror(self, x):
        return self.width - x

    def mirrored(self, width, x0):
        """Left edge of the device that mirrors one placed at x0."""
        return self.mirror(x0 + width)

    def rails(self):
        s, w = self.s, self.width
        s.rect("Metal1", 0, 0, w, RAIL, "vss")
        s.pin("Metal2", "vss", 0, 0, w, RAIL)
        s.rect("Metal1", 0, HEIGHT - RAIL, w, HEIGHT, "vdd")
        s.pin("Metal2", "vdd", 0, HEIGHT - RAIL, w, HEIGHT)
        for i in range(int((w - 0.2) / 2.2)):
            xv = 1.1 + i * 2.2
            s.via("Metal1", "Metal2", xv, RAIL / 2, "vss")
            s.via("Metal1", "Metal2", xv, HEIGHT - RAIL / 2, "vdd")
        draw.place(s.cell, draw.pcell(self.ly, "ptap1", w=size(w - 1.0), l="1u"), 0.5, 0.2)
        draw.place(s.cell, draw.pcell(self.ly, "ntap1", w=size(w - 2.0), l="1u"), 1.0, HEIGHT - 1.3)

    #---- row A: output loads -----------------------------------------------
    def row_a(self):
        s, z, axis = self.s, self.z, self.axis
        w, l, ng = z["xmloadp"]
        wa = mos_width(l, ng)
        wd = mos_width(l, 1)
        self.load_p = pmos(s, w, l, ng, axis - 0.3 - wa, ROW_A, ["vdds", "outp"], "ib")
        self.load_n = pmos(s, w, l, ng, axis + 0.3, ROW_A, twin_nets(ng, "vdds", "outn"), "ib")
        f = w / ng
        dummies = [pmos(s, f, l, 1, self.load_p.x0 - GAP - wd, ROW_A, ["vdd", "vdd"], "vdd"),
                   pmos(s, f, l, 1, self.load_n.x1 + GAP, ROW_A, ["vdd", "vdd"], "vdd")]
        s.rect("pSD", dummies[0].x0 - 0.18, ROW_A - 0.3, dummies[1].x1 + 0.18, ROW_A + f + 0.3)
        for dev in (self.load_p, self.load_n):
            dev.bar("bottom")
        for dev in dummies:
            dev.bar("bottom")
            dev.short("vdd", HEIGHT - RAIL)
        self.row_a_ends = dummies[0].x0, dummies[1].x1

        self.ya_s, self.ya_d = ROW_A + 0.45, ROW_A + f - 0.45
        xs = self.load_p.strap("vdds", self.ya_s) + self.load_n.strap("vdds", self.ya_s)
        s.hwire("Metal2", min(xs), max(xs), self.ya_s, "vdds")
        self.load_p.strap("outp", self.ya_d)
        self.load_n.strap("outn", self.ya_d)

    #---- row B: ib mirror ----------------------------------------------------
    def row_b_parts(self):
        """The row's devices from left to right: (key, fingers, drain)."""
        ng = self.z["xmbias"][2]
        return [("dummy", 1, "vdd"), ("xmpbn", None, "vbn"), ("xmbias", ng // 2, "ib"),
                ("xmtail", None, "tail"), ("xmbias", ng - ng // 2, "ib"),
                ("xmpcn", None, "vcn"), ("dummy", 1, "vdd")]

    def row_b_halves(self):
        """Extents of row B either side of the axis, the tail centred on it."""
        l = self.z["xmtail"][1]
        widths = [mos_width(l, ng if ng else self.z[key][2]) for key, ng, drain in self.row_b_parts()]
        tail = 3
        left = sum(widths[:tail]) + GAP * tail + widths[tail] / 2
        right = sum(widths[tail + 1:]) + GAP * (len(widths) - tail - 1) + widths[tail] / 2
        return left, right

    def row_b(self):
        s, z, axis = self.s, self.z, self.axis
        x = axis - self.row_b_halves()[0]
        devices = []
        for key, ng, drain in self.row_b_parts():
            if key == "dummy":
                w, l = z["xmbias"][0] / z["xmbias"][2], z["xmbias"][1]
                dev = pmos(s, w, l, 1, x, ROW_B, ["vdd", "vdd"], "vdd")
            else:
                w, l, total = z[key]
                ng = ng or total
                dev = pmos(s, w * ng / total, l, ng, x, ROW_B, ["vdds", drain], "ib")
            devices.append(dev)
            x = dev.x1 + GAP
        finger = z["xmbias"][0] / z["xmbias"][2]
        s.rect("pSD", devices[0].x0 - 0.18, ROW_B - 0.3, devices[-1].x1 + 0.18, ROW_B + finger + 0.3)
        for dev in devices:
            dev.bar("top")
        dummy_l, pbn, bias_l, tail, bias_r, pcn, dummy_r = devices
        for dev in (dummy_l, dummy_r):
            dev.short("vdd", dev.y0)
            s.column(dev.col(0), ROW_B + 1.0, HEIGHT - 0.7, "vdd", bottom="Metal1")

        # gates of rows A and B share the ib line
        x1 = min(self.row_a_ends[0], dummy_l.x0)
        x2 = max(self.row_a_ends[1], dummy_r.x1)
        s.rect("Metal2", x1, IB_Y0, x2, IB_Y1, "ib")
        s.pin("Metal2", "ib", 0, IB_Y0, x1, IB_Y1)
        for dev in (self.load_p, self.load_n, pbn, bias_l, tail, bias_r, pcn):
            for i in range(0, dev.ng, 2):
                s.via("Metal1", "Metal2", dev.gate_center(i), dev.bar_y, "ib")

        # sources to vdds, drains to their nets; the bias diode in Metal1
        self.yb_d, self.yb_s = ROW_B + 0.45, ROW_B + finger - 0.45
        for dev in (pbn, bias_l, tail, bias_r, pcn):
            dev.strap("vdds", self.yb_s)
        s.hwire("Metal2", pbn.col(0), pcn.col(pcn.ng), self.yb_s, "vdds")
        for dev in (bias_l, bias_r):
            for i, net in enumerate(dev.nets):
                if net == "ib":
                    dev.diode(i)
        for dev in (pbn, tail, pcn):
            dev.strap(dev.nets[1], self.yb_d)
        self.row_b_devices = devices

    #---- row C: input pair in the tail well --------------------------------
    def row_c_pair(self):
        s, z, axis = self.s, self.z, self.axis
        w, l, ng = z["xmip"]
        f = w / ng
        half = ng // 2
        pitch = l + 0.38
        # Dummies, xmip (a), xmin (b), b, a, dummies in one diffusion, so both
        # centroids sit on the axis. Each device is drawn as two halves, which
        # LVS merges. Neighbouring PCells overlap on their shared column.
        order = ["dummy"] * 2 + ["a"] * half + ["b"] * (ng - half) + ["b"] * (ng - half) \
            + ["a"] * half + ["dummy"] * 2
        runs = interdigitate(order, {"a": "xp", "b": "xn"}, "tail")
        width = mos_width(l, len(order))
        x_row = axis - width / 2
        units = []
        for owner, start, nets in runs:
            gate = {"a": "inp", "b": "inn"}.get(owner, nets[0])
            dev = pmos(s, f * (len(nets) - 1), l, len(nets) - 1, x_row + start * pitch, 0,
                       nets, gate, top=ROW_C)
            dev.owner = owner
            units.append(dev)
        self.pair = units
        self.pair_finger = f

        taps = []
        x_taps = (x_row - 1.95, x_row + width + 0.95)
        for xt in x_taps:
            draw.place(s.cell, draw.pcell(self.ly, "ntap1", w="1u", l=size(f)), xt, ROW_C - f)
            taps.append(xt + 0.5)
        s.rect("pSD", x_row - 0.18, ROW_C - f - 0.3, x_row + width + 0.18, ROW_C + 0.3)
        self.tail_well = (x_taps[0] - 0.24, self.well_bottom(), x_taps[1] + 1.24, ROW_C + 0.31)

        # inp gates contacted above the row, inn gates below
        for dev in units:
            dev.bar("bottom" if dev.owner == "b" else "top")
            if dev.owner == "dummy":
                dev.short(dev.gate_net, dev.y1)
        a_units = [dev for dev in units if dev.owner == "a"]
        b_units = [dev for dev in units if dev.owner == "b"]
        self.y_gate_hi, self.y_gate_lo = a_units[0].bar_y, b_units[0].bar_y
        strap_x = a_units[0].gate_center(0) - 0.13, a_units[-1].gate_center(a_units[-1].ng - 1) + 0.13
        s.rect("Metal1", strap_x[0], self.y_gate_hi - 0.13, strap_x[1], self.y_gate_hi + 0.13, "inp")
        s.rect("Metal1", strap_x[0], self.y_gate_lo - 0.13, strap_x[1], self.y_gate_lo + 0.13, "inn")

        # drains on two straps, tail on a third
        self.yc_d, self.yc_n, self.yc_s = ROW_C - f + 0.6, ROW_C - f + 2.2, ROW_C - 0.8
        self.pair_cols = {}
        for dev in units:
            for i, net in enumerate(dev.nets):
                self.pair_cols.setdefault(net, set()).add(round(dev.col(i), 3))
        columns = sorted(self.pair_cols["tail"])
        for xc in columns + taps:
            s.via("Metal1", "Metal2", xc, self.yc_s, "tail")
        s.hwire("Metal2", taps[0], taps[1], self.yc_s, "tail")
        for xt in (axis - 2.0, axis + 2.0):
            s.column(xt, self.yc_s, self.yb_d, "tail")

        # Inputs rise over a tail column each, so neither couples to one drain alone.
        left = [x for x in columns if x < axis - 0.5 and abs(x - (axis - 2.0)) > 0.9]
        self.x_inp = min(left, key=lambda x: abs(x - (axis - 0.3 * width)))

    def well_bottom(self):
        z = self.z
        deepest = max(self.z["xmip"][0] / z["xmip"][2], z["xmsw"][0] / z["xmsw"][2],
                      z["xmcaspp"][0] / z["xmcaspp"][2])
        return ROW_C - deepest - 0.31

    def pair_straps(self, x_xp):
        """The drain straps, out to the columns that join the sinks."""
        s = self.s
        for net, y, x in (("xp", self.yc_d, x_xp), ("xn", self.yc_n, self.mirror(x_xp))):
            xs = sorted(self.pair_cols[net])
            for xc in xs:
                s.via("Metal1", "Metal2", xc, y, net)
            s.hwire("Metal2", min(xs + [x]), max(xs + [x]), y, net)
        # both columns cross both straps
        top = max(self.yc_d, self.yc_n)
        y_x = YD_S + self.z["xmfoldp"][0] / self.z["xmfoldp"][2] - 0.9
        for xv, net, y, fold in ((x_xp, "xp", self.yc_d, self.fold_p),
                                 (self.mirror(x_xp), "xn", self.yc_n, self.fold_n)):
            xs = fold.cols(net)
            s.hwire("Metal2", min(xs + [xv]), max(xs + [xv]), y_x, net)
            s.column(xv, y_x, top, net, top=None)
            s.via("Metal2", "Metal3", xv, y, net)
            s.via("Metal3", "Metal5", xv, self.yc_d - 1.1, net)

    #---- row C: PMOS of the vdd well ----------------------------------------
    def row_c(self):
        s, z, axis = self.s, self.z, self.axis
        tw = self.tail_well
        w, l, ng = z["xmcaspp"]
        wc = mos_width(l, ng)
        self.cas_p = pmos(s, w, l, ng, tw[0] - 2.11 - wc, 0, ["tp", "yp"], "vcp", top=ROW_C)
        self.cas_n = pmos(s, w, l, ng, self.mirrored(wc, self.cas_p.x0), 0, ["yn", "tn"], "vcp", top=ROW_C)
        w, l, ng = z["xmcmd"]
        wg = mos_width(l, ng)
        self.cmd = pmos(s, w, l, ng, self.cas_p.x0 - 1.5 - wg, 0, ["vdds", "vtp"], "vtp", top=ROW_C)
        w, l, ng = z["xmdcp"]
        self.dcp = pmos(s, w, l, ng, self.mirror(self.cmd.x1), 0, ["vdds", "vcp"], "vcp", top=ROW_C)
        w, l, ng = z["xmsw"]
        ws = mos_width(l, ng)
        self.switch = pmos(s, w, l, ng, self.cmd.x0 - 1.5 - ws, 0, ["vdd", "vdds"], "pdl", top=ROW_C)
        w, l, ng = z["small"]
        wm = mos_width(l, ng)
        self.pdip = pmos(s, w, l, ng, self.switch.x0 - 0.7 - wm, 0, ["pdb", "vdd"], "pdl", top=ROW_C)
        w, l, ng = z["xmpuib"]
        self.puib = pmos(s, w, l, ng, self.pdip.x0 - 0.7 - mos_width(l, ng), 0, ["ib", "vdd"], "pdb", top=ROW_C)
        w, l, ng = z["xmputp"]
        self.putp = pmos(s, w, l, ng, self.puib.x0 - 0.7 - mos_width(l, ng), 0, ["vtp", "vdd"], "pdb", top=ROW_C)
        devices = (self.cas_p, self.cas_n, self.cmd, self.dcp, self.switch, self.pdip, self.puib, self.putp)
        for dev in devices:
            dev.bar("top")

        self.cmd.diode(1)
        self.dcp.diode(1)
        for dev in (self.cmd, self.dcp):
            s.column(dev.cols("vdds")[0], ROW_C - 0.4, VDDS_Y, "vdds", bottom="Metal1")

        # gates to the channel above
        self.cmd.stub(self.cmd.gate_center(0), VTP_Y)
        for dev in (self.cas_p, self.cas_n, self.dcp):
            dev.stub(dev.gate_center(0), VCP_Y)
        for dev in (self.puib, self.putp):
            dev.stub(dev.gate_center(0), PDB_Y)

        # power-down switch and its neighbours
        sw = self.switch
        y_small = ROW_C - 0.3
        sw.strap("vdd", y_small, extra=[self.pdip.col(1), self.puib.col(1), self.putp.col(1)])
        sw.strap("vdds", ROW_C - 4.4)
        self.x_vdds = sw.col(1)
        s.column(self.x_vdds, ROW_C - 4.4, self.ya_s, "vdds")
        for yv in (VDDS_Y, self.yb_s):
            s.via("Metal2", "Metal3", self.x_vdds, yv, "vdds")
        for xv in (self.mirror(self.x_vdds), axis):
            s.column(xv, VDDS_Y, self.ya_s, "vdds")
            s.via("Metal2", "Metal3", xv, self.yb_s, "vdds")
        s.via("Metal2", "Metal3", axis, self.yt_s_y(), "vdds")
        s.hwire("Metal2", self.x_vdds, self.mirror(self.x_vdds), VDDS_Y, "vdds")
        s.hwire("Metal2", self.x_vdds, self.mirror(self.x_vdds), self.ya_s, "vdds")

        self.x_vdd = sw.col(sw.ng)
        s.column(self.x_vdd, y_small, HEIGHT - 0.7, "vdd")

        # pdl runs down a Metal3 column from the switch gate to the pdb
        # inverter in row E, and takes a Metal2 jog from the resistor.
        self.pdip.extend_bar(sw.bar_x[0])
        self.x_pdl = (self.pdip.x1 + sw.x0) / 2
        s.via("Metal1", "Metal3", self.x_pdl, sw.bar_y, "pdl", pad="h")

        for dev in (self.pdip, self.puib, self.putp):
            dev.reach(0, Y_LOW)
            s.via("Metal1", "Metal3", dev.col(0), Y_LOW, dev.nets[0])
        s.column(self.puib.col(0), Y_LOW, IB_Y0 + 0.3, "ib", bottom=None)
        s.column(self.putp.col(0), Y_LOW, VTP_Y, "vtp", bottom=None)

        # pdb to the pull-ups of ib and vtp and to the CMFB's series switch
        s.hwire("Metal2", self.putp.gate_center(0), self.x_pdb_right(), PDB_Y, "pdb")

        # cascodes: tp from the tops, yp down to row N
        for dev, net in ((self.cas_p, "tp"), (self.cas_n, "tn")):
            s.column(dev.cols(net)[0], ROW_C - 1.6, ROW_T + 1.15, net, bottom="Metal1")

    def yt_s_y(self):
        return ROW_T + 0.35

    def x_pdb_right(self):
        """The pdb column of the CMFB's series switch, right of the axis."""
        x_y = self.cas_p.col(1)
        return self.mirror(x_y) + GAP + mos_width(self.z["xmncp"][1], 1) + GAP

    #---- row T: CMFB-set tops ---------------------------------------------
    def row_t(self):
        s, z, axis = self.s, self.z, self.axis
        w, l, ng = z["xmtopp"]
        f = w / ng
        wt = mos_width(l, ng)
        wd = mos_width(l, 1)
        top_p = pmos(s, w, l, ng, axis - 0.3 - wt, ROW_T, ["vdds", "tp"], "vtp")
        top_n = pmos(s, w, l, ng, axis + 0.3, ROW_T, twin_nets(ng, "vdds", "tn"), "vtp")
        dummy_l = pmos(s, f, l, 1, top_p.x0 - GAP - wd, ROW_T, ["vdd", "vdd"], "vdd")
        dummy_r = pmos(s, f, l, 1, top_n.x1 + GAP, ROW_T, ["vdd", "vdd"], "vdd")
        s.rect("pSD", dummy_l.x0 - 0.18, ROW_T - 0.3, dummy_r.x1 + 0.18, ROW_T + f + 0.3)
        for dev in (top_p, top_n, dummy_l, dummy_r):
            dev.bar("bottom")
        top_p.stub(top_p.gate_center(0), VTP_Y)
        top_n.stub(top_n.gate_center(ng - 1), VTP_Y)
        for dev, i in ((dummy_l, 0), (dummy_r, 1)):
            dev.short("vdd", dev.y0)
            s.column(dev.col(i), ROW_T + 0.3, HEIGHT - 0.7, "vdd", bottom="Metal1")

        # tp and tn run over to the cascode sources
        yt_s, yt_d = self.yt_s_y(), ROW_T + 1.15
        xs = top_p.strap("vdds", yt_s) + top_n.strap("vdds", yt_s)
        s.hwire("Metal2", min(xs), max(xs), yt_s, "vdds")
        for top, cas, net in ((top_p, self.cas_p, "tp"), (top_n, self.cas_n, "tn")):
            xd = top.cols(net)
            xc = cas.cols(net)[0]
            for x in xd:
                s.via("Metal1", "Metal2", x, yt_d, net)
            s.hwire("Metal2", xc, xd[-1] if net == "tp" else xd[0], yt_d, net)

    #---- row D: folded sinks ------------------------------------------------
    def row_d(self):
        s, z, axis = self.s, self.z, self.axis
        w, l, ng = z["xmfoldp"]
        f = w / ng
        wf = mos_width(l, ng)
        wd = mos_width(l, 1)
        self.fold_p = nmos(s, w, l, ng, axis - 0.3 - wf, ROW_D, ["vss", "xp"], "vbn")
        self.fold_n = nmos(s, w, l, ng, axis + 0.3, ROW_D, twin_nets(ng, "vss", "xn"), "vbn")
        dummy_l = nmos(s, f, l, 1, self.fold_p.x0 - GAP - wd, ROW_D, ["vss", "vss"], "vss")
        dummy_r = nmos(s, f, l, 1, self.fold_n.x1 + GAP, ROW_D, ["vss", "vss"], "vss")
        self.sink_dummies = dummy_l, dummy_r
        for dev in (self.fold_p, self.fold_n, dummy_l, dummy_r):
            dev.bar("bottom")
        for dev in (dummy_l, dummy_r):
            dev.short("vss", dev.y0)

        for dev in (dummy_l, self.fold_p, self.fold_n, dummy_r):
            dev.strap("vss", YD_S)
        s.hwire("Metal2", dummy_l.col(0), dummy_r.col(1), YD_S, "vss")
        y_x = ROW_D + f - 0.45
        self.fold_p.strap("xp", y_x)
        self.fold_n.strap("xn", y_x)

        # gates to the vbn line, twice a side
        for dev in (self.fold_p, self.fold_n):
            for i in (0, ng - 1):
                dev.stub(dev.gate_center(i), VBN_Y)

    #---- row N: cascodes, output devices and bias diodes --------------------
    def row_n(self):
        s, z, axis = self.s, self.z, self.axis
        x_y = self.cas_p.col(1)                 # yp column under the PMOS cascode
        w, l, ng = z["xmoutp"]
        wo = mos_width(l, ng)
        out_p = nmos(s, w, l, ng, x_y + GAP, ROW_N, ["outp", "vss"], "yp")
        out_n = nmos(s, w, l, ng, self.mirrored(wo, out_p.x0), ROW_N, ["vss", "outn"], "yn")
        w, l, ng = z["xmcasnp"]
        wc = mos_width(l, ng)
        cas_np = nmos(s, w, l, ng, out_p.x1 + GAP, ROW_N, ["yp", "xp"], "vcn")
        cas_nn = nmos(s, w, l, ng, self.mirrored(wc, cas_np.x0), ROW_N, ["xn", "yn"], "vcn")
        x_xp = cas_np.x1 + GAP
        self.x_y, self.x_xp = x_y, x_xp

        # bias diodes left of the signal path, the CMFB devices right of it
        w, l, ng = z["xmbn"]
        bn = nmos(s, w, l, ng, x_y - GAP - mos_width(l, ng), ROW_N, ["vss", "vbn"], "vbn")
        w, l, ng = z["xmdcn"]
        dcn = nmos(s, w, l, ng, bn.x0 - GAP - mos_width(l, ng), ROW_N, ["vss", "vcn"], "vcn")
        w, l, ng = z["xmncp"]
        ncp = nmos(s, w, l, ng, self.mirror(x_y) + GAP, ROW_N, ["vss", "vcp"], "vbn")
        x_pdb = self.x_pdb_right()
        w, l, ng = z["xmcms"]
        cms = nmos(s, w, l, ng, x_pdb + GAP, ROW_N, ["vss", "cms"], "pdb")
        w, l, ng = z["xmcm"]
        cm = nmos(s, w, l, ng, cms.x1 + GAP, ROW_N, ["cms", "vtp"], "ctrl")
        devices = (out_p, out_n, cas_np, cas_nn, bn, dcn, ncp, cms, cm)
        for dev in devices:
            dev.bar("bottom")
        bn.diode(1)
        dcn.diode(1)
        self.x_vtp = cm.col(1)
        self.x_vcp = ncp.col(1)

        # sources: a vss strap a side, dropped onto the sinks' strap
        for xs in ([dcn.col(0), bn.col(0)], [ncp.col(0), cms.col(0)]):
            for x in xs:
                s.via("Metal1", "Metal2", x, YN_S, "vss")
            s.hwire("Metal2", min(xs), max(xs), YN_S, "vss")
        for x in (bn.col(0), ncp.col(0)):
            s.column(x, YD_S, YN_S, "vss")
        for x in (out_p.col(1), out_n.col(0)):
            s.column(x, YD_S, ROW_N + 0.3, "vss", top="Metal1")

        # gates to the lines below
        for dev, net, y_line in ((cas_np, "vcn", VCN_Y), (cas_nn, "vcn", VCN_Y), (bn, "vbn", VBN_Y),
                                 (dcn, "vcn", VCN_Y), (ncp, "vbn", VBN_Y), (cm, "ctrl", CTRL_Y)):
            x = dev.gate_center(0)
            s.column(x, y_line, dev.bar_y, net, top="Metal1", pad="h")
        cms.extend_bar(x_pdb)
        s.column(x_pdb, cms.bar_y, PDB_Y, "pdb", bottom="Metal1", pad="h")
        s.column(self.x_vcp, ROW_N + 1.4, VCP_Y, "vcp", bottom="Metal1")
        s.hwire("Metal2", self.cas_p.gate_center(0), self.x_vcp, VCP_Y, "vcp")
        s.column(self.x_vtp, ROW_N + 1.4, VTP_Y, "vtp", bottom="Metal1")
        s.hwire("Metal2", self.putp.col(0), self.x_vtp, VTP_Y, "vtp")
        s.rect("Metal1", cms.col(1) - 0.08, ROW_N + 0.8, cm.col(0) + 0.08, ROW_N + 1.1, "cms")
        self.cm = cm

        # xp: sink drains, cascode source, pair drains and Cc
        for dev, net in ((cas_np, "xp"), (cas_nn, "xn")):
            xc = dev.cols(net)[0]
            xv = x_xp if net == "xp" else self.mirror(x_xp)
            s.via("Metal1", "Metal2", xc, YN_X, net)
            s.hwire("Metal2", xc, xv, YN_X, net)
            s.via("Metal2", "Metal3", xv, YN_X, net)
        self.pair_straps(x_xp)

        # yp: cascode drains, output device gate, PMOS cascode and pull-down
        for cas, pcas, out, net in ((cas_np, self.cas_p, out_p, "yp"), (cas_nn, self.cas_n, out_n, "yn")):
            xv = pcas.cols(net)[0]
            xc = cas.cols(net)[0]
            s.via("Metal1", "Metal2", xc, YN_Y, net)
            s.hwire("Metal2", xv, xc, YN_Y, net)
            s.via("Metal2", "Metal3", xv, YN_Y, net)
            out.extend_bar(xv)
            s.column(xv, ROW_E + 0.15, ROW_C - 3.6, net, bottom="Metal1", top="Metal1")
            s.via("Metal1", "Metal3", xv, out.bar_y, net, pad="h")

        # outputs: drain of the output device, top edge pin and the loads
        for dev, load, net in ((out_p, self.load_p, "outp"), (out_n, self.load_n, "outn")):
            xo = dev.cols(net)[0]
            s.column(xo, ROW_N + dev.finger - 0.2, self.ya_d, net, bottom="Metal1")
            s.pin("Metal3", net, xo - 0.15, self.ya_d, xo + 0.15, HEIGHT)
        self.x_out = out_p.cols("outp")[0]

    #---- row E: power-down and CMFB switches --------------------------------
    def row_e(self):
        s, z, axis = self.s, self.z, self.axis
        w, l, ng = z["small"]
        wm = mos_width(l, ng)
        pdi = nmos(s, w, l, ng, self.pdip.x0, ROW_E, ["pdb", "vss"], "pdl")
        pdbn = nmos(s, w, l, ng, self.x_pdl + 0.6, ROW_E, ["vbn", "vss"], "pdl")
        pdcp = nmos(s, w, l, ng, self.x_inp - 0.15, ROW_E, ["inp", "ctrl"], "pd")
        pdcn = nmos(s, w, l, ng, self.mirrored(wm, pdcp.x0), ROW_E, ["ctrl", "inn"], "pd")
        pull_p = nmos(s, w, l, ng, self.x_y - 0.15 - l - 0.38, ROW_E, ["vss", "yp"], "pd")
        pull_n = nmos(s, w, l, ng, self.mirrored(wm, pull_p.x0), ROW_E, ["yn", "vss"], "pd")
        for dev in (pdi, pdbn, pdcp, pdcn, pull_p, pull_n):
            dev.bar("top")
            if dev.gate_net == "pd":
                dev.stub(dev.gate_center(0), PD_Y)
            for i, net in enumerate(dev.nets):
                if net == "vss":
                    dev.reach(i, RAIL - 0.1)
        pdi.extend_bar(self.x_pdl)
        pdbn.extend_bar(self.x_pdl)
        s.column(self.x_pdl, pdi.bar_y, self.switch.bar_y, "pdl", bottom="Metal1", top=None, pad="h")
        s.via("Metal1", "Metal3", pdi.col(0), ROW_E + 0.15, "pdb")
        s.column(pdi.col(0), ROW_E + 0.15, PDB_Y, "pdb", bottom=None)
        s.column(pdbn.col(0), ROW_E + 0.15, VBN_Y, "vbn", bottom="Metal1")

        # inputs rise from the ctrl ties to the top edge
        for dev, net in ((pdcp, "inp"), (pdcn, "inn")):
            xi = dev.cols(net)[0]
            s.column(xi, ROW_E + 0.15, HEIGHT - WIRE / 2, net, bottom="Metal1", top=None)
            xc = dev.cols("ctrl")[0]
            s.column(xc, ROW_E + 0.15, CTRL_Y, "ctrl", bottom="Metal1")
        s.pin("Metal3", "inp", self.x_inp - 0.15, self.y_gate_hi, self.x_inp + 0.15, HEIGHT)
        s.pin("Metal3", "inn", self.mirror(self.x_inp) - 0.15, self.y_gate_hi,
              self.mirror(self.x_inp) + 0.15, HEIGHT)
        s.via("Metal1", "Metal3", self.x_inp, self.y_gate_hi, "inp", pad="h")
        s.via("Metal1", "Metal3", self.mirror(self.x_inp), self.y_gate_lo, "inn", pad="h")

        # transmission gates: n in row E, p in row C above them
        groups = []
        for side, outnet, rnet in ((1, "outp", "rtp"), (-1, "outn", "rtn")):
            if side == 1:
                xs0, xr0 = SWITCH_X, SWITCH_X + 1.24
                ns, nr = [outnet, rnet], [rnet, "vocm"]
            else:
                xs0, xr0 = self.mirrored(wm, SWITCH_X), self.mirrored(wm, SWITCH_X + 1.24)
                ns, nr = [rnet, outnet], ["vocm", rnet]
            groups.append((xs0, ns, "p2", "p2b", xr0, nr, "p1", "p1b", rnet))
        x_rb = self.x_vtp + 0.7
        groups.append((x_rb + 1.24, ["rb", "ctrl"], "p2", "p2b", x_rb, ["vbn", "rb"], "p1", "p1b", "rb"))

        self.mids = {}
        for xs0, ns, gs, gsb, xr0, nr, gr, grb, mid in groups:
            sn = nmos(s, w, l, ng, xs0, ROW_E, ns, gs)
            rn = nmos(s, w, l, ng, xr0, ROW_E, nr, gr)
            sp = pmos(s, w, l, ng, xs0, 0, ns, gsb, top=ROW_C)
            rp = pmos(s, w, l, ng, xr0, 0, nr, grb, top=ROW_C)
            for dev, y_line in ((sn, P2_Y), (rn, P1_Y), (sp, P2B_Y), (rp, P1B_Y)):
                dev.bar("top")
                dev.stub(dev.gate_center(0), y_line)
            # the shared node in Metal1, the others by Metal3 columns
            left, right = (sn, rn) if sn.x0 < rn.x0 else (rn, sn)
            s.rect("pSD", left.x1, ROW_C - 0.6, right.x0, ROW_C + 0.3)
            xa, xb = left.col(1), right.col(0)
            x_mid = (xa + xb) / 2
            for yrow in (ROW_E + 0.15, ROW_C - 0.15):
                s.rect("Metal1", xa - 0.08, yrow - 0.15, xb + 0.08, yrow + 0.15, mid)
                s.via("Metal1", "Metal3", x_mid, yrow, mid)
                for x_end, net in ((left.col(0), left.nets[0]), (right.col(1), right.nets[1])):
                    s.via("Metal1", "Metal3", x_end, yrow, net)
            s.vwire("Metal3", x_mid, ROW_E + 0.15, ROW_C - 0.15, mid)
            self.mids[mid] = x_mid
            for x_end, net in ((left.col(0), left.nets[0]), (right.col(1), right.nets[1])):
                s.vwire("Metal3", x_end, ROW_E + 0.15, ROW_C - 0.15, net)
                y_line = {"vocm": VOCM_Y, "vbn": VBN_Y, "ctrl": CTRL_Y}.get(net)
                if y_line:
                    s.via("Metal2", "Metal3", x_end, y_line, net)
                else:
                    s.column(x_end, ROW_C - 0.15, self.ya_d, net, bottom=None)
                    load = self.load_p if net == "outp" else self.load_n
                    s.hwire("Metal2", x_end, load.cols(net)[0], self.ya_d, net)
            if mid == "rb":
                s.via("Metal2", "Metal3", x_mid, RB_Y, "rb")
        self.x_rb_right = x_rb + 1.24 + wm

    #---- channel lines ------------------------------------------------------
    def lines(self):
        s = self.s
        x_end = self.mirror(12.4)
        for net, y in (("p1", P1_Y), ("p2", P2_Y), ("pd", PD_Y), ("vocm", VOCM_Y),
                       ("p1b", P1B_Y), ("p2b", P2B_Y)):
            s.pin("Metal2", net, 0, y - 0.15, 1.0, y + 0.15)
            s.hwire("Metal2", 0.15, x_end, y, net)
        s.hwire("Metal2", CS_X + 0.4, self.mirror(CS_X + 0.4), RB_Y, "rb")
        s.hwire("Metal2", CS_X + 1.0, self.mirror(CS_X + 1.0), CTRL_Y, "ctrl")

        # bias lines from row B, on Metal4 over every other wire
        dummy_l, pbn, bias_l, tail, bias_r, pcn, dummy_r = self.row_b_devices
        ends = {}
        for dev, net, y_line, lo, hi in ((pbn, "vbn", VBN_Y, dummy_l.x0, bias_l.x0 + 1.0),
                                         (pcn, "vcn", VCN_Y, bias_r.x1 - 1.0, dummy_r.x1)):
            spans = [("Metal3", y_line - 0.25, y_line + 0.25, 0.145),
                     ("Metal3", self.yb_d - 0.25, self.yb_d + 0.25, 0.145),
                     ("Metal4", y_line - 0.25, self.yb_d + 0.25, 0.15)]
            x = s.free_x(lo, hi, net, spans, near=dev.middle())
            xs = dev.cols(net)
            s.hwire("Metal2", min(xs + [x]), max(xs + [x]), self.yb_d, net)
            s.via("Metal2", "Metal4", x, self.yb_d, net)
            s.column(x, y_line, self.yb_d, net, layer="Metal4", top=None)
            ends[net] = x
        ng = self.fold_n.ng
        s.hwire("Metal2", min(ends["vbn"], self.fold_p.gate_center(0)),
                max(self.x_rb_right, self.fold_n.gate_center(ng - 1)), VBN_Y, "vbn")
        s.hwire("Metal2", 0.35, max(ends["vcn"], self.mirror(self.x_xp)), VCN_Y, "vcn")

        # shields, each tied to the vdd column beside the switch
        s.hwire("Metal2", self.putp.gate_center(0) - 0.5, self.x_pdb_right() + 0.5, SH1_Y, "vdd", width=0.2)
        for y in (SH2_Y, SH3_Y):
            s.hwire("Metal2", 0.15, x_end, y, "vdd", width=0.2)
        for y in (SH1_Y, SH2_Y, SH3_Y):
            s.via("Metal2", "Metal3", self.x_vdd, y, "vdd")

    #---- left end: power-down resistor and vcn capacitor --------------------
    def left_end(self):
        s = self.s
        # pd reaches the switch gate, the pdb inverter and the ties through
        # about 300 kOhm, so the switch turns on over a few ns and the ties
        # let go only once vdds is up.
        w, l, b = self.z["xrpd"]
        res = draw.pcell(self.ly, "rhigh", w=size(w), l=size(l), b=str(b))
        draw.place(s.cell, res, RES_X, RES_Y)
        x_head_pd, x_head_pdl = RES_X + 0.25, RES_X + 7.73
        y_head = RES_Y - 0.3
        s.column(x_head_pd, PD_Y, y_head, "pd", top="Metal1", pad="h")
        s.via("Metal1", "Metal2", x_head_pdl, y_head, "pdl")
        s.vwire("Metal2", x_head_pdl, y_head, JOG_Y, "pdl")
        s.hwire("Metal2", x_head_pdl, self.x_pdl, JOG_Y, "pdl")
        s.via("Metal2", "Metal3", self.x_pdl, JOG_Y, "pdl")

        # The capacitor holds vcn while ib falls after the release. Its diode
        # does not conduct below vss, and the ib mirror's overlap alone pushed
        # vcn 30 mV under vss. vcn climbs to it along the left edge, clear of
        # the resistor, whose pd end falls fast at release.
        side = self.z["xcvcn"]
        cap(s, (CN_X, CN_Y, CN_X + side, CN_Y + side), 1)
        x_cn, y_cn = 0.35, CN_Y - 1.3
        s.column(x_cn, VCN_Y, y_cn, "vcn", top=None)
        x_top = CN_X + 1.0
        s.hwire("Metal3", x_cn, x_top, y_cn, "vcn")
        s.via("Metal3", "TopMetal1", x_top, y_cn, "vcn")
        s.rect("TopMetal1", x_top - 0.82, y_cn - 0.82, x_top + 0.82, CN_Y + 1.0)
        x_cn_vss = CN_X + side - 0.5
        s.via("Metal3", "Metal5", x_cn_vss, CN_Y + 0.6, "vss")
        s.column(x_cn_vss, RAIL / 2, CN_Y + 0.6, "vss", top=None)

    def sink_drops(self):
        """The sinks' sources down to the rail, clear of the channel's columns."""
        s = self.s
        dummy_l, dummy_r = self.sink_dummies
        spans = [("Metal3", RAIL / 2 - 0.25, YD_S + 0.25, 0.15)]
        for dev in (dummy_l, dummy_r):
            x = s.free_x(dev.x0, dev.x1, "vss", spans, near=dev.middle())
            s.column(x, RAIL / 2, YD_S, "vss")

    #---- capacitors ---------------------------------------------------------
    def capacitors(self):
        s, z, axis = self.s, self.z, self.axis
        cc, cs = z["xccp"], z["xcsp"]
        cc_box = (axis - 1.0 - cc, CC_TOP - cc, axis - 1.0, CC_TOP)
        cs_box = (CS_X, CS_Y, CS_X + cs, CS_Y + cs)
        cr_box = (CS_X, CR_Y, CS_X + cs, CR_Y + cs)
        for sign in (1, -1):
            def mx(x):
                return x if sign == 1 else self.mirror(x)
            suffix = "p" if sign == 1 else "n"
            for box in (cc_box, cs_box, cr_box):
                cap(s, box, sign, self)

            # Cc top plate
            x_out = mx(self.x_out)
            y_via = ROW_T + 4.1
            s.via("Metal3", "TopMetal1", x_out, y_via, "out" + suffix)
            s.rect("TopMetal1", x_out - 0.82, CC_TOP - 1.5, x_out + 0.82, y_via)
            # Cs top plate joins Cc's
            xa, xb = sorted((mx(cs_box[2]), mx(cc_box[0])))
            s.rect("TopMetal1", xa - 1.0, CS_Y + 2.0, xb + 1.0, CS_Y + 5.0)
            # Cs bottom plate
            xc = mx(CS_X + 1.0)
            s.column(xc, CTRL_Y, CS_Y + 0.6, "ctrl", top=None)
            s.via("Metal3", "Metal5", xc, CS_Y + 0.6, "ctrl")
            # Cr plates
            xr = self.mids["rt" + suffix]
            s.via("Metal3", "TopMetal1", xr, 4.3, "rt" + suffix)
            s.rect("TopMetal1", xr - 0.82, 4.0, xr + 0.82, CR_Y + 1.0)
            x_rb = mx(CS_X + 0.4)
            s.column(x_rb, RB_Y, CR_Y + 1.7, "rb", top=None)
            s.via("Metal3", "Metal5", x_rb, CR_Y + 1.7, "rb")

    def wells(self):
        """The vdd well, notched around the tail well."""
        s = self.s
        tw = self.tail_well
        bottom = tw[1]
        s.rect("NWell", NOTCH_X, bottom, tw[0] - 1.8, HEIGHT - 0.06)
        s.rect("NWell", tw[2] + 1.8, bottom, self.width - 1.0, HEIGHT - 0.06)
        s.rect("NWell", 1.0, tw[3] + 1.8, self.width - 1.0, HEIGHT - 0.06)
        s.rect("NWell", *tw)


def cap(s, box, sign, opamp=None):
    x1, y1, x2, y2 = box
    if sign == -1:
        x1, x2 = opamp.mirror(x2), opamp.mirror(x1)
    c = draw.pcell(s.ly, "cmim", w=size(round(x2 - x1, 3)), l=size(round(y2 - y1, 3)))
    draw.place(s.cell, c, x1, y1)


#==== stand-alone run ==========================================================

if globals().get("out"):
    layout = draw.new_layout()
    sheet = build(layout, "ota", OTA)
    for layer, net, other, box, near in sheet.clashes():
        print("clash on %s: %s %s and %s %s" % (layer, net, box, other, near))
    draw.write(layout, sheet.cell, out)
    box = draw.bbox_um(sheet.cell)
    print("ota %.2f x %.2f um" % (box[2] - box[0], box[3] - box[1]))
