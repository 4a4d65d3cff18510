#------------------------------------------------------------------------------
# bootsw.py  -  layout of the bootstrapped sampling switch
#------------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw
from draw import pcell, pin, place, rect, via

#==============================================================================
# Floorplan
#==============================================================================
# Devices and wiring fill the left column, the two cap_cmim units stand one
# above the other in the right column. Internal wiring uses Metal1 to Metal3.

WIDTH   = 26.0
HEIGHT  = 23.2
RAIL    = 0.8                 # vss and vdd rail width

ROW_A   = 2.4                 # Activ bottom of the vss-side NMOS
ROW_B   = 6.0                 # Activ bottom of the switch and the plate NMOS
ROW_TOP = 13.6                # Activ bottom of the PMOS in the top well
ROW_VDD = 19.2                # Activ bottom of the PMOS in the vdd well

CAP_X   = 16.1                # MIM lower-left corner of both units
CAP_BOT = 1.8                 # xcbot, bot over vss
CAP_TOP = 12.5                # xcb, top over bot
CAP_W   = 8.9

STACK_X = 14.3                # Metal1 to TopMetal1 stacks of bot and top
BOT_Y   = 9.84
TOP_Y   = 14.4

# Vertical Metal3 lines
A_X     = 2.2
A_DRAIN = 3.35
B_X     = 13.0
CTL_X   = 9.3
EN_X    = 10.0
SHIELD_X = 10.5               # vss, 0.2 um wide, between en and enb
ENB_X   = 11.0


