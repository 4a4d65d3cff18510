#------------------------------------------------------------------------------
# clkgen.py  -  layout of the two-phase clock generator
#------------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pya
import draw
from draw import Mos, hline, pin, place, rect, stack, vline, via

#==============================================================================
# Floorplan
#==============================================================================
# A standard-cell row at the foot holds the five kit inverters and the clock
# delay. Above it, sharing its vdd rail, the gate row: PMOS at the foot, NMOS
# at the head, and a channel of Metal2 tracks between them where every gate
# is contacted. p1 takes the slots left of AXIS and p2 the mirrored ones right
# of it, the reference select stands at the left end and the run latch at the
# right end. The phase lines run on Metal4 across the top, under the two
# capacitors.

AXIS    = 16.0
WIDTH   = 30.3
HEIGHT  = 29.0
STRAP   = 1.0
PITCH   = 1.3                 # slot pitch in the gate row

Y_LOW   = 1.0                 # vss rail of the standard-cell row
Y_VDD   = Y_LOW + 3.78        # vdd rail shared by both rows
Y_PMOS  = Y_VDD + 0.5         # PMOS Activ bottoms
Y_NMOS  = 13.1                # NMOS Activ tops
Y_VSS   = 13.6                # vss rail of the gate row
CAP_Y   = 14.1                # top-plate stacks under the phase lines

# channel tracks, from the PMOS side up
T       = [9.1, 9.6, 10.1, 10.6, 11.1]

# Metal2 tracks inside the rows
P_LOW   = Y_PMOS + 0.25       # p1top, p2top and short PMOS columns
P_OUT   = Y_PMOS + 0.75       # u2 drains
P_P2D   = Y_PMOS + 0.82       # p2d to the reference PMOS
P_RUN   = Y_PMOS + 2.5        # run along the PMOS row
N_HIGH  = Y_NMOS - 0.25       # p1, p2 and rn
N_LOW   = Y_NMOS - 0.75       # rp, p1top
N_SHORT = Y_NMOS - 0.15       # short NMOS columns

# phase lines and their vss shields, from the bottom up
LINES   = ["p1", "p1b", "vss", "p1d", "vss", "p2", "p2b", "p2d", "vss", "rp", "vss", "rn"]
LINE_Y  = 14.8
LINE_P  = 1.2
LINE_W  = 0.5


def gx(k):
    """Gate centre of slot k: negative k left of the axis, positive right."""
    side = 1 if k > 0 else -1
    return AXIS + side * (0.75 + PITCH * abs(k))


