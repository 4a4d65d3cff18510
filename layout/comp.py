#------------------------------------------------------------------------------
# comp.py  -  layout of the StrongARM comparator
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
# The StrongARM latch fills the lower band, mirrored about AXIS with the minus
# side (dp, outm) on the left. The buffers and the set-reset latch share one
# flipped standard-cell row above it, vdd at its foot. The six capacitors lie
# over everything in two mirrored columns, their bottom plates on vss.

AXIS    = 10.5
WIDTH   = 21.5
HEIGHT  = 21.5
RAIL    = 0.6                 # bottom vss rail height
STRAP   = 1.0                 # Metal3 supply strap width
LINE    = 0.3                 # Metal4 port line width

Y_TAIL  = 1.5                 # Activ bottoms of the latch rows
Y_PAIR  = 2.8
Y_LOW   = 5.9
Y_HIGH  = 9.3
Y_VDD   = 11.0                # vdd rail, foot of the flipped row
Y_VSS   = Y_VDD + 3.78        # vss rail at the head of the flipped row

# Metal2 tracks in the pair and across the latch gap
TAIL_Y  = Y_PAIR + 0.35
DP_Y    = Y_PAIR + 1.0
DN_Y    = Y_PAIR + 1.65
CROSS_M = 7.3                 # outm to the right gate
GATE_Y  = 7.8                 # latch gate contacts
CROSS_P = 8.3                 # outp to the left gate
RESET_Y = Y_HIGH - 0.33       # clk contacts under the PMOS row
OUT_Y   = Y_HIGH + 0.15       # outm and outp through the PMOS row
SIDE_X  = 4.8                 # dp and dn columns, from the axis

# Set-reset latch, in the flipped row's own heights above Y_VDD
SR_X    = AXIS + 4.6          # first keeper column
N_ROW   = 2.34                # NMOS Activ bottom
P_ROW   = 0.5                 # PMOS Activ bottom
SETQ_Y  = 3.1                 # Metal3 tracks of the set signals
SETQB_Y = 0.7
LINK_Y  = 2.49                # q and qb joins in the NMOS row

# Capacitors: MIM left edge from the axis, bottoms, top-plate stacks
CAP_DX  = 2.82
STACK_DX = 1.65
INSET   = {4.0: 0.11, 6.0: 0.48}  # PCell top plate inside the MIM
CAPS    = [(4.0, 0.9, "dp", "dn", DP_Y, DP_Y),
           (6.0, 6.9, "outm", "outp", OUT_Y, OUT_Y),
           (6.0, 14.9, "q", "qb", 16.4, 19.0)]


def mirror(x):
    return 2 * AXIS - x