def gate_contact(cell, x, edge, up=True):
    """Poly pad with one contact beyond the Activ edge of a gate; returns its y."""
    s = 1 if up else -1
    rect(cell, "GatPoly", x - 0.15, edge + s * 0.1, x + 0.15, edge + s * 0.48)
    y = edge + s * 0.33
    rect(cell, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    rect(cell, "Metal1", x - 0.13, edge + s * 0.2, x + 0.13, edge + s * 0.56)
    return y


def metal2_patch(cell, x, y, across=False):
    """Metal2 around a lone Metal1 to Metal3 stack, for the Metal2 area rule."""
    if across:
        rect(cell, "Metal2", x - 0.26, y - 0.145, x + 0.26, y + 0.145)
    else:
        rect(cell, "Metal2", x - 0.145, y - 0.25, x + 0.145, y + 0.25)


def draw_bootsw(ly):
    cell = ly.create_cell("bootsw")

    def mos(kind, w, l, x, y):
        dev = pcell(ly, kind, w=w, l=l, ng="1")
        place(cell, dev, x, y)

    #--------------------------------------------------------------------------
    # Rails
    #--------------------------------------------------------------------------
    for name in ("Metal1", "Metal2"):
        rect(cell, name, 0, 0, WIDTH, RAIL)
        rect(cell, name, 0, HEIGHT - RAIL, WIDTH, HEIGHT)
    pin(cell, "Metal2", "vss", 0, 0, WIDTH, RAIL)
    pin(cell, "Metal2", "vdd", 0, HEIGHT - RAIL, WIDTH, HEIGHT)
    for x in (1.5, 6.5, 11.5, 20.5):
        via(cell, "Metal1", "Metal2", x, RAIL / 2, cols=2, rows=2)
        via(cell, "Metal1", "Metal2", x, HEIGHT - RAIL / 2, cols=2, rows=2)

    #--------------------------------------------------------------------------
    # Boost capacitors
    #--------------------------------------------------------------------------
    # The top plate (TopMetal1) is the first terminal, so xcb has top on
    # TopMetal1 and bot on Metal5, xcbot has bot on TopMetal1 and vss on Metal5.
    cap = pcell(ly, "cmim", w="%gu" % CAP_W, l="%gu" % CAP_W)
    place(cell, cap, CAP_X, CAP_BOT)
    place(cell, cap, CAP_X, CAP_TOP)
    plate_left = CAP_X + 0.04

    # xcbot Metal5 to the vss rail
    for x in (17.0, 24.0):
        via(cell, "Metal1", "Metal5", x, RAIL / 2, cols=2, rows=2)
    rect(cell, "Metal5", 16.65, 0.095, 24.35, CAP_BOT - 0.5)

    # bot, xcbot TopMetal1 and xcb Metal5 in one stack
    via(cell, "Metal1", "TopMetal1", STACK_X, BOT_Y, cols=2, rows=2)
    rect(cell, "TopMetal1", STACK_X - 0.82, BOT_Y - 0.82, plate_left + 0.4, CAP_BOT + CAP_W - 0.04)
    rect(cell, "Metal5", STACK_X - 0.35, BOT_Y - 0.31, STACK_X + 0.35, CAP_TOP - 0.5)
    rect(cell, "Metal5", STACK_X - 0.35, CAP_TOP - 0.6, CAP_X - 0.5, CAP_TOP - 0.5 + 0.6)

    # top, xcb TopMetal1 down to the top well
    via(cell, "Metal1", "TopMetal1", STACK_X, TOP_Y, cols=2, rows=2)
    rect(cell, "TopMetal1", STACK_X - 0.82, TOP_Y - 0.82, plate_left + 0.4, TOP_Y + 0.82)

    #--------------------------------------------------------------------------
    # Feed resistor
    #--------------------------------------------------------------------------
    # The resistor is bent once, so both heads sit at the bottom, a on the left
    # leg and feed on the right.
    res = pcell(ly, "rhigh", w="0.5u", l="14u", b="1")
    place(cell, res, 0.7, 1.9)
    via(cell, "Metal1", "Metal3", 0.95, 1.62)
    metal2_patch(cell, 0.95, 1.62)
    rect(cell, "Metal3", 0.8, 1.5, A_X + 0.15, 1.75)
    via(cell, "Metal1", "Metal2", 1.63, 1.62)
    rect(cell, "Metal2", 1.485, 1.52, 5.05, 1.72)
    rect(cell, "Metal2", 4.85, 1.52, 5.05, 6.25)

    #--------------------------------------------------------------------------
    # Substrate taps
    #--------------------------------------------------------------------------
    tap = pcell(ly, "ptap1", w="0.78u", l="0.78u")
    for x, y in ((5.8, 1.0), (11.6, 1.6)):
        place(cell, tap, x, y)
        rect(cell, "Metal1", x + 0.14, RAIL - 0.1, x + 0.64, y + 0.69)

    #--------------------------------------------------------------------------
    # Row A: xbot, xenn
    #--------------------------------------------------------------------------
    mos("nmos", "1u", "0.13u", 7.5, ROW_A)          # xbot  bot | vss
    mos("nmos", "0.3u", "0.13u", 9.595, ROW_A)      # xenn  vss | enb

    # xbot drain to the bot track
    via(cell, "Metal1", "Metal2", 7.65, ROW_A + 0.15)
    rect(cell, "Metal2", 6.9, ROW_A + 0.05, 7.795, ROW_A + 0.25)
    rect(cell, "Metal2", 6.9, ROW_A + 0.05, 7.1, 5.0)

    # sources to vss
    rect(cell, "Metal1", 8.08, RAIL - 0.1, 8.24, ROW_A + 0.1)
    rect(cell, "Metal1", 9.2, ROW_A, 9.825, ROW_A + 0.26)
    rect(cell, "Metal1", 9.2, RAIL - 0.1, 9.4, ROW_A + 0.26)

    # enb from the xenn drain to the xbot gate, and up to xenp
    y = gate_contact(cell, 7.905, ROW_A + 1.0)
    via(cell, "Metal1", "Metal2", 7.905, 3.75)
    rect(cell, "Metal1", 10.175, ROW_A + 0.2, 10.335, 3.85)
    via(cell, "Metal1", "Metal2", 10.255, 3.75)
    rect(cell, "Metal2", 7.76, 3.65, ENB_X + 0.15, 3.85)
    via(cell, "Metal2", "Metal3", ENB_X, 3.75)

    # en at the xenn gate
    y = gate_contact(cell, EN_X, ROW_A, up=False)
    via(cell, "Metal1", "Metal3", EN_X, y)
    metal2_patch(cell, EN_X, y)

    #--------------------------------------------------------------------------
    # Row B: xsw, xin, xtrack, xkick, xgd
    #--------------------------------------------------------------------------
    mos("nmos", "1u", "0.13u", 3.2, ROW_B)          # xsw     a | b
    mos("nmos", "0.15u", "0.13u", 4.8, ROW_B)       # xin     feed | bot
    mos("nmos", "0.15u", "2u", 6.3, ROW_B)          # xtrack  bot | ctl
    mos("nmos", "2u", "0.13u", 9.6, ROW_B)          # xkick   ctl | bot
    mos("nmos", "1u", "0.13u", 11.0, ROW_B)         # xgd     bot | gate

    # a and b
    # a drops at A_X, 1.6 um left of the drain, because a Metal3 run beside b
    # coupled 1.4 fF from the input into the sampling plate.
    via(cell, "Metal1", "Metal2", A_DRAIN, ROW_B + 0.5)
    rect(cell, "Metal2", A_X - 0.145, ROW_B + 0.4, A_DRAIN + 0.145, ROW_B + 0.6)
    via(cell, "Metal2", "Metal3", A_X, ROW_B + 0.5)
    rect(cell, "Metal3", A_X - 0.15, 0, A_X + 0.15, ROW_B + 0.6)
    via(cell, "Metal1", "Metal3", 3.86, ROW_B + 0.5)
    metal2_patch(cell, 3.86, ROW_B + 0.5)
    rect(cell, "Metal3", 3.72, 1.05, 4.0, ROW_B + 0.6)
    via(cell, "Metal2", "Metal3", 3.86, 1.17)
    rect(cell, "Metal2", 3.72, 1.05, B_X + 0.15, 1.28)
    via(cell, "Metal2", "Metal3", B_X, 1.17)
    rect(cell, "Metal3", B_X - 0.15, 0, B_X + 0.15, 1.28)
    pin(cell, "Metal3", "a", A_X - 0.15, 0, A_X + 0.15, 0.6)
    pin(cell, "Metal3", "b", B_X - 0.15, 0, B_X + 0.15, 0.6)

    # feed into xin
    via(cell, "Metal1", "Metal2", 4.95, ROW_B + 0.15)
    rect(cell, "Metal1", 4.805, ROW_B - 0.25, 5.095, ROW_B + 0.255)

    # bot track under the row
    for x in (5.52, 6.45, 10.26, 11.15):
        rect(cell, "Metal1", x - 0.08, 4.8, x + 0.08, ROW_B + 0.1)
        via(cell, "Metal1", "Metal2", x, 4.9)
    rect(cell, "Metal2", 5.375, 4.8, STACK_X + 0.1, 5.0)
    rect(cell, "Metal2", STACK_X - 0.1, 4.8, STACK_X + 0.1, BOT_Y)

    # ctl bridge between xtrack and xkick, up on Metal3
    rect(cell, "Metal1", 8.81, 5.55, 9.83, 5.75)
    rect(cell, "Metal1", 8.81, 5.55, 8.97, ROW_B + 0.1)
    rect(cell, "Metal1", 9.67, 5.55, 9.83, ROW_B + 0.1)
    via(cell, "Metal1", "Metal3", CTL_X, 5.65)
    metal2_patch(cell, CTL_X, 5.65)
    rect(cell, "Metal3", CTL_X - 0.15, 5.55, CTL_X + 0.15, 20.3)

    # gate track over the row
    for x, edge in ((3.605, ROW_B + 1.0), (5.235, ROW_B + 0.3), (7.0, ROW_B + 0.3)):
        y = gate_contact(cell, x, edge)
        rect(cell, "Metal1", x - 0.145, y, x + 0.145, 7.9)
        via(cell, "Metal1", "Metal2", x, 7.8)
    rect(cell, "Metal1", 11.58, ROW_B + 0.74, 12.2, ROW_B + 1.0)
    rect(cell, "Metal1", 12.0, ROW_B + 0.74, 12.2, 7.9)
    via(cell, "Metal1", "Metal2", 12.1, 7.8)
    rect(cell, "Metal2", 3.46, 7.7, 12.2, 7.9)
    rect(cell, "Metal2", 11.8, 7.7, 12.0, 15.5)

    # en at the xkick gate
    y = gate_contact(cell, 10.005, ROW_B + 2.0)
    via(cell, "Metal1", "Metal3", 10.005, y)
    metal2_patch(cell, 10.005, y, across=True)

    # ctl at the xgd gate
    y = gate_contact(cell, 11.405, ROW_B + 1.0)
    rect(cell, "Metal1", 11.26, y, 11.55, 9.1)
    via(cell, "Metal1", "Metal2", 11.405, 9.0)
    rect(cell, "Metal2", CTL_X - 0.145, 8.9, 11.55, 9.1)
    via(cell, "Metal2", "Metal3", CTL_X, 9.0)

    #--------------------------------------------------------------------------
    # Top well: xon, xchg
    #--------------------------------------------------------------------------
    ntap = pcell(ly, "ntap1", w="1u", l="1u")
    place(cell, ntap, 8.4, ROW_TOP)
    mos("pmos", "1u", "0.13u", 10.4, ROW_TOP)       # xon   top | gate
    mos("pmos", "1u", "0.13u", 12.4, ROW_TOP)       # xchg  top | vdd
    rect(cell, "NWell", 8.16, ROW_TOP - 0.31, 13.52, ROW_TOP + 1.31)

    # top bar under the well
    rect(cell, "Metal1", 8.48, 13.0, STACK_X + 0.35, 13.26)
    rect(cell, "Metal1", 8.48, 13.0, 9.32, ROW_TOP + 0.1)
    rect(cell, "Metal1", 10.47, 13.0, 10.63, ROW_TOP + 0.1)
    rect(cell, "Metal1", 12.47, 13.0, 12.63, ROW_TOP + 0.1)
    rect(cell, "Metal1", STACK_X - 0.35, 13.0, STACK_X + 0.35, TOP_Y + 0.31)

    # gate at the xon drain and the xchg gate
    via(cell, "Metal1", "Metal2", 11.06, ROW_TOP + 0.5)
    rect(cell, "Metal2", 10.96, ROW_TOP + 0.4, 11.16, 15.5)
    y = gate_contact(cell, 12.805, ROW_TOP + 1.0)
    rect(cell, "Metal1", 12.66, y, 12.95, 15.5)
    via(cell, "Metal1", "Metal2", 12.805, 15.4)
    rect(cell, "Metal2", 10.96, 15.3, 12.95, 15.5)

    # ctl at the xon gate
    y = gate_contact(cell, 10.805, ROW_TOP + 1.0)
    rect(cell, "Metal1", 10.66, y, 10.95, 16.0)
    via(cell, "Metal1", "Metal2", 10.805, 15.9)
    rect(cell, "Metal2", CTL_X - 0.145, 15.8, 10.95, 16.0)
    via(cell, "Metal2", "Metal3", CTL_X, 15.9)

    # xchg drain to vdd
    rect(cell, "Metal1", 12.98, ROW_TOP + 0.74, 13.55, ROW_TOP + 1.0)
    rect(cell, "Metal1", 13.35, ROW_TOP + 0.74, 13.55, HEIGHT - RAIL + 0.1)

    #--------------------------------------------------------------------------
    # vdd well: xup, xenp
    #--------------------------------------------------------------------------
    place(cell, ntap, 5.6, ROW_VDD)
    mos("pmos", "2u", "0.13u", 7.6, ROW_VDD)        # xup   vdd | ctl
    mos("pmos", "0.5u", "0.13u", 11.4, ROW_VDD)     # xenp  enb | vdd
    rect(cell, "NWell", 5.36, ROW_VDD - 0.31, 12.52, ROW_VDD + 2.31)

    # vdd up to the rail
    rect(cell, "Metal1", 5.68, ROW_VDD + 0.5, 6.52, HEIGHT - RAIL + 0.1)
    rect(cell, "Metal1", 7.67, ROW_VDD + 1.5, 7.83, HEIGHT - RAIL + 0.1)
    rect(cell, "Metal1", 11.98, ROW_VDD + 0.3, 12.14, HEIGHT - RAIL + 0.1)

    # en at both gates
    for x in (8.005, 11.805):
        y = gate_contact(cell, x, ROW_VDD, up=False)
        via(cell, "Metal1", "Metal2", x, y)
    rect(cell, "Metal2", 7.86, y - 0.1, 11.95, y + 0.1)
    via(cell, "Metal2", "Metal3", EN_X, y)
    rect(cell, "Metal3", EN_X - 0.15, 2.0, EN_X + 0.15, HEIGHT)
    pin(cell, "Metal3", "en", EN_X - 0.15, HEIGHT - 0.6, EN_X + 0.15, HEIGHT)

    # ctl at the xup drain
    via(cell, "Metal1", "Metal2", 8.26, 20.2)
    rect(cell, "Metal2", 8.115, 20.1, CTL_X + 0.145, 20.3)
    via(cell, "Metal2", "Metal3", CTL_X, 20.2)

    # enb at the xenp drain
    via(cell, "Metal1", "Metal2", 11.55, ROW_VDD + 0.25)
    rect(cell, "Metal2", ENB_X - 0.145, ROW_VDD + 0.15, 11.695, ROW_VDD + 0.35)
    via(cell, "Metal2", "Metal3", ENB_X, ROW_VDD + 0.25)
    rect(cell, "Metal3", ENB_X - 0.15, 3.65, ENB_X + 0.15, ROW_VDD + 0.35)

    # A vss column shields enb from en. The two columns ran side by side with
    # 1.3 fF between them, and each edge of en pushed enb 20 to 60 mV beyond
    # a rail through the weak enable inverter.
    rect(cell, "Metal3", SHIELD_X - 0.1, 0.3, SHIELD_X + 0.1, ROW_VDD + 0.45)
    via(cell, "Metal2", "Metal3", SHIELD_X, RAIL / 2)

    return cell


if "out" in globals():
    layout = draw.new_layout()
    top = draw_bootsw(layout)
    draw.write(layout, top, out)
    print("bootsw %.2f x %.2f um" % (top.bbox().width() / 1000.0, top.bbox().height() / 1000.0))
