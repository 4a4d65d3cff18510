#------------------------------------------------------------------------------
# iref.py  -  layout of the current reference and bias divider
#------------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pya
import draw
import ota
from ota import nmos, pmos

#==============================================================================
# Floorplan
#==============================================================================
# Three columns between a vss strap along the bottom and a vdd strap along the
# top: the vicm capacitor, then the divider strings over the vocm capacitor,
# then the transistors over the core resistor and the pd resistor. Inside the
# transistor column Metal2 runs across and Metal3 up and down. Metal4 carries
# vicm, vocm and the running divider taps across the columns, and every port
# but the supplies leaves on Metal4 at the right edge.

WIDTH    = 164.5
HEIGHT   = 84.6
STRAP    = 1.6          # vss and vdd strap height
GAP      = 0.6          # between neighbouring PCells of a row
LEG_GAP  = 0.85         # between resistors, for the spacing of their blocking layers

CICM_X   = 1.5          # MIM lower left corners
CAP_Y    = 3.2
COCM_X   = 77.0
CICM     = 72.0
COCM     = 36.0

# divider strings
VOCM_Y   = 40.75        # heads at the bottom of the strings
STACK_X  = 90.0         # vocm top plate stack
VICM_X   = 72.0         # vicm top plate stack
PLATE_W  = 1.64         # TopMetal1 width
TRACK    = 1.0          # vicm and vocm Metal4 width

# running divider taps on Metal4 and their Metal3 drops to the switches
RTOP_Y   = 42.4
TRUNK_X  = 114.6        # vss column, 1 um wide
ROW_X    = 115.8        # left end of the transistor rows

# transistor column, from the top
Y_TAP    = HEIGHT - 1.3  # ntap under the vdd strap
Y_P      = 79.9          # PMOS row, bottoms, gates below
UP_SA    = 82.25         # sa and sb straps over the PMOS row
UP_SB    = 82.8
# The vss line keeps the power-down lines, whose edges are fast, away from
# kick and the core nodes.
LINES    = ["pds", "pdb", "pd", "pdf", "vss", "kick", "vp", "vn"]
LINE_Y0  = 78.9          # first line of the channel, then 0.6 um down
TOP_N2   = 73.9          # small NMOS row, tops, gates above
Y_TAP2   = 70.4          # its ptap
TOP_N1   = 69.4          # core and output row, tops, gates above
Y_TAP1   = 63.0          # its ptap
N1_X     = 119.5

# Metal2 straps across the core and output row, from the top, and the Metal3
# columns of vn and vp up to the channel
N1_STRAPS = {"ib1": 68.95, "ib2": 68.35, "so1": 67.75, "so2": 67.15, "vp": 66.55, "vr": 65.95}
VN_X     = 131.0
VP_X     = 138.0

RCORE_X  = 132.0         # core resistor, left leg
VR_Y     = 62.0          # its vr head
PD_X     = 149.5         # pd resistor, left edge
PD_Y     = 62.0          # its heads


def size(value):
    return "%gu" % value


def line_y(net):
    return LINE_Y0 - 0.6 * LINES.index(net)


#==============================================================================
# Drawing with nets
#==============================================================================
class Sheet(ota.Sheet):
    """The iref cell, with every wire kept by net for the overlap check."""

    def __init__(self, ly):
        self.ly = ly
        self.cell = ly.create_cell("iref")
        self.wires = []
        self.taps = {}

    def tap(self, net, x):
        """Note a connection to a channel line, which is drawn at the end."""
        self.taps.setdefault(net, []).append(x)

    def drop(self, x, y1, y2, net, bottom="Metal2", top="Metal2"):
        """A Metal3 column from y1 to y2 with a via at each end."""
        self.vwire("Metal3", x, y1, y2, net)
        for y, metal in ((y1, bottom), (y2, top)):
            if metal == "Metal3":
                continue
            lo, hi = sorted((metal, "Metal3"), key=ota.METALS.index)
            self.via(lo, hi, x, y, net)