#==============================================================================
# Clock generator
#==============================================================================
def draw_clkgen(ly):
    cell = ly.create_cell("clkgen")
    a = AXIS
    line_y = {net: LINE_Y + LINE_P * k for k, net in enumerate(LINES) if net != "vss"}
    shields = [LINE_Y + LINE_P * k for k, net in enumerate(LINES) if net == "vss"]

    def m3(x, y1, y2):
        vline(cell, "Metal3", x, min(y1, y2) - 0.1, max(y1, y2) + 0.1)

    def tap(x, y):
        """Via from a Metal3 column to a Metal2 track."""
        via(cell, "Metal2", "Metal3", x, y)

    def track(x1, x2, y):
        hline(cell, "Metal2", min(x1, x2) - 0.145, max(x1, x2) + 0.145, y)

    def to_line(x, y_from, net):
        """A Metal3 column from y_from up to its phase line."""
        m3(x, y_from, line_y[net])
        via(cell, "Metal3", "Metal4", x, line_y[net])

    #--------------------------------------------------------------------------
    # Rails, straps and phase lines
    #--------------------------------------------------------------------------
    for y in (Y_LOW, Y_VDD, Y_VSS):
        rect(cell, "Metal1", 0, y - 0.22, WIDTH, y + 0.22)
    straps = {"vss": (STRAP / 2, WIDTH - STRAP / 2), "vdd": (STRAP * 1.8, WIDTH - STRAP * 1.8)}
    for net, xs in straps.items():
        for x in xs:
            vline(cell, "Metal3", x, 0, HEIGHT, STRAP)
            for y in ((Y_LOW, Y_VSS) if net == "vss" else (Y_VDD,)):
                stack(cell, "Metal1", "Metal3", x, y, across=True)
    pin(cell, "Metal3", "vss", 0, 0, STRAP, 1.0)
    pin(cell, "Metal3", "vdd", STRAP * 1.3, 0, STRAP * 2.3, 1.0)

    for net, y in line_y.items():
        hline(cell, "Metal4", 0, WIDTH, y, LINE_W)
        pin(cell, "Metal4", net, 0, y - LINE_W / 2, 1.0, y + LINE_W / 2)
        pin(cell, "Metal4", net, WIDTH - 1.0, y - LINE_W / 2, WIDTH, y + LINE_W / 2)
    for k, y in enumerate(shields):
        hline(cell, "Metal4", 0, WIDTH, y, LINE_W)
        top = "Metal5" if k < 3 else "Metal4"
        for x in straps["vss"]:
            stack(cell, "Metal3", top, x, y, across=True)

    #--------------------------------------------------------------------------
    # Gate row devices
    #--------------------------------------------------------------------------
    # Each slot: PMOS (w, l, inner, outer), NMOS (w, l, inner, outer), gate net
    # and its track. Inner is the column nearer the axis.
    slots = {
        -1: (None, (1, 0.13, "vss", "p1"), "runb", 2),               # xp1d3
        -2: ((3, 0.13, "run", "p1top"), (1, 0.13, "vss", "p1"), "clkb", 0),   # xp1u1 xp1d1
        -3: ((1.5, 0.13, "p1top", "p1"), (1, 0.13, "p1", "vss"), "cdn", 0),   # xp1u2 xp1d2
        -4: ((0.5, 0.13, "p1b", "vdd"), (0.3, 0.13, "p1b", "vss"), "p1", 3),  # xp1bu xp1bd
        -5: ((0.5, 0.13, "p1d", "vdd"), (0.3, 0.13, "p1d", "vss"), "p1b", 4), # xp1du xp1dd
        -6: ((0.5, 0.13, "rn", "p2d"), (0.3, 0.13, "rn", "vss"), "q", 1),     # xrnu xrnd1
        -7: ((0.5, 0.13, "p2d", "rp"), (0.3, 0.13, "vss", "rp"), "qn", 3),    # xrpu xrpd1
        -8: (None, (0.3, 0.13, "rn", "vss"), "p2b", 2),               # xrnd2
        -9: (None, (0.3, 0.13, "rp", "vss"), "p2b", 2),               # xrpd2
        1: (None, (1, 0.13, "vss", "p2"), "runb", 2),                 # xp2d3
        2: ((3, 0.13, "run", "p2top"), (1.5, 0.13, "vss", "p2"), "clk", 0),   # xp2u1 xp2d1
        3: ((1, 0.13, "p2top", "p2"), (1, 0.13, "p2", "vss"), "cd", 1),       # xp2u2 xp2d2
        4: ((0.5, 0.13, "p2b", "vdd"), (0.3, 0.13, "p2b", "vss"), "p2", 3),   # xp2bu xp2bd
        6: (None, (1, 0.13, "run", "vss"), "pd", 4),                  # xclear
        0: (None, (1, 0.13, "vss", "p1top"), "runb", 2),              # xp1hold
    }
    devices = {}
    contacts = {}             # net -> points on the channel tracks

    def contact(net, x, y):
        contacts.setdefault(net, []).append((x, y))

    for k, (p, n, gate, t) in slots.items():
        g = gx(k)
        side = 1 if k > 0 else -1
        pair = []
        for spec, kind in ((p, "pmos"), (n, "nmos")):
            if spec is None:
                pair.append(None)
                continue
            w, l, inner, outer = spec
            height = max(w, 0.3)
            y = Y_PMOS if kind == "pmos" else Y_NMOS - height
            dev = Mos(cell, kind, w, l, g - 0.15 - l / 2 - 0.19, y)
            left, right = (outer, inner) if side < 0 else (inner, outer)
            dev.nets = [left, right]
            pair.append(dev)
        devices[k] = pair
        dp, dn = pair
        # gate poly from the PMOS, or from the channel, to the NMOS
        y_low = dp.y1 if dp else T[t] - 0.2
        y_high = dn.y0 if dn else T[t] + 0.2
        rect(cell, "GatPoly", g - 0.065, y_low, g + 0.065, y_high)
        rect(cell, "GatPoly", g - 0.15, T[t] - 0.18, g + 0.15, T[t] + 0.18)
        rect(cell, "Cont", g - 0.08, T[t] - 0.08, g + 0.08, T[t] + 0.08)
        rect(cell, "Metal1", g - 0.13, T[t] - 0.18, g + 0.13, T[t] + 0.18)
        via(cell, "Metal1", "Metal2", g, T[t])
        contact(gate, g, T[t])

    #--------------------------------------------------------------------------
    # Run latch at the right end
    #--------------------------------------------------------------------------
    # The keeper PMOS is long and narrow, the keeper NMOS short, so each keeps
    # its own gate, joined by a wide poly strip that is contacted on run.
    g = AXIS + 7.25
    keep_p = Mos(cell, "pmos", 0.15, 0.5, g - 0.62, Y_PMOS)          # xkeepp
    keep_n = Mos(cell, "nmos", 1, 0.13, g - 0.405, Y_NMOS - 1)       # xkeepn
    rect(cell, "GatPoly", g - 0.15, keep_p.y1 + 0.1, g + 0.15, keep_n.y0 - 0.1)
    rect(cell, "Cont", g - 0.08, T[3] - 0.08, g + 0.08, T[3] + 0.08)
    rect(cell, "Metal1", g - 0.13, T[3] - 0.18, g + 0.13, T[3] + 0.18)
    via(cell, "Metal1", "Metal2", g, T[3])
    contact("run", g, T[3])
    keep_p.reach(1, Y_VDD)
    keep_p.reach(0, Y_PMOS + 0.6)

    set_c = Mos(cell, "nmos", 0.3, 0.3, AXIS + 9.3, Y_NMOS - 0.3)    # xsetc
    set_d = Mos(cell, "nmos", 0.3, 0.3, AXIS + 9.98, Y_NMOS - 0.3)   # xsetd
    for dev, t, net in ((set_c, 0, "clk"), (set_d, 1, "cdn")):
        x = dev.gate()
        rect(cell, "GatPoly", x - 0.15, T[t] - 0.2, x + 0.15, dev.y0 - 0.1)
        rect(cell, "Cont", x - 0.08, T[t] - 0.08, x + 0.08, T[t] + 0.08)
        rect(cell, "Metal1", x - 0.13, T[t] - 0.18, x + 0.13, T[t] + 0.18)
        via(cell, "Metal1", "Metal2", x, T[t])
        contact(net, x, T[t])
    for dev in (set_c, set_d):
        for i in (0, 1):
            dev.reach(i, Y_NMOS - 0.6)

    #--------------------------------------------------------------------------
    # Supplies of the gate row
    #--------------------------------------------------------------------------
    for k, (dp, dn) in devices.items():
        for dev, rail in ((dp, Y_VDD), (dn, Y_VSS)):
            if dev is None:
                continue
            for i, net in enumerate(dev.nets):
                if net in ("vdd", "vss"):
                    dev.reach(i, rail)
                elif dev is dn and dev.y1 - dev.y0 < 0.6:
                    dev.reach(i, N_LOW - 0.15)
                elif dev.y1 - dev.y0 < 0.6:
                    dev.reach(i, dev.y0 + 0.6)

    def col(k, net, which="n"):
        dev = devices[k][0 if which == "p" else 1]
        return dev.col(dev.nets.index(net))

    #--------------------------------------------------------------------------
    # Phase 1 and phase 2 gates
    #--------------------------------------------------------------------------
    for s, name, top in ((-1, "p1", "p1top"), (1, "p2", "p2top")):
        # stack node between the series PMOS
        x_u1, x_u2 = col(2 * s, top, "p"), col(3 * s, top, "p")
        rect(cell, "Metal1", min(x_u1, x_u2) - 0.08, P_LOW - 0.13, max(x_u1, x_u2) + 0.08, P_LOW + 0.13)

        # output: u2 drain up a Metal3 column to the NMOS drains and its line
        x_out = col(3 * s, name, "p")
        stack(cell, "Metal1", "Metal3", x_out, P_OUT)
        to_line(x_out, P_OUT, name)
        tap(x_out, N_HIGH)
        xs = [col(k * s, name) for k in (1, 2, 3)]
        for x in xs:
            via(cell, "Metal1", "Metal2", x, N_HIGH)
        track(min(xs + [x_out]), max(xs + [x_out]), N_HIGH)
        tap(x_out, T[3])
        track(x_out, gx(4 * s), T[3])

        # inverted phase
        xb = col(4 * s, name + "b", "p")
        stack(cell, "Metal1", "Metal3", xb, P_LOW)
        stack(cell, "Metal1", "Metal3", xb, N_SHORT)
        to_line(xb, P_LOW, name + "b")

    # p1top to the hold device at slot 0
    x_hold = col(0, "p1top")
    x_u1 = col(-2, "p1top", "p")
    via(cell, "Metal1", "Metal2", x_u1, P_LOW)
    track(x_u1, x_hold, P_LOW)
    tap(x_hold, P_LOW)
    m3(x_hold, P_LOW, N_LOW)
    stack(cell, "Metal1", "Metal3", x_hold, N_LOW)

    # p1b to the p1d inverter gate, p1d up to its line
    xb = col(-4, "p1b", "p")
    tap(xb, T[4])
    track(xb, gx(-5), T[4])
    xd = col(-5, "p1d", "p")
    stack(cell, "Metal1", "Metal3", xd, P_LOW)
    stack(cell, "Metal1", "Metal3", xd, N_SHORT)
    to_line(xd, P_LOW, "p1d")

    #--------------------------------------------------------------------------
    # Reference select
    #--------------------------------------------------------------------------
    x_rn = col(-6, "rn", "p")
    stack(cell, "Metal1", "Metal3", x_rn, P_LOW)
    stack(cell, "Metal1", "Metal3", x_rn, N_HIGH)
    to_line(x_rn, P_LOW, "rn")
    x2 = col(-8, "rn")
    via(cell, "Metal1", "Metal2", x2, N_HIGH)
    track(x_rn, x2, N_HIGH)

    x_rp = col(-7, "rp", "p")
    stack(cell, "Metal1", "Metal3", x_rp, P_LOW)
    stack(cell, "Metal1", "Metal3", x_rp, N_LOW, across=True)
    to_line(x_rp, P_LOW, "rp")
    x2 = col(-9, "rp")
    via(cell, "Metal1", "Metal2", x2, N_LOW)
    track(x_rp, x2, N_LOW)

    # p2d shared by both PMOS on one bridge, fed from the p2d inverter
    xa, xb = col(-6, "p2d", "p"), col(-7, "p2d", "p")
    rect(cell, "Metal1", min(xa, xb) - 0.08, P_LOW - 0.13, max(xa, xb) + 0.08, P_LOW + 0.13)
    devices[-7][0].reach(devices[-7][0].nets.index("p2d"), P_P2D + 0.15)
    via(cell, "Metal1", "Metal2", xb, P_P2D)

    #--------------------------------------------------------------------------
    # Standard-cell row
    #--------------------------------------------------------------------------
    def inv(name, x, flip=False):
        cellref = draw.stdcell(ly, name)
        trans = pya.Trans(2, True, draw.nm(x), draw.nm(Y_LOW)) if flip else \
            pya.Trans(0, False, draw.nm(x), draw.nm(Y_LOW))
        cell.insert(pya.CellInstArray(cellref.cell_index(), trans))

    inv("sg13g2_inv_1", a - 13.1)                 # xqn
    inv("sg13g2_inv_2", a - 11.66)                # xp2d
    inv("sg13g2_inv_4", a - 9.74)                 # xcdn
    inv("sg13g2_inv_1", a - 1.53, flip=True)      # xclkb, mirrored
    inv("sg13g2_inv_2", a - 0.925)                # xrun
    rect(cell, "NWell", a - 13.5, Y_LOW + 1.75, a + 1.5, Y_VDD + 0.39)
    y_a, y_y = Y_LOW + 1.685, Y_LOW + 2.8         # input and output pin heights

    # clock delay: the PMOS passes the rise and the NMOS the fall
    x_e = a - 4.6
    rdn = Mos(cell, "nmos", 0.15, 0.33, x_e - 0.92, Y_LOW + 0.45)   # xrdn
    rdp = Mos(cell, "pmos", 0.3, 0.52, x_e - 1.05, Y_LOW + 2.4)     # xrdp
    for i in (0, 1):
        rdn.reach(i, Y_LOW + 1.0)
        rdp.reach(i, Y_LOW + 3.0)

    # Each gate is led off on a poly strip to a column of its own, so the
    # ties to the opposite rails pass clear of the other device.
    g = rdn.gate()
    rect(cell, "GatPoly", g - 0.165, rdn.y1, g + 0.165, Y_LOW + 1.35)
    rect(cell, "GatPoly", g - 0.165, Y_LOW + 1.05, x_e + 0.65, Y_LOW + 1.35)
    rect(cell, "Cont", x_e + 0.42, Y_LOW + 1.12, x_e + 0.58, Y_LOW + 1.28)
    rect(cell, "Metal1", x_e + 0.37, Y_LOW + 1.02, x_e + 0.63, Y_VDD)
    g = rdp.gate()
    rect(cell, "GatPoly", g - 0.26, Y_LOW + 1.75, g + 0.26, rdp.y0)
    rect(cell, "GatPoly", x_e - 1.55, Y_LOW + 1.75, g + 0.26, Y_LOW + 2.05)
    rect(cell, "Cont", x_e - 1.48, Y_LOW + 1.82, x_e - 1.32, Y_LOW + 1.98)
    rect(cell, "Metal1", x_e - 1.53, Y_LOW, x_e - 1.27, Y_LOW + 2.08)

    # clk: bottom pin, inverter input, delay, and up to the channel
    x_clk = a - 2.0
    vline(cell, "Metal3", x_clk, 0, 0.1 + T[0])
    pin(cell, "Metal3", "clk", x_clk - 0.1, 0, x_clk + 0.1, 0.6)
    stack(cell, "Metal1", "Metal3", x_clk, y_a)
    tap(x_clk, Y_LOW + 0.6)
    track(x_e, x_clk, Y_LOW + 0.6)
    via(cell, "Metal1", "Metal2", x_e, Y_LOW + 0.6)
    via(cell, "Metal1", "Metal2", x_e, Y_LOW + 2.55)
    vline(cell, "Metal2", x_e, Y_LOW + 0.5, Y_LOW + 2.65)
    tap(x_clk, T[0])
    contact("clk", x_clk, T[0])

    # cd: delay, delay inverter input, capacitor and the channel
    x_cd = a - 6.4
    y_cd = Y_LOW + 2.55
    via(cell, "Metal1", "Metal2", a - 8.0, Y_LOW + 1.71)
    vline(cell, "Metal2", a - 8.0, Y_LOW + 1.61, y_cd + 0.1)
    via(cell, "Metal1", "Metal2", rdp.col(0), y_cd)
    via(cell, "Metal1", "Metal2", rdn.col(0), Y_LOW + 0.6)
    vline(cell, "Metal2", rdn.col(0), Y_LOW + 0.5, y_cd)
    track(a - 8.0, rdn.col(0), y_cd)
    tap(x_cd, y_cd)
    m3(x_cd, y_cd, CAP_Y)
    tap(x_cd, T[1])
    contact("cd", x_cd, T[1])

    # outputs of the inverters up to the gate row
    feeds = [("clkb", a - 2.5, y_y, 0), ("run", a, y_y, None), ("runb", a - 0.48, y_a, 2),
             ("qn", a - 12.13, y_y, 3), ("cdn", a - 8.835, Y_LOW + 2.9, 0)]
    for net, x, y, t in feeds:
        stack(cell, "Metal1", "Metal3", x, y)
        if t is None:
            continue
        m3(x, y, T[t])
        tap(x, T[t])
        contact(net, x, T[t])

    # run: the PMOS row track, the capacitor and the latch
    m3(a, y_y, P_RUN)
    tap(a, P_RUN)
    xs = [col(-2, "run", "p"), col(2, "run", "p")]
    for x in xs:
        via(cell, "Metal1", "Metal2", x, P_RUN)
    x_clear = col(6, "run")
    track(xs[0], x_clear, P_RUN)
    x_cap = a + 1.5
    tap(x_cap, P_RUN)
    m3(x_cap, P_RUN, CAP_Y)
    tap(x_clear, P_RUN)
    m3(x_clear, P_RUN, N_LOW)
    stack(cell, "Metal1", "Metal3", x_clear, N_LOW)
    tap(x_clear, T[3])
    contact("run", x_clear, T[3])

    # cdn also to the latch's set device, along the row's head
    y_cdn = Y_VDD - 0.38
    x_cdn = a + 11.3
    vline(cell, "Metal2", a - 8.835, Y_LOW + 2.9, y_cdn + 0.1, 0.29)
    track(a - 8.835, x_cdn, y_cdn)
    tap(x_cdn, y_cdn)
    m3(x_cdn, y_cdn, T[1])
    tap(x_cdn, T[1])
    contact("cdn", x_cdn, T[1])

    # pd from the bottom edge to the channel
    x_pd = a - 1.5
    vline(cell, "Metal3", x_pd, 0, 0.1 + T[4])
    pin(cell, "Metal3", "pd", x_pd - 0.1, 0, x_pd + 0.1, 0.6)
    tap(x_pd, T[4])
    contact("pd", x_pd, T[4])

    # q from the bottom edge through its inverter to the channel
    x_q = a - 12.63
    vline(cell, "Metal3", x_q, 0, 0.1 + T[1])
    pin(cell, "Metal3", "q", x_q - 0.1, 0, x_q + 0.1, 0.6)
    stack(cell, "Metal1", "Metal3", x_q, y_a)
    tap(x_q, T[1])
    contact("q", x_q, T[1])

    # p2b down to its inverter and the reference gates
    x_p2b = a - 11.215
    stack(cell, "Metal1", "Metal3", x_p2b, y_a)
    to_line(x_p2b, y_a, "p2b")
    tap(x_p2b, T[2])
    contact("p2b", x_p2b, T[2])
    # p2d rises between the reference slots, clear of p2b. Beside the p2b
    # column all the way up, it took 5 fF from its own inverter's input.
    x_p2d = a - 10.735
    x_up = a - 9.3
    stack(cell, "Metal1", "Metal3", x_p2d, y_y)
    m3(x_p2d, y_y, P_P2D)
    tap(x_p2d, P_P2D)
    track(x_p2d, x_up, P_P2D)
    tap(x_up, P_P2D)
    to_line(x_up, P_P2D, "p2d")

    #--------------------------------------------------------------------------
    # Latch wiring
    #--------------------------------------------------------------------------
    # runb from both keepers and the set device to the channel
    x1, x2 = keep_p.col(0), keep_n.col(0)
    rect(cell, "Metal3", min(x1, x2) - 0.1, keep_p.y0 + 0.15, max(x1, x2) + 0.1, N_LOW + 0.1)
    stack(cell, "Metal1", "Metal3", x1, keep_p.y0 + 0.15)
    stack(cell, "Metal1", "Metal3", x2, N_LOW)
    tap(AXIS + 6.89, T[2])
    contact("runb", AXIS + 6.89, T[2])
    x = set_c.col(0)
    stack(cell, "Metal1", "Metal3", x, N_SHORT)
    m3(x, T[2], N_SHORT)
    tap(x, T[2])
    contact("runb", x, T[2])

    # pd to the keeper and the set device sources
    for x in (keep_n.col(1), set_d.col(1)):
        stack(cell, "Metal1", "Metal3", x, N_LOW if x == keep_n.col(1) else N_SHORT)
        m3(x, T[4], N_LOW if x == keep_n.col(1) else N_SHORT)
        tap(x, T[4])
        contact("pd", x, T[4])

    #--------------------------------------------------------------------------
    # Channel tracks
    #--------------------------------------------------------------------------
    # Each net's gates and feeds on one track, drawn between its end points.
    for net, points in contacts.items():
        by_track = {}
        for x, y in points:
            by_track.setdefault(y, []).append(x)
        for y, xs in by_track.items():
            if len(xs) > 1:
                track(min(xs), max(xs), y)

    #--------------------------------------------------------------------------
    # Wells, implants and taps
    #--------------------------------------------------------------------------
    rect(cell, "NWell", a - 13.3, Y_VDD - 0.08, a + 11.8, Y_PMOS + 3.32)
    rect(cell, "pSD", a - 13.1, Y_PMOS - 0.3, a + 8.2, Y_PMOS + 3.18)
    ptap = draw.pcell(ly, "ptap1", w="0.78u", l="0.78u")
    for x in (a + 0.37, a + 11.75):
        place(cell, ptap, x, Y_NMOS - 0.8)
        rect(cell, "Metal1", x + 0.14, Y_NMOS - 0.7, x + 0.64, Y_VSS)

    #--------------------------------------------------------------------------
    # Capacitors over the phase lines
    #--------------------------------------------------------------------------
    # Top plates come down beside the lines' foot, bottom plates are one vss
    # sheet tied to the shields.
    cap = draw.pcell(ly, "cmim", w="8.9u", l="8.9u")
    y_mim = LINE_Y + 0.8
    for x_mim, x_stack in ((a - 10.9, x_cd), (a - 0.4, x_cap)):
        place(cell, cap, x_mim, y_mim)
        stack(cell, "Metal3", "TopMetal1", x_stack, CAP_Y, across=True)
        rect(cell, "TopMetal1", x_stack - 0.82, CAP_Y, x_stack + 0.82, y_mim + 2.0)
    rect(cell, "Metal5", 0.2, y_mim - 0.6, WIDTH - 0.2, y_mim + 9.5)

    return cell


if "out" in globals():
    layout = draw.new_layout()
    top = draw_clkgen(layout)
    draw.write(layout, top, out)
    print("clkgen %.2f x %.2f um" % (top.bbox().width() / 1000.0, top.bbox().height() / 1000.0))
