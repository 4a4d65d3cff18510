#------------------------------------------------------------------------------
# integ1_caps.py  -  capacitor arrays and small switches of the integrators
#------------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw
import pya

#==============================================================================
# Array geometry
#==============================================================================
UNIT      = 9.08          # MIM side
TM1_IN    = 0.13          # PCell inset of the top plate
M5_OUT    = 0.60          # PCell overhang of the bottom plate
WIRE      = 1.64          # TopMetal1 width and space
PITCH_Y   = 11.0
PITCH_ONE = 14.0          # column pitch across a channel with one wire
PITCH_TWO = 17.3          # column pitch across a channel with two wires
TIE       = 1.5           # dummy tie via, centre to MIM edge
RIM       = 0.3           # bottom-plate via, centre to MIM edge

# Top and bottom plate of the sampling (A, B) and integrating (C, D) units
GROUPS = {
    "A": ("cpr", "cpl"),
    "B": ("cnr", "cnl"),
    "C": ("vgn", "outp"),
    "D": ("vgp", "outn"),
}
SWAP     = {"A": "B", "B": "A", "C": "D", "D": "C"}
NET_SWAP = {"cpr": "cnr", "vgn": "vgp", "vgp": "vgn", "outp": "outn"}


class Array:
    """Columns, rows, the TopMetal1 wires of each channel (left of column 0 to
    right of the last) and the unit count of each group."""

    def __init__(self, columns, rows, channels, counts):
        self.columns, self.rows, self.channels, self.counts = columns, rows, channels, counts


# integ1: Cs 4 units and Ci 12 units a side
INTEG1 = Array(8, 4, [
    ["cpr"], ["cnr", "vgn"], ["vgp"], ["vgn"], ["vgp", "vgn"],
    ["vgp"], ["vgn"], ["vgp", "cpr"], ["cnr"],
], {"A": 4, "B": 4, "C": 12, "D": 12})

# integ2: Cs 2 units and Ci 8 units a side, in two rows
INTEG2 = Array(10, 2, [
    ["cpr"], ["cnr", "vgn"], ["vgp"], ["vgn"], ["vgp"], ["vgn", "vgp"],
    ["vgn"], ["vgp"], ["vgn"], ["vgp", "cpr"], ["cnr"],
], {"A": 2, "B": 2, "C": 8, "D": 8})

#==============================================================================
# Bottom and top wiring levels
#==============================================================================
BUS_ORDER = ["outp", "outn", "vgn", "vgp", "cpr", "cnr"]
BUS_PITCH = 2.0
BUS_W     = 0.5
BUS_Y     = {net: -3.35 - BUS_PITCH * k for k, net in enumerate(BUS_ORDER)}
SHIELD_Y  = [-3.35 - BUS_PITCH * (k + 0.5) for k in range(len(BUS_ORDER))]
DEVICE_Y  = SHIELD_Y[-1] - 2.25
LINE_ORDER = ["vicm", "vocm", "p1", "p2", "pd"]
LINE_W    = 0.4
LINE_Y    = {net: DEVICE_Y - 1.5 - k for k, net in enumerate(LINE_ORDER)}
RAIL      = (DEVICE_Y - 7.5, DEVICE_Y - 6.5)
TOP_BUS   = (3.17, 4.17)   # cpl and cnl above the MIM of the top dummies
TOP_EDGE  = 4.92           # outline above the MIM of the top dummies
EDGE      = 2.51          # outline beyond the MIM of the outer dummies


def unit_type(arr, col, row):
    """Group of the unit; the right half mirrors the left with p and n swapped."""
    if col >= arr.columns // 2:
        return SWAP[unit_type(arr, arr.columns - 1 - col, row)]
    if col == 0:
        return "A" if row % 2 == 0 else "B"
    return "C" if (row + col) % 2 == 0 else "D"


def column_x(arr):
    """MIM origin of every column, outer dummies included."""
    xs = [0.0]
    for wires in arr.channels:
        xs.append(xs[-1] + (PITCH_ONE if len(wires) == 1 else PITCH_TWO))
    return xs