class Resistor:
    """A kit resistor PCell with its Metal1 heads in block coordinates."""

    def __init__(self, sheet, kind, l, b, x, flip=False, w=0.5):
        self.cell = draw.pcell(sheet.ly, kind, w=size(w), l=size(l), b=str(b))
        self.sheet = sheet
        self.x = x
        self.flip = flip
        self.local = sorted(draw.boxes(self.cell, "Metal1"), key=lambda b: (b[1], b[0]))
        self.width = self.cell.bbox().width() / 1000.0 - 0.4       # poly, without the implants

    def place(self, y):
        draw.place(self.sheet.cell, self.cell, self.x, y, mirror=self.flip)
        self.heads = []
        for x1, y1, x2, y2 in self.local:
            if self.flip:
                y1, y2 = -y2, -y1
            self.heads.append(((x1 + x2) / 2 + self.x, (y1 + y2) / 2 + y))
        self.heads.sort(key=lambda h: (round(h[1], 2), h[0]))
        return self

    def at(self, low=None, high=None):
        """Place so that the lower (or upper) head lands at the given height."""
        ys = sorted((y1 + y2) / 2 for x1, y1, x2, y2 in self.local)
        if self.flip:
            ys = sorted(-y for y in ys)
        if low is not None:
            return self.place(low - ys[0])
        return self.place(high - ys[-1])

    def net(self, index, net):
        x, y = self.heads[index]
        self.sheet.wires.append(("Metal1", pya.Box(draw.nm(x - 0.23), draw.nm(y - 0.13),
                                                   draw.nm(x + 0.23), draw.nm(y + 0.13)), net))
        return x, y


class Narrow(ota.Mos):
    """A MOS under 0.3 um wide. Its PCell widens the diffusion to 0.3 um at
    each contact, which moves the gate and the columns."""

    def __init__(self, sheet, kind, w, l, x, nets, gate, y=None, top=None):
        self.sheet = sheet
        self.l = l
        self.ng = 1
        self.finger = 0.3
        self.pitch = l + 0.44
        self.width = l + 0.74
        self.x0 = x
        self.y0 = y if top is None else top - 0.3
        self.y1 = self.y0 + 0.3
        self.x1 = x + self.width
        self.nets = nets
        self.gate_net = gate
        draw.place(sheet.cell, draw.pcell(sheet.ly, kind, w=size(w), l=size(l), ng="1"), x, self.y0)
        for i, net in enumerate(nets):
            c = self.col(i)
            sheet.wires.append(("Metal1", pya.Box(draw.nm(c - 0.08), draw.nm(self.y0),
                                                  draw.nm(c + 0.08), draw.nm(self.y1)), net))
        self.bar_y = None

    def gate_center(self, i):
        return self.x0 + 0.37 + self.l / 2

    def bar(self, side):
        """Poly strap beyond the gate end, joined by a stub of gate width."""
        sheet = self.sheet
        g0 = self.x0 + 0.37
        pad = max(0.0, (0.30 - self.l) / 2)
        if side == "top":
            y = self.y1 + 0.18
            sheet.rect("GatPoly", g0, self.y1 + 0.1, g0 + self.l, y + 0.01)
        else:
            y = self.y0 - 0.48
            sheet.rect("GatPoly", g0, y + 0.29, g0 + self.l, self.y0 - 0.1)
        sheet.rect("GatPoly", g0 - pad, y, g0 + self.l + pad, y + 0.30)
        c = self.gate_center(0)
        draw.rect(sheet.cell, "Cont", c - 0.08, y + 0.07, c + 0.08, y + 0.23)
        self.bar_x = c - 0.18, c + 0.18
        sheet.rect("Metal1", self.bar_x[0], y + 0.02, self.bar_x[1], y + 0.28, self.gate_net)
        for i, net in enumerate(self.nets):
            c = self.col(i)
            if side == "top":
                sheet.rect("Metal1", c - 0.08, self.y0 - 0.22, c + 0.08, self.y0 + 0.1, net)
            else:
                sheet.rect("Metal1", c - 0.08, self.y1 - 0.1, c + 0.08, self.y1 + 0.22, net)
        self.bar_y = y + 0.15
        return self.bar_y


#==============================================================================
# Block
#==============================================================================
def draw_iref(ly):
    return build(ly).cell