#==============================================================================
# Comparator
#==============================================================================
def draw_comp(ly):
    cell = ly.create_cell("comp")
    a = AXIS

    def nmos(w, l, x, y, ng=1):
        return Mos(cell, "nmos", w, l, x, y, ng)

    def pmos(w, l, x, y, ng=1):
        return Mos(cell, "pmos", w, l, x, y, ng)

    #--------------------------------------------------------------------------
    # Rails, taps and supply straps
    #--------------------------------------------------------------------------
    for name in ("Metal1", "Metal2"):
        rect(cell, name, 0, 0, WIDTH, RAIL)
    for x in range(2, 20, 3):
        via(cell, "Metal1", "Metal2", x + 0.5, RAIL / 2)
    place(cell, draw.pcell(ly, "ptap1", w="16u", l="0.4u"), a - 8.0, 0.1)
    for y in (Y_VDD, Y_VSS):
        rect(cell, "Metal1", 0, y - 0.22, WIDTH, y + 0.22)

    # vss outermost, vdd inside it, on both sides
    straps = {"vss": (STRAP / 2, WIDTH - STRAP / 2),
              "vdd": (STRAP * 1.8, WIDTH - STRAP * 1.8)}
    for net, xs in straps.items():
        for x in xs:
            vline(cell, "Metal3", x, 0, HEIGHT, STRAP)
            rails = (RAIL / 2, Y_VSS) if net == "vss" else (Y_VDD,)
            for y in rails:
                stack(cell, "Metal1", "Metal3", x, y, across=True)
    pin(cell, "Metal3", "vss", 0, 0, STRAP, 1.0)
    pin(cell, "Metal3", "vdd", STRAP * 1.3, 0, STRAP * 2.3, 1.0)

    #--------------------------------------------------------------------------
    # Tail
    #--------------------------------------------------------------------------
    tail = nmos(0.5, 0.13, a - 0.405, Y_TAIL)        # xtail
    x, y = tail.contact()
    stack(cell, "Metal1", "Metal3", x, y)
    vline(cell, "Metal3", a, 0, RESET_Y, 0.3)
    pin(cell, "Metal3", "clk", a - 0.15, 0, a + 0.15, 0.6)

    # source to the rail, drain to the tail track
    ym = Y_TAIL + 0.25
    via(cell, "Metal1", "Metal2", tail.col(0), ym)
    hline(cell, "Metal2", a - 1.3, tail.col(0) + 0.1, ym)
    vline(cell, "Metal2", a - 1.2, 0, ym)
    via(cell, "Metal1", "Metal2", tail.col(1), ym)
    hline(cell, "Metal2", tail.col(1) - 0.1, a + 1.3, ym)
    vline(cell, "Metal2", a + 1.2, ym, TAIL_Y)

    #--------------------------------------------------------------------------
    # Input pair
    #--------------------------------------------------------------------------
    # Two diffusions mirrored about the axis, gates in the order inp inn inn
    # inp, so both centroids lie on the axis. dp takes the two outer columns
    # and dn the two inner ones, each an end column of equal size.
    x_left = a - 2.36
    x_right = a + 0.3
    pair = [nmos(2, 0.5, x_left, Y_PAIR), nmos(2, 0.5, x_left + 0.88, Y_PAIR),
            nmos(2, 0.5, x_right, Y_PAIR), nmos(2, 0.5, x_right + 0.88, Y_PAIR)]
    inp_l, inn_l, inn_r, inp_r = pair               # xinp, xinn, xinn, xinp

    for dev in (inp_l, inp_r):
        dev.contact(top=True)
    for dev in (inn_l, inn_r):
        dev.contact()
    yp = Y_PAIR + 2.0 + 0.38
    rect(cell, "Metal1", inp_l.gate() - 0.13, yp - 0.18, inp_r.gate() + 0.13, yp + 0.18)
    yn = Y_PAIR - 0.38
    rect(cell, "Metal1", inn_l.gate() - 0.13, yn - 0.18, inn_r.gate() + 0.13, yn + 0.18)

    # tail, dp and dn on Metal2 tracks across the pair
    tails = [inp_l.col(1), inp_r.col(0)]
    for x in tails:
        via(cell, "Metal1", "Metal2", x, TAIL_Y)
    hline(cell, "Metal2", tails[0] - 0.1, a + 1.3, TAIL_Y)
    for x in (inp_l.col(0), inp_r.col(1)):
        via(cell, "Metal1", "Metal2", x, DP_Y)
    hline(cell, "Metal2", a - SIDE_X - 0.1, inp_r.col(1) + 0.1, DP_Y)
    for x in (inn_l.col(1), inn_r.col(0)):
        via(cell, "Metal1", "Metal2", x, DN_Y)
    hline(cell, "Metal2", inp_l.col(0) - 0.1, a + SIDE_X + 0.1, DN_Y)

    # inputs to the left edge, inp above inn
    for net, x, y in (("inp", a - 1.2, yp), ("inn", a - 0.7, yn)):
        stack(cell, "Metal1", "Metal4", x, y, across=True)
        hline(cell, "Metal4", 0, x + 0.15, y, LINE)
        pin(cell, "Metal4", net, 0, y - LINE / 2, 1.0, y + LINE / 2)

    #--------------------------------------------------------------------------
    # Cross-coupled latch and reset devices
    #--------------------------------------------------------------------------
    # Each side is an NMOS under a PMOS on one straight gate, contacted in the
    # gap on a pad drawn outward, clear of the drain column.
    sides = []
    for s in (-1, 1):
        def at(x):
            return x if s < 0 else mirror(x)
        x0 = a - 3.085 if s < 0 else mirror(a - 3.085) - 0.94
        low = nmos(1, 0.26, x0, Y_LOW)              # xlnm, xlnp
        high = pmos(1, 0.26, x0, Y_HIGH)            # xlpm, xlpp
        g = low.gate()
        rect(cell, "GatPoly", g - 0.13, Y_LOW + 1.0, g + 0.13, Y_HIGH)
        xc = at(a - 2.9)
        rect(cell, "GatPoly", min(xc - 0.15 * s, g), GATE_Y - 0.18,
             max(xc - 0.15 * s, g), GATE_Y + 0.18)
        rect(cell, "GatPoly", min(xc + 0.15 * s, g), GATE_Y - 0.18,
             max(xc + 0.15 * s, g), GATE_Y + 0.18)
        rect(cell, "Cont", xc - 0.08, GATE_Y - 0.08, xc + 0.08, GATE_Y + 0.08)
        rect(cell, "Metal1", xc - 0.13, GATE_Y - 0.18, xc + 0.13, GATE_Y + 0.18)
        stack(cell, "Metal1", "Metal4", xc, GATE_Y, across=True)

        outer, inner = (0, 1) if s < 0 else (1, 0)
        reset_out = pmos(0.3, 0.13, at(a - 1.645) - (0.81 if s > 0 else 0), Y_HIGH)   # xrom, xrop
        reset_d = pmos(0.3, 0.13, at(a - 4.395) - (0.81 if s > 0 else 0), Y_HIGH)     # xrdm, xrdp
        sides.append((s, low, high, reset_out, reset_d, outer, inner, xc))

    eq = pmos(0.2, 0.13, a - 0.435, Y_HIGH)          # xeq

    # clk along the reset gates, fed from the axis column
    pads = [eq.contact()]
    for s, low, high, reset_out, reset_d, outer, inner, xc in sides:
        pads.append(reset_out.contact())
        pads.append(reset_d.contact())
    xs = [p[0] for p in pads]
    rect(cell, "Metal1", min(xs) - 0.13, RESET_Y - 0.13, max(xs) + 0.13, RESET_Y + 0.13)
    stack(cell, "Metal1", "Metal3", a, RESET_Y, across=True)

    for s, low, high, reset_out, reset_d, outer, inner, xc in sides:
        side_x = a + s * SIDE_X

        # drains on a Metal2 strap through the gap, sources up to vdd
        xd = low.col(inner)
        via(cell, "Metal1", "Metal2", xd, Y_LOW + 0.7)
        via(cell, "Metal1", "Metal2", xd, OUT_Y)
        vline(cell, "Metal2", xd, Y_LOW + 0.6, OUT_Y + 0.1)
        for dev, i in ((high, outer), (reset_out, inner), (reset_d, inner)):
            dev.reach(i, Y_VDD)
        for dev, i in ((reset_out, outer), (eq, 0 if s < 0 else 1)):
            via(cell, "Metal1", "Metal2", dev.col(i), OUT_Y)
        for dev, i in ((reset_out, outer), (eq, 0 if s < 0 else 1), (reset_d, outer)):
            dev.reach(i, Y_HIGH + 0.6)
        x_eq = eq.col(0 if s < 0 else 1)
        hline(cell, "Metal2", xd, x_eq, OUT_Y)

        # dp or dn to the latch source and the reset device
        via(cell, "Metal1", "Metal2", low.col(outer), Y_LOW + 0.3)
        hline(cell, "Metal2", side_x, low.col(outer), Y_LOW + 0.3)
        xr = reset_d.col(outer)
        via(cell, "Metal1", "Metal2", xr, OUT_Y)
        hline(cell, "Metal2", side_x, xr, OUT_Y)
        vline(cell, "Metal2", side_x, DP_Y if s < 0 else DN_Y, OUT_Y + 0.1)

    # outm to the right gate and outp to the left one, each half on Metal2
    # and half on Metal4, so both see the same wiring
    for s, y in ((-1, CROSS_M), (1, CROSS_P)):
        xd = [side[1].col(side[6]) for side in sides if side[0] == s][0]
        xc = [side[7] for side in sides if side[0] == -s][0]
        xv = a - s * 0.6
        hline(cell, "Metal2", xd, xv, y)
        stack(cell, "Metal2", "Metal4", xv, y)
        hline(cell, "Metal4", xv, xc - s * LINE / 2, y, LINE)
        vline(cell, "Metal4", xc, y, GATE_Y, LINE)

    #--------------------------------------------------------------------------
    # Wells
    #--------------------------------------------------------------------------
    rect(cell, "NWell", a - 4.75, Y_HIGH - 0.7, a + 4.75, Y_VDD)
    rect(cell, "NWell", a - 2.3, Y_VDD - 0.39, SR_X + 3.9, Y_VDD + 2.03)
    place(cell, draw.pcell(ly, "ntap1", w="1u", l="1u"), a + 1.98, Y_VDD + 0.35)
    rect(cell, "Metal1", a + 2.06, Y_VDD, a + 2.9, Y_VDD + 0.6)
    rect(cell, "pSD", a - 4.6, Y_HIGH - 0.3, a + 4.6, Y_HIGH + 1.18)
    place(cell, draw.pcell(ly, "ptap1", w="0.78u", l="0.78u"), SR_X + 3.85, Y_VSS - 0.39)

    #--------------------------------------------------------------------------
    # Buffers
    #--------------------------------------------------------------------------
    inv = draw.stdcell(ly, "sg13g2_inv_1")
    cell.insert(pya.CellInstArray(inv.cell_index(),
                                  pya.Trans(0, True, draw.nm(a - 1.74), draw.nm(Y_VSS))))   # xbm
    cell.insert(pya.CellInstArray(inv.cell_index(),
                                  pya.Trans(2, False, draw.nm(a + 1.74), draw.nm(Y_VSS))))  # xbp
    y_in = Y_VSS - 1.685
    for s in (-1, 1):
        x = a + s * 1.27
        via(cell, "Metal1", "Metal2", x, y_in)
        vline(cell, "Metal2", x, OUT_Y, y_in + 0.1)

    #--------------------------------------------------------------------------
    # Set-reset latch
    #--------------------------------------------------------------------------
    k = SR_X
    base = Y_VDD

    # keepers as two inverters on one diffusion each way
    kn_q = nmos(1, 0.13, k, base + N_ROW)            # xknq
    kn_qb = nmos(1, 0.13, k + 0.51, base + N_ROW)    # xknqb
    kp_q = pmos(0.5, 0.13, k, base + P_ROW)          # xkpq
    kp_qb = pmos(0.5, 0.13, k + 0.51, base + P_ROW)  # xkpqb
    kn_q.reach(1, Y_VSS)
    kp_q.reach(1, Y_VDD)
    for dev in (kn_q, kn_qb):
        g = dev.gate()
        rect(cell, "GatPoly", g - 0.065, base + P_ROW + 0.5, g + 0.065, base + N_ROW)
    for dev, y in ((kn_q, 1.4), (kn_qb, 1.95)):
        g = dev.gate()
        rect(cell, "GatPoly", g - 0.15, base + y - 0.18, g + 0.15, base + y + 0.18)
        rect(cell, "Cont", g - 0.08, base + y - 0.08, g + 0.08, base + y + 0.08)
        rect(cell, "Metal1", g - 0.13, base + y - 0.18, g + 0.13, base + y + 0.18)
    x_q, x_qb = k + 0.15, k + 1.17
    rect(cell, "Metal1", kn_q.gate() - 0.13, base + 1.27, x_qb, base + 1.53)
    rect(cell, "Metal1", x_q, base + 1.82, kn_qb.gate() + 0.13, base + 2.08)
    for x, ys in ((x_q, (0.75, 1.95, LINK_Y)), (x_qb, (0.75, 1.4, LINK_Y))):
        for y in ys:
            via(cell, "Metal1", "Metal2", x, base + y)
        vline(cell, "Metal2", x, base + 0.65, base + LINK_Y + 0.1)

    # set devices and followers
    set_qb = nmos(0.5, 0.13, k - 1.11, base + N_ROW)   # xsqb
    set_q = nmos(0.5, 0.13, k + 1.62, base + N_ROW)    # xsq
    up_q = nmos(0.3, 0.13, k - 2.22, base + N_ROW)     # xuq
    up_qb = nmos(0.3, 0.13, k + 2.73, base + N_ROW)    # xuqb
    set_qb.reach(0, Y_VSS)
    set_q.reach(1, Y_VSS)
    up_q.reach(0, Y_VDD)
    up_qb.reach(1, Y_VDD)
    up_q.reach(1, base + N_ROW - 0.3)
    up_qb.reach(0, base + N_ROW - 0.3)
    for x in (up_q.col(1), set_qb.col(1)):
        via(cell, "Metal1", "Metal2", x, base + LINK_Y)
    hline(cell, "Metal2", up_q.col(1) - 0.1, x_q, base + LINK_Y)
    for x in (set_q.col(0), up_qb.col(0)):
        via(cell, "Metal1", "Metal2", x, base + LINK_Y)
    hline(cell, "Metal2", x_qb, up_qb.col(0) + 0.1, base + LINK_Y)

    # set signals from the buffers on Metal3
    x, y = set_qb.contact()
    stack(cell, "Metal1", "Metal3", x, y, across=True)
    vline(cell, "Metal3", x, base + SETQB_Y, y)
    x, y = set_q.contact()
    stack(cell, "Metal1", "Metal3", x, y, across=True)
    vline(cell, "Metal3", x, y, base + SETQ_Y + 0.1)
    x_end = x
    x, y = up_q.contact(top=True)
    stack(cell, "Metal1", "Metal3", x, y, across=True)
    vline(cell, "Metal3", x, y, base + SETQ_Y)
    x, y = up_qb.contact(top=True)
    stack(cell, "Metal1", "Metal3", x, y, across=True)
    vline(cell, "Metal3", x, base + SETQB_Y - 0.1, y)
    stack(cell, "Metal1", "Metal3", a - 0.77, base + SETQ_Y)
    hline(cell, "Metal3", a - 0.77, x_end + 0.1, base + SETQ_Y)
    stack(cell, "Metal1", "Metal3", a + 0.77, base + SETQB_Y)
    hline(cell, "Metal3", a + 0.77, x + 0.1, base + SETQB_Y)

    # q and qb to the right edge
    ports = {"q": (x_q, base + 1.3), "qb": (k + 1.45, base + LINK_Y)}
    for net, (x, y) in ports.items():
        stack(cell, "Metal2", "Metal4", x, y)
        hline(cell, "Metal4", x - 0.15, WIDTH, y, LINE)
        pin(cell, "Metal4", net, WIDTH - 1.0, y - LINE / 2, WIDTH, y + LINE / 2)

    #--------------------------------------------------------------------------
    # Capacitors
    #--------------------------------------------------------------------------
    drops = {"q": k + 0.6, "qb": k + 2.0}
    for side in (-1, 1):
        x_stack = a + side * STACK_DX
        for size, y0, net_l, net_r, y_l, y_r in CAPS:
            net, y = (net_l, y_l) if side < 0 else (net_r, y_r)
            x_mim = a - CAP_DX - size if side < 0 else a + CAP_DX
            place(cell, draw.pcell(ly, "cmim", w="%gu" % size, l="%gu" % size), x_mim, y0)
            x_plate = a + side * (CAP_DX + INSET[size] + 1.0)
            rect(cell, "TopMetal1", x_plate, y - 0.82, x_stack, y + 0.82)
            if net in drops:
                stack(cell, "Metal4", "TopMetal1", x_stack, y)
                hline(cell, "Metal4", x_stack, drops[net] + LINE / 2, y, LINE)
                vline(cell, "Metal4", drops[net], ports[net][1] - LINE / 2, y + LINE / 2, LINE)
            elif net == "dn":
                # the dp track passes under this stack, so dn lands beside it
                stack(cell, "Metal4", "TopMetal1", x_stack, y)
                vline(cell, "Metal4", x_stack, y - 0.1, DN_Y + 0.1, LINE)
                stack(cell, "Metal2", "Metal4", x_stack, DN_Y)
            else:
                stack(cell, "Metal2", "TopMetal1", x_stack, y)

        # bottom plates in one sheet a side, tied to the outer vss strap
        inner = a + side * (CAP_DX - 0.6)
        outer = 0.2 if side < 0 else WIDTH - 0.2
        rect(cell, "Metal5", min(inner, outer), 0.3, max(inner, outer), HEIGHT)
        x_tie = STRAP / 2 if side < 0 else WIDTH - STRAP / 2
        for y in ((10.0, 17.0, 20.5) if side < 0 else (1.5, 7.0, 18.0)):
            stack(cell, "Metal3", "Metal5", x_tie, y)

    return cell


if "out" in globals():
    layout = draw.new_layout()
    top = draw_comp(layout)
    draw.write(layout, top, out)
    print("comp %.2f x %.2f um" % (top.bbox().width() / 1000.0, top.bbox().height() / 1000.0))