def wire_x(arr, xs):
    """Centre of every channel wire, as a list per channel."""
    out = []
    for k, wires in enumerate(arr.channels):
        left = xs[k] + UNIT - TM1_IN
        right = xs[k + 1] + TM1_IN
        if len(wires) == 1:
            centres = [(left + right) / 2]
        else:
            space = (right - left - 2 * WIRE) / 3
            centres = [left + space + WIRE / 2, right - space - WIRE / 2]
        out.append([round(x, 2) for x in centres])
    return out


def hbar(cell, layer, x1, x2, y, width):
    draw.rect(cell, layer, min(x1, x2), y - width / 2, max(x1, x2), y + width / 2)


def vbar(cell, layer, x, y1, y2, width):
    draw.rect(cell, layer, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


#==============================================================================
# Switch with its three terminals brought out
#==============================================================================
def switch(cell, dev, w, x0, side, drain, source, gate, taps):
    """Turned NMOS with the Activ edge at x0 and the gate contact outside it.

    side +1 puts Activ left of x0, side -1 right of it. drain and source name
    a bus above (source may also name a line below); gate names a line below.
    taps collects the x of each connection per net.
    """
    y0 = DEVICE_Y
    draw.place(cell, dev, x0, y0, rot=90, mirror=side < 0)

    def at(d):
        return x0 - side * d

    # gate contact beyond the Activ end
    draw.rect(cell, "GatPoly", at(-0.18), y0 + 0.255, at(-0.55), y0 + 0.555)
    draw.rect(cell, "Cont", at(-0.32), y0 + 0.325, at(-0.48), y0 + 0.485)
    draw.rect(cell, "Metal1", at(-0.27), LINE_Y[gate], at(-0.53), y0 + 0.485)
    draw.via(cell, "Metal1", "Metal2", at(-0.40), LINE_Y[gate])
    taps[gate].append(at(-0.40))

    # drain up to its bus
    xd = at(w - 0.13)
    draw.rect(cell, "Metal1", at(w), y0 + 0.58, at(w - 0.26), y0 + 1.45)
    draw.via(cell, "Metal1", "Metal2", xd, y0 + 1.3)
    vbar(cell, "Metal2", xd, y0 + 1.2, BUS_Y[drain], 0.3)
    draw.via(cell, "Metal2", "Metal3", xd, BUS_Y[drain])
    taps[drain].append(xd)

    # source down to a line, or up beside the drain
    if source in LINE_Y:
        xs = at(w - 0.13)
        draw.rect(cell, "Metal1", at(w), LINE_Y[source], at(w - 0.26), y0 + 0.23)
        draw.via(cell, "Metal1", "Metal2", xs, LINE_Y[source])
    else:
        xs = at(w + 0.45)
        draw.rect(cell, "Metal1", at(w), y0 + 0.07, at(w + 0.6), y0 + 0.23)
        draw.via(cell, "Metal1", "Metal2", xs, y0 + 0.15)
        vbar(cell, "Metal2", xs, y0 + 0.05, BUS_Y[source], 0.3)
        draw.via(cell, "Metal2", "Metal3", xs, BUS_Y[source])
    taps[source].append(xs)


#==============================================================================
# Cell
#==============================================================================
def draw_integ1_caps(ly):
    return draw_caps(ly, "integ1_caps", INTEG1)


def draw_caps(ly, name, arr):
    COLUMNS, ROWS, CHANNELS = arr.columns, arr.rows, arr.channels
    cell = ly.create_cell(name)
    cap = draw.pcell(ly, "cmim", w="9.08u", l="9.08u")
    wide = draw.pcell(ly, "nmos", w="1u", l="0.13u", ng="1")
    narrow = draw.pcell(ly, "nmos", w="0.3u", l="0.13u", ng="1")
    tap = draw.pcell(ly, "ptap1", w="1u", l="1u")

    xs = column_x(arr)
    wx = wire_x(arr, xs)
    ys = [PITCH_Y * r for r in range(ROWS + 2)]
    TOP_BUS_Y = {"cpl": ys[-1] + UNIT + TOP_BUS[0], "cnl": ys[-1] + UNIT + TOP_BUS[1]}
    top_edge = ys[-1] + UNIT + TOP_EDGE
    axis = (xs[0] + xs[-1] + UNIT) / 2
    left = xs[0] - EDGE
    right = xs[-1] + UNIT + EDGE

    # bus taps per net, and the rim lines per column
    taps = {net: [] for net in list(BUS_Y) + list(LINE_Y) + list(TOP_BUS_Y)}
    rim_span = {}
    wire_span = {}
    count = {g: 0 for g in GROUPS}

    # ---- active units --------------------------------------------------------
    for col in range(COLUMNS):
        x = xs[col + 1]
        left_wires, right_wires = CHANNELS[col], CHANNELS[col + 1]
        for row in range(ROWS):
            y = ys[row + 1]
            group = unit_type(arr, col, row)
            top, bottom = GROUPS[group]
            count[group] += 1
            draw.place(cell, cap, x, y)
            yc = y + UNIT / 2

            # top plate strap to the channel wire
            if left_wires[-1] == top:
                k, xw = col, wx[col][-1]
                draw.rect(cell, "TopMetal1", xw, yc - 1.5, x + 1.0, yc + 1.5)
            elif right_wires[0] == top:
                k, xw = col + 1, wx[col + 1][0]
                draw.rect(cell, "TopMetal1", x + UNIT - 1.0, yc - 1.5, xw, yc + 1.5)
            else:
                raise ValueError("no %s wire beside column %d" % (top, col))
            span = wire_span.setdefault((k, xw), [top, yc + 1.5])
            span[1] = max(span[1], yc + 1.5)

            # bottom plate via on the rim, A and C left, B and D right
            xr = x - RIM if group in "AC" else x + UNIT + RIM
            draw.via(cell, "Metal4", "Metal5", xr, yc, rows=6)
            span = rim_span.setdefault(xr, [bottom, yc, yc])
            span[1] = min(span[1], yc - 1.2)
            span[2] = max(span[2], yc + 1.2)

    # same centroid for every group
    for group in GROUPS:
        cx = [xs[c + 1] for c in range(COLUMNS) for r in range(ROWS) if unit_type(arr, c, r) == group]
        cy = [ys[r + 1] for c in range(COLUMNS) for r in range(ROWS) if unit_type(arr, c, r) == group]
        assert abs(sum(cx) / len(cx) + UNIT / 2 - axis) < 1e-6, group
        assert abs(sum(cy) / len(cy) - (ys[1] + ys[ROWS]) / 2) < 1e-6, group
    assert count == arr.counts

    # ---- dummy ring ----------------------------------------------------------
    # Both plates go to vss. Each top plate reaches its own bottom plate
    # through a TopVia1 outside the MIM, on the side away from the array.
    for col in range(COLUMNS + 2):
        for row in range(ROWS + 2):
            if 0 < col < COLUMNS + 1 and 0 < row < ROWS + 1:
                continue
            x, y = xs[col], ys[row]
            draw.place(cell, cap, x, y)
            xc, yc = x + UNIT / 2, y + UNIT / 2
            if col == 0:
                tx, ty = x - TIE, yc
            elif col == COLUMNS + 1:
                tx, ty = x + UNIT + TIE, yc
            elif row == 0:
                tx, ty = xc, y - TIE
            else:
                tx, ty = xc, y + UNIT + TIE
            draw.via(cell, "Metal5", "TopMetal1", tx, ty)
            if tx != xc:
                draw.rect(cell, "TopMetal1", tx, ty - WIRE / 2, xc, ty + WIRE / 2)
                draw.rect(cell, "Metal5", tx, ty - 0.31, xc, ty + 0.31)
            else:
                draw.rect(cell, "TopMetal1", tx - WIRE / 2, ty, tx + WIRE / 2, yc)
                draw.rect(cell, "Metal5", tx - 0.31, ty, tx + 0.31, yc)

    # bottom plates of the top and bottom rows joined across the channels
    for row in (0, ROWS + 1):
        yc = ys[row] + UNIT / 2
        for col in range(COLUMNS + 1):
            draw.rect(cell, "Metal5", xs[col] + UNIT + M5_OUT, yc - 1.0,
                      xs[col + 1] - M5_OUT, yc + 1.0)

    # side bars down to the vss rail
    top_m5 = ys[-1] + UNIT + M5_OUT
    bars = []
    for x1, x2 in ((xs[0] - M5_OUT - 1.4, xs[0] - M5_OUT),
                   (xs[-1] + UNIT + M5_OUT, xs[-1] + UNIT + M5_OUT + 1.4)):
        draw.rect(cell, "Metal5", x1, RAIL[0] + 0.1, x2, top_m5)
        draw.via(cell, "Metal1", "Metal5", (x1 + x2) / 2, sum(RAIL) / 2, cols=2, rows=2)
        bars.append(round((x1 + x2) / 2, 2))

    # vss shields between the buses, so that no bus sees another one
    for y in SHIELD_Y:
        hbar(cell, "Metal3", bars[0] - 0.3, bars[1] + 0.3, y, 0.3)
        for xb in bars:
            draw.via(cell, "Metal3", "Metal5", xb, y)
            draw.rect(cell, "Metal4", xb - 0.2, y - 0.2, xb + 0.2, y + 0.2)

    # ---- channel wires -------------------------------------------------------
    for (k, xw), (net, y_top) in wire_span.items():
        y_land = BUS_Y[net]
        vbar(cell, "TopMetal1", xw, y_land - WIRE / 2, y_top, WIRE)
        draw.via(cell, "Metal3", "TopMetal1", xw, y_land)
        draw.rect(cell, "Metal4", xw - 0.2, y_land - 0.2, xw + 0.2, y_land + 0.2)
        taps[net].append(xw)

    # ---- rim lines -----------------------------------------------------------
    pin_drop = {}
    for xr, (net, y_low, y_high) in rim_span.items():
        if net in BUS_Y:
            vbar(cell, "Metal4", xr, BUS_Y[net], y_high, 0.4)
            draw.via(cell, "Metal3", "Metal4", xr, BUS_Y[net])
        else:
            vbar(cell, "Metal4", xr, y_low, TOP_BUS_Y[net], 0.4)
            draw.via(cell, "Metal3", "Metal4", xr, TOP_BUS_Y[net])
        taps[net].append(xr)

    # outputs and virtual grounds leave through Metal4 drops near the middle
    col3, col4 = xs[COLUMNS // 2], xs[COLUMNS // 2 + 1]
    pin_drop["outp"] = col3 - RIM
    pin_drop["outn"] = col4 + UNIT + RIM
    # The virtual grounds leave from the vgn wire nearest the middle that
    # clears the five control stubs there.
    pin_drop["vgn"] = max(x for k in range(COLUMNS // 2 + 1) for x, net in zip(wx[k], CHANNELS[k])
                          if net == "vgn" and x < axis - 8.0)
    pin_drop["vgp"] = 2 * axis - pin_drop["vgn"]
    assert abs(pin_drop["outp"] + pin_drop["outn"] - 2 * axis) < 1e-6
    assert abs(pin_drop["vgn"] + pin_drop["vgp"] - 2 * axis) < 1e-6

    # ---- switches and clamps -------------------------------------------------
    # p side from the middle outwards, n side mirrored
    devices = [
        (wide,   1.0, "cpr",  "vgn",  "p2"),     # xmt2p
        (wide,   1.0, "cpr",  "vicm", "p1"),     # xmt1p
        (narrow, 0.3, "vgp",  "vicm", "pd"),     # xmpgp
        (narrow, 0.3, "outp", "vocm", "pd"),     # xmpop
    ]
    for k, (dev, w, drain, source, gate) in enumerate(devices):
        x0 = axis - 2.5 - 3.5 * k
        switch(cell, dev, w, x0, +1, drain, source, gate, taps)
        switch(cell, dev, w, 2 * axis - x0, -1, NET_SWAP.get(drain, drain),
               NET_SWAP.get(source, source), gate, taps)

    # substrate taps
    for xt in (axis - 16.5, axis, axis + 16.5):
        draw.place(cell, tap, xt - 0.5, DEVICE_Y - 0.1)
        draw.rect(cell, "Metal1", xt - 0.3, RAIL[1] - 0.1, xt + 0.3, DEVICE_Y + 0.5)

    # ---- vss rail ------------------------------------------------------------
    draw.rect(cell, "Metal1", left, RAIL[0], right, RAIL[1])
    draw.rect(cell, "Metal2", left, RAIL[0], right, RAIL[1])
    for xv in (left + 8.0, axis - 20.0, axis + 20.0, right - 8.0):
        draw.via(cell, "Metal1", "Metal2", xv, sum(RAIL) / 2, cols=4, rows=2)
    draw.pin(cell, "Metal2", "vss", axis - 25.0, RAIL[0], axis - 23.0, RAIL[1])

    # ---- bottom pins ---------------------------------------------------------
    stub = {"vicm": axis - 5.0, "p1": axis - 2.0, "pd": axis,
            "p2": axis + 2.0, "vocm": axis + 5.0}
    for net, xp in stub.items():
        draw.via(cell, "Metal2", "Metal3", xp, LINE_Y[net])
        draw.pin(cell, "Metal3", net, xp - 0.3, RAIL[0], xp + 0.3, LINE_Y[net] + 0.1)
        taps[net].append(xp)

    for net, xp in pin_drop.items():
        vbar(cell, "Metal4", xp, RAIL[0] + 0.5, BUS_Y[net], 0.4)
        draw.via(cell, "Metal3", "Metal4", xp, BUS_Y[net])
        draw.via(cell, "Metal3", "Metal4", xp, RAIL[0] + 0.5)
        draw.pin(cell, "Metal3", net, xp - 0.3, RAIL[0], xp + 0.3, RAIL[0] + 0.7)
        taps[net].append(xp)

    # ---- buses and lines -----------------------------------------------------
    for net, y in BUS_Y.items():
        hbar(cell, "Metal3", min(taps[net]) - 0.3, max(taps[net]) + 0.3, y, BUS_W)
    for net, y in LINE_Y.items():
        hbar(cell, "Metal2", min(taps[net]) - 0.3, max(taps[net]) + 0.3, y, LINE_W)

    # ---- top pins ------------------------------------------------------------
    # cpl leaves at the left end and cnl at the right end, so neither stub
    # crosses the other bus.
    for net, y in TOP_BUS_Y.items():
        hbar(cell, "Metal3", min(taps[net]) - 0.3, max(taps[net]) + 0.3, y, BUS_W)
    xp = min(taps["cpl"])
    draw.pin(cell, "Metal3", "cpl", xp - 0.3, TOP_BUS_Y["cpl"], xp + 0.3, top_edge)
    xp = max(taps["cnl"])
    draw.pin(cell, "Metal3", "cnl", xp - 0.3, TOP_BUS_Y["cnl"], xp + 0.3, top_edge)

    # origin to the lower left corner
    cell.transform(pya.Trans(-draw.nm(left), -draw.nm(RAIL[0])))
    return cell


#==============================================================================
# Stand-alone run
#==============================================================================
try:
    out
except NameError:
    out = None

if out:
    layout = draw.new_layout()
    top = draw_integ1_caps(layout)
    draw.write(layout, top, out)
    print("integ1_caps %.2f x %.2f um" % (top.bbox().width() / 1000.0, top.bbox().height() / 1000.0))