def build(ly):
    s = Sheet(ly)
    m1, m2, m3, m4 = "Metal1", "Metal2", "Metal3", "Metal4"

    #--------------------------------------------------------------------------
    # Supply straps
    #--------------------------------------------------------------------------
    s.pin(m3, "vss", 0, 0, WIDTH, STRAP)
    s.pin(m3, "vdd", 0, HEIGHT - STRAP, WIDTH, HEIGHT)

    #--------------------------------------------------------------------------
    # Decoupling capacitors
    #--------------------------------------------------------------------------
    # The top plate (TopMetal1) is vicm or vocm, the bottom plate (Metal5) vss.
    for x, side in ((CICM_X, CICM), (COCM_X, COCM)):
        draw.place(s.cell, draw.pcell(ly, "cmim", w=size(side), l=size(side)), x, CAP_Y)
        s.rect("Metal5", x, 0.3, x + side, CAP_Y)
        for k in range(int(side // 4)):
            s.via(m3, "Metal5", x + 2.0 + 4 * k, STRAP / 2, "vss")

    #--------------------------------------------------------------------------
    # Divider strings
    #--------------------------------------------------------------------------
    # The strings stand side by side with their heads at two heights: vocm
    # along the bottom and vicm along the top. xrtop and xrbot are flipped so
    # that each junction is a short join between neighbours.
    top = Resistor(s, "rhigh", 39.5, 14, COCM_X, flip=True).at(low=VOCM_Y)
    vicm_y = top.heads[1][1]
    mid = Resistor(s, "rhigh", 39.5, 8, top.x + top.width + LEG_GAP).at(low=VOCM_Y)
    bot = Resistor(s, "rhigh", 35.0, 8, mid.x + mid.width + LEG_GAP, flip=True).at(high=vicm_y)
    rmia = Resistor(s, "rhigh", 12.9, 0, bot.x + bot.width + LEG_GAP).at(low=VOCM_Y)
    rmib = Resistor(s, "rhigh", 12.9, 0, rmia.x).at(high=vicm_y)
    rtop = Resistor(s, "rhigh", 21.7, 1, rmia.x + rmia.width + LEG_GAP).at(low=VOCM_Y)
    rbot = Resistor(s, "rhigh", 23.0, 0, rtop.x + rtop.width + LEG_GAP).at(high=vicm_y)

    vocm_heads = [top.net(0, "vocm"), mid.net(0, "vocm"), rmia.net(0, "vocm"), rtop.net(0, "vocm")]
    vicm_heads = [mid.net(1, "vicm"), bot.net(1, "vicm"), rmib.net(1, "vicm"), rbot.net(1, "vicm")]
    for heads, net in ((vocm_heads, "vocm"), (vicm_heads, "vicm")):
        y = heads[0][1]
        for x, yh in heads:
            s.via(m1, m2, x, yh, net)
        s.hwire(m2, heads[0][0], heads[-1][0], y, net)

    # vdd at the top of xrtop
    x, y = top.net(1, "vdd")
    s.via(m1, m3, x, y, "vdd")
    s.vwire(m3, x, y, HEIGHT - STRAP / 2, "vdd")

    # vss at the bottom of xrbot, down through the vocm capacitor to the strap
    x, y = bot.net(0, "vss")
    s.via(m1, m3, x, y, "vss")
    s.vwire(m3, x, STRAP / 2, y, "vss")
    s.via(m3, "Metal5", x, CAP_Y + COCM / 2, "vss")

    # vocm plate and track
    s.via(m2, "TopMetal1", STACK_X, VOCM_Y, "vocm")
    s.rect("TopMetal1", STACK_X - PLATE_W / 2, CAP_Y + COCM - 1.0, STACK_X + PLATE_W / 2, VOCM_Y + 0.82)
    s.hwire(m4, STACK_X, WIDTH - TRACK / 2, VOCM_Y, "vocm", width=TRACK)
    s.pin(m4, "vocm", WIDTH - 1.0, VOCM_Y - TRACK / 2, WIDTH, VOCM_Y + TRACK / 2)

    # vicm plate and track
    s.via(m4, "TopMetal1", VICM_X, vicm_y, "vicm")
    s.rect("TopMetal1", VICM_X - PLATE_W / 2, CAP_Y + CICM - 1.0, VICM_X + PLATE_W / 2, vicm_y + 0.82)
    s.hwire(m4, VICM_X, WIDTH - TRACK / 2, vicm_y, "vicm", width=TRACK)
    s.via(m2, m4, vicm_heads[0][0], vicm_y, "vicm")
    s.pin(m4, "vicm", WIDTH - 1.0, vicm_y - TRACK / 2, WIDTH, vicm_y + TRACK / 2)

    #--------------------------------------------------------------------------
    # vss column
    #--------------------------------------------------------------------------
    s.rect(m3, TRUNK_X - 0.5, 0, TRUNK_X + 0.5, line_y("vss") + 0.15, "vss")

    #--------------------------------------------------------------------------
    # PMOS row
    #--------------------------------------------------------------------------
    row = []

    def place_p(w, l, nets, gate, ng=1):
        x = row[-1].x1 + GAP if row else ROW_X
        if w < 0.3:
            dev = Narrow(s, "pmos", w, l, x, nets, gate, y=Y_P)
        else:
            dev = pmos(s, w, l, ng, x, Y_P, nets, gate)
        dev.bar("bottom")
        row.append(dev)
        return dev

    swr = place_p(2, 0.13, ["rtop", "vdd"], "pds")        # xmrtop
    su1 = place_p(0.15, 10, ["kick", "vdd"], "vss")       # xmsu1
    pdp = place_p(0.3, 0.13, ["pdb", "vdd"], "pds")       # xmpdp
    pfp = place_p(0.3, 0.13, ["pdf", "vdd"], "pd")        # xmpfp
    clp = place_p(0.3, 0.13, ["vp", "vdd"], "pdb")        # xmclp
    swa = place_p(2, 0.13, ["vdd", "sa"], "pds")          # xmswa
    # The mirrors stand in the order a b b a, each as two halves, with a
    # dummy at both ends.
    dpl = place_p(1, 2, ["vdd", "vdd"], "vdd")
    pa1 = place_p(1, 2, ["sa", "vp"], "vp")
    pb1 = place_p(1, 2, ["sb", "vn"], "vp")
    pb2 = place_p(1, 2, ["vn", "sb"], "vp")
    pa2 = place_p(1, 2, ["vp", "sa"], "vp")
    dpr = place_p(1, 2, ["vdd", "vdd"], "vdd")
    swb = place_p(2, 0.13, ["sb", "vdd"], "pds")          # xmswb
    p_end = swb.x1

    s.rect("pSD", ROW_X - 0.18, Y_P - 0.3, p_end + 0.18, Y_P + 2.3)
    s.rect("NWell", ROW_X - 0.31, Y_P - 0.31, p_end + 0.31, Y_TAP + 1.24)
    draw.place(s.cell, draw.pcell(ly, "ntap1", w=size(round(p_end - ROW_X, 2)), l="1u"), ROW_X, Y_TAP)
    s.rect(m1, ROW_X, Y_TAP + 0.05, p_end, Y_TAP + 0.95, "vdd")
    for k in range(int((p_end - ROW_X) // 2.0)):
        s.via(m1, m3, ROW_X + 1.0 + 2.0 * k, Y_TAP + 0.5, "vdd")

    # sources to the tap row
    for dev in row:
        for i, net in enumerate(dev.nets):
            if net == "vdd" and dev not in (dpl, dpr):
                dev.reach(i, Y_TAP + 0.1)
    for dev in (dpl, dpr):
        dev.short("vdd", Y_TAP + 0.1)

    # sa and sb over the row
    for net, y, ends in (("sa", UP_SA, (swa, pa1, pa2)), ("sb", UP_SB, (pb1, pb2, swb))):
        xs = []
        for dev in ends:
            i = dev.nets.index(net)
            dev.reach(i, y + 0.1)
            s.via(m1, m2, dev.col(i), y, net)
            xs.append(dev.col(i))
        s.hwire(m2, min(xs), max(xs), y, net)

    # mirror gates and the vp diodes
    s.rect(m1, pa1.gate_center(0) - 0.13, pa1.bar_y - 0.13, pa2.gate_center(0) + 0.13, pa1.bar_y + 0.13, "vp")
    pa1.diode(1)
    pa2.diode(0)
    x_vp_gate = (pb1.x0 + pb1.x1) / 2 - 0.8
    pa1.stub(x_vp_gate, line_y("vp"))
    s.tap("vp", x_vp_gate)

    # vn bridge between the b halves, down to its line
    y_bridge = Y_P + 1.25
    pb1.reach(1, y_bridge + 0.15)
    pb2.reach(0, y_bridge + 0.15)
    s.rect(m1, pb1.col(1) - 0.08, y_bridge - 0.15, pb2.col(0) + 0.08, y_bridge + 0.15, "vn")
    x_vn = (pb1.col(1) + pb2.col(0)) / 2
    s.via(m1, m3, x_vn, y_bridge, "vn")
    s.drop(x_vn, line_y("vn"), y_bridge, "vn", top="Metal3")
    s.tap("vn", x_vn)

    # drains of the small devices down to their lines
    for dev, net in ((su1, "kick"), (pdp, "pdb"), (pfp, "pdf"), (clp, "vp")):
        x = dev.col(0)
        y = dev.y0 + 0.15
        s.via(m1, m3, x, y, net)
        s.drop(x, line_y(net), y, net, top="Metal3")
        s.tap(net, x)

    # gates down to their lines
    su1_gate_x = su1.x0 + 9.3
    su1.extend_bar(su1_gate_x)
    for dev, x in ((swr, None), (su1, su1_gate_x), (pdp, None), (pfp, None), (clp, None),
                   (swa, None), (swb, None)):
        x = dev.gate_center(0) if x is None else x
        dev.stub(x, line_y(dev.gate_net))
        s.tap(dev.gate_net, x)

    #--------------------------------------------------------------------------
    # Small NMOS row
    #--------------------------------------------------------------------------
    def place_n(x, w, l, nets, gate):
        if w < 0.3:
            dev = Narrow(s, "nmos", w, l, x, nets, gate, top=TOP_N2)
        else:
            dev = nmos(s, w, l, 1, x, 0, nets, gate, top=TOP_N2)
        dev.bar("top")
        return dev

    small = [
        place_n(116.5, 2, 0.13, ["rbot", "vss"], "pdb"),      # xmrbot
        place_n(117.9, 2, 0.13, ["rmida", "rmidb"], "pdb"),   # xmrmid
        place_n(119.6, 0.15, 0.13, ["pdb", "vss"], "pds"),    # xmpdn
        place_n(121.0, 0.15, 0.13, ["pdf", "vss"], "pd"),     # xmpfn
        place_n(122.4, 0.3, 0.13, ["kick", "vss"], "pds"),    # xmsu4
        place_n(123.8, 2, 0.5, ["kick", "vss"], "vn"),        # xmsu2
        place_n(125.6, 0.5, 0.5, ["vp", "vn"], "kick"),       # xmsu3
        place_n(127.6, 1, 0.13, ["vn", "vss"], "pds"),        # xmcln
        place_n(133.05, 2, 0.13, ["so1", "vss"], "pdf"),      # xmso1
        place_n(139.35, 2, 0.13, ["so2", "vss"], "pdf"),      # xmso2
    ]
    mrbot, mrmid = small[0], small[1]
    so1_dev, so2_dev = small[8], small[9]
    draw.place(s.cell, draw.pcell(ly, "ptap1", w=size(26.0), l="0.8u"), 116.0, Y_TAP2)
    s.rect(m1, TRUNK_X - 0.3, Y_TAP2 + 0.1, 142.0, Y_TAP2 + 0.7, "vss")
    s.via(m1, m3, TRUNK_X, Y_TAP2 + 0.4, "vss")

    for dev in small:
        dev.stub(dev.gate_center(0), line_y(dev.gate_net))
        s.tap(dev.gate_net, dev.gate_center(0))
        for i, net in enumerate(dev.nets):
            x = dev.col(i)
            if net == "vss":
                dev.reach(i, Y_TAP2 + 0.5)
            elif net in LINES:
                y = dev.y1 - 0.1
                s.via(m1, m3, x, y, net)
                s.drop(x, y, line_y(net), net, bottom="Metal3")
                s.tap(net, x)

    #--------------------------------------------------------------------------
    # Core and output row
    #--------------------------------------------------------------------------
    # Pieces in the order dummy, out1, out2, b, a, b, out2, out1, dummy, mirrored
    # about the centre of xmna. Every finger is a 4 um unit, and xmnb and each
    # output are two pieces of two fingers.
    units = [("dummy", 4, 1), ("out1", 8, 2), ("out2", 8, 2), ("b", 8, 2), ("a", 4, 1),
             ("b", 8, 2), ("out2", 8, 2), ("out1", 8, 2), ("dummy", 4, 1)]
    nets = {"dummy": ["vss", "vss"], "out1": ["so1", "ib1", "so1"], "out2": ["so2", "ib2", "so2"],
            "b": ["vr", "vp", "vr"], "a": ["vn", "vss"]}
    core = []
    x = N1_X
    for k, (name, w, ng) in enumerate(units):
        order = nets[name] if k <= 4 else nets[name][::-1]
        gate = "vss" if name == "dummy" else "vn"
        dev = nmos(s, w, 2, ng, x, 0, order, gate, top=TOP_N1)
        dev.bar("top")
        core.append(dev)
        x = dev.x1 + GAP
    n1_end = core[-1].x1
    s.rect(m1, core[1].gate_center(0) - 0.13, core[1].bar_y - 0.13,
           core[-2].gate_center(0) + 0.13, core[1].bar_y + 0.13, "vn")
    core[4].diode(0)
    for dev in (core[0], core[-1]):
        dev.short("vss", Y_TAP1 + 0.4)
    core[4].reach(1, Y_TAP1 + 0.4)
    draw.place(s.cell, draw.pcell(ly, "ptap1", w=size(round(n1_end - N1_X, 2)), l="0.8u"), N1_X, Y_TAP1)
    s.rect(m1, TRUNK_X - 0.3, Y_TAP1 + 0.1, n1_end, Y_TAP1 + 0.7, "vss")
    s.via(m1, m3, TRUNK_X, Y_TAP1 + 0.4, "vss")

    for net, y in N1_STRAPS.items():
        xs = []
        for dev in core:
            for x in dev.cols(net):
                s.via(m1, m2, x, y, net)
                xs.append(x)
        if net in ("ib1", "ib2"):
            xs.append(n1_end + 0.4)
        s.hwire(m2, min(xs), max(xs), y, net)

    # outputs to the right edge
    for net in ("ib1", "ib2"):
        y = N1_STRAPS[net]
        s.via(m2, m4, n1_end + 0.4, y, net, pad="h")
        s.hwire(m4, n1_end + 0.4, WIDTH - 0.15, y, net)
        s.pin(m4, net, WIDTH - 1.0, y - 0.15, WIDTH, y + 0.15)

    # vp and vn up to the channel, so1 and so2 up to their switches
    s.drop(VP_X, N1_STRAPS["vp"], line_y("vp"), "vp")
    s.tap("vp", VP_X)
    s.via(m1, m3, VN_X, core[1].bar_y, "vn", pad="h")
    s.drop(VN_X, core[1].bar_y, line_y("vn"), "vn", bottom="Metal3")
    s.tap("vn", VN_X)
    for dev, net in ((so1_dev, "so1"), (so2_dev, "so2")):
        x = dev.cols(net)[0]
        y = dev.y1 - 0.3
        s.via(m1, m3, x, y, net)
        s.drop(x, N1_STRAPS[net], y, net, top="Metal3")

    #--------------------------------------------------------------------------
    # Core resistor with a dummy at each end
    #--------------------------------------------------------------------------
    rcore = Resistor(s, "rppd", 8, 10, RCORE_X).at(high=VR_Y)
    x_vr, y_vr = rcore.net(1, "vr")
    s.via(m1, m3, x_vr, y_vr, "vr")
    s.drop(x_vr, y_vr, N1_STRAPS["vr"], "vr", bottom="Metal3")

    dummies = [Resistor(s, "rppd", 9.3, 0, RCORE_X - 0.68).place(rcore.heads[0][1] + 0.28),
               Resistor(s, "rppd", 9.3, 0, RCORE_X + rcore.width + 0.18).place(rcore.heads[0][1] + 0.28)]
    y_low = rcore.net(0, "vss")[1]
    xl = dummies[0].net(0, "vss")[0]
    xr = dummies[1].net(0, "vss")[0]
    dummies[0].net(1, "vss")
    dummies[1].net(1, "vss")
    s.rect(m1, xl - 0.8, y_low - 0.15, xr + 0.8, y_low + 0.15, "vss")
    for x, outer in ((xl, xl - 0.65), (xr, xr + 0.65)):
        s.rect(m1, outer - 0.15, y_low - 0.15, outer + 0.15, VR_Y + 0.15, "vss")
        s.rect(m1, min(x, outer) - 0.15, VR_Y - 0.15, max(x, outer) + 0.15, VR_Y + 0.15, "vss")
    s.via(m1, m2, xl - 0.65, y_low, "vss")
    s.hwire(m2, TRUNK_X, xl - 0.65, y_low, "vss")
    s.via(m2, m3, TRUNK_X, y_low, "vss")

    #--------------------------------------------------------------------------
    # pd resistor
    #--------------------------------------------------------------------------
    # Both heads at the top: pds on the left, pd on the right.
    rpd = Resistor(s, "rhigh", 20, 7, PD_X, flip=True).at(high=PD_Y)
    for index, net in ((0, "pds"), (1, "pd")):
        x, y = rpd.net(index, net)
        s.via(m1, m3, x, y, net)
        s.drop(x, y, line_y(net), net, bottom="Metal3")
        s.tap(net, x)
    x_pd = rpd.heads[1][0]
    s.via(m3, m4, x_pd, line_y("pd"), "pd")
    s.hwire(m4, x_pd, WIDTH - 0.15, line_y("pd"), "pd")
    s.pin(m4, "pd", WIDTH - 1.0, line_y("pd") - 0.15, WIDTH, line_y("pd") + 0.15)

    #--------------------------------------------------------------------------
    # Running divider taps
    #--------------------------------------------------------------------------
    # Each tap leaves its head on Metal4 and drops on Metal3 to its switch.
    taps = [(rtop.heads[1], RTOP_Y, swr, "rtop"),
            (rmia.heads[1], None, mrmid, "rmida"),
            (rbot.heads[0], None, mrbot, "rbot"),
            (rmib.heads[0], None, mrmid, "rmidb")]
    for (x, y), y_line, dev, net in taps:
        s.wires.append(("Metal1", pya.Box(draw.nm(x - 0.23), draw.nm(y - 0.13),
                                          draw.nm(x + 0.23), draw.nm(y + 0.13)), net))
        if y_line is None:
            s.via(m1, m4, x, y, net)
            y_line = y
        else:
            s.via(m1, m3, x, y, net)
            s.drop(x, y, y_line, net, bottom="Metal3", top="Metal4")
        x_dev = dev.cols(net)[0]
        y_dev = dev.y1 - 0.3 if dev is not swr else dev.y0 + 1.0
        s.hwire(m4, x, x_dev, y_line, net)
        s.drop(x_dev, y_line, y_dev, net, bottom="Metal4", top="Metal3")
        s.via(m1, m3, x_dev, y_dev, net)

    #--------------------------------------------------------------------------
    # Channel lines
    #--------------------------------------------------------------------------
    s.tap("vss", TRUNK_X)
    for net, xs in s.taps.items():
        s.hwire(m2, min(xs), max(xs), line_y(net), net)
    s.via(m2, m3, TRUNK_X, line_y("vss"), "vss")

    return s


if "out" in globals():
    layout = draw.new_layout()
    sheet = build(layout)
    for layer, net, other, box, near in sheet.clashes():
        print("clash on %s: %s %s and %s %s" % (layer, net, box, other, near))
    draw.write(layout, sheet.cell, out)
    box = draw.bbox_um(sheet.cell)
    print("iref %.2f x %.2f um" % (box[2] - box[0], box[3] - box[1]))
