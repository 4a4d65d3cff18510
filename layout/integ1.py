#------------------------------------------------------------------------------
# integ1.py  -  first integrator, drawn
#------------------------------------------------------------------------------
# klayout -zz -r layout/integ1.py -rd out=build/gds/integ1.gds
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw
from bootsw import draw_bootsw
from integ1_caps import draw_integ1_caps
from ota import draw_ota

#==============================================================================
# Floorplan
#==============================================================================
# Row of six bootstrapped switches over the capacitor array, opamp below.
# The input switches sit at the two ends, so no input track crosses a plate stub.
SWITCHES  = [("xsinp", "p1d", "vinp",  "cpl"), ("xsrpp", "rp", "vrefp", "cpl"),
             ("xsrnp", "rn",  "vrefn", "cpl"), ("xsrpn", "rp", "vrefn", "cnl"),
             ("xsrnn", "rn",  "vrefp", "cnl"), ("xsinn", "p1d", "vinn", "cnl")]
TRACK     = 1.2           # Metal4 track pitch
WIDE      = 0.5           # Metal4 track width
STUB      = 0.3           # Metal3 stub width
MARGIN    = 1.6           # block edge to first track
SUPPLY_W  = 1.0           # Metal3 supply straps at the sides


def stub(cell, x, y1, y2):
    draw.rect(cell, "Metal3", x - STUB / 2, y1, x + STUB / 2, y2)


def track(cell, x1, x2, y):
    draw.rect(cell, "Metal4", x1, y - WIDE / 2, x2, y + WIDE / 2)


def drop(cell, x, y_pin, y_track):
    """Metal3 from a pin edge to a Metal4 track, with the via at the track."""
    stub(cell, x, min(y_pin, y_track), max(y_pin, y_track))
    draw.via(cell, "Metal3", "Metal4", x, y_track)


def port(cell, net, x, y, left=True):
    """An integ1 port at a Metal4 track end on the outline."""
    if left:
        draw.pin(cell, "Metal4", net, x, y - WIDE / 2, x + 1.0, y + WIDE / 2)
    else:
        draw.pin(cell, "Metal4", net, x - 1.0, y - WIDE / 2, x, y + WIDE / 2)


def shield(cell, x1, x2, y):
    """A vss track between two phase lines, tied to the vss strap at the left."""
    track(cell, x1, x2, y)
    draw.via(cell, "Metal3", "Metal4", x1 + SUPPLY_W / 2, y)


def centre(box):
    return (box[0] + box[2]) / 2


class Placed:
    """A placed block and its pins in integ1 coordinates."""

    def __init__(self, parent, cell, x, y):
        draw.place(parent, cell, x, y)
        x1, y1, x2, y2 = draw.bbox_um(cell)
        self.box = (x + x1, y + y1, x + x2, y + y2)
        self.pins = {net: (metal, (b[0] + x, b[1] + y, b[2] + x, b[3] + y))
                     for net, (metal, b) in draw.pins(cell).items()}

    def x(self, net):
        return centre(self.pins[net][1])

    def edge(self, net, top):
        box = self.pins[net][1]
        return box[3] if top else box[1]


#==============================================================================
# Integrator
#==============================================================================
def draw_integ1(ly):
    return draw_integrator(ly, "integ1", draw_integ1_caps(ly), draw_ota(ly), SWITCHES)


def draw_integrator(ly, name, caps, opamp, switch_row):
    """Opamp, capacitor array and switch row of an integrator, joined."""
    cell = ly.create_cell(name)
    switch = ly.cell("bootsw") or draw_bootsw(ly)

    sw_w = draw.bbox_um(switch)[2] - draw.bbox_um(switch)[0]
    sw_h = draw.bbox_um(switch)[3] - draw.bbox_um(switch)[1]
    caps_w = draw.bbox_um(caps)[2] - draw.bbox_um(caps)[0]
    caps_h = draw.bbox_um(caps)[3] - draw.bbox_um(caps)[1]
    ota_box = draw.bbox_um(opamp)
    ota_w, ota_h = ota_box[2] - ota_box[0], ota_box[3] - ota_box[1]

    width = max(len(switch_row) * sw_w, caps_w, ota_w)
    low_tracks = ["vgp", "vgn", "outp", "outn", "vicm", "vocm", "pd", "p1", "shield", "p2"]
    ota_y = 0.0
    caps_y = ota_y + ota_h + 2 * MARGIN + TRACK * (len(low_tracks) - 1)
    row_y = caps_y + caps_h + 2 * MARGIN + TRACK * 3
    top_y = row_y + sw_h + 2 * MARGIN + TRACK * 5

    amp = Placed(cell, opamp, (width - ota_w) / 2 - ota_box[0], ota_y - ota_box[1])
    array = Placed(cell, caps, (width - caps_w) / 2 - draw.bbox_um(caps)[0],
                   caps_y - draw.bbox_um(caps)[1])
    row_x = (width - len(switch_row) * sw_w) / 2
    switches = [Placed(cell, switch, row_x + k * sw_w - draw.bbox_um(switch)[0],
                       row_y - draw.bbox_um(switch)[1]) for k in range(len(switch_row))]

    left, right = -2 * SUPPLY_W - 2.0, width + 2 * SUPPLY_W + 2.0

    # sampling plates and inputs under the switch row
    low = caps_y + caps_h + MARGIN
    # The quiet references lie between the plates and the inputs. With the
    # inputs next to the plates, an input step in the integrating phase
    # coupled 0.9 mV into the output.
    lanes = {"cpl": low, "cnl": low, "vrefp": low + TRACK, "vrefn": low + 2 * TRACK,
             "vinp": low + 3 * TRACK, "vinn": low + 3 * TRACK}
    for net, side in (("cpl", slice(0, 3)), ("cnl", slice(3, 6))):
        xs = [placed.x("b") for placed in switches[side]] + [array.x(net)]
        track(cell, min(xs) - 0.4, max(xs) + 0.4, lanes[net])
        for placed in switches[side]:
            drop(cell, placed.x("b"), placed.edge("b", False), lanes[net])
        drop(cell, array.x(net), array.edge(net, True), lanes[net])
    track(cell, left, switches[0].x("a") + 0.4, lanes["vinp"])
    track(cell, switches[5].x("a") - 0.4, right, lanes["vinn"])
    port(cell, "vinp", left, lanes["vinp"])
    port(cell, "vinn", right, lanes["vinn"], left=False)
    for net in ("vrefp", "vrefn"):
        track(cell, left, right, lanes[net])
        port(cell, net, left, lanes[net])
    for placed, (name, enable, source, plate) in zip(switches, switch_row):
        drop(cell, placed.x("a"), placed.edge("a", False), lanes[source])

    # phase lines over the switch row, with vss shields between them
    high = row_y + sw_h + MARGIN
    phases = {"p1d": high, "rp": high + 2 * TRACK, "rn": high + 4 * TRACK}
    for net, y in phases.items():
        track(cell, left, right, y)
        port(cell, net, left, y)
    for y in (high + TRACK, high + 3 * TRACK):
        shield(cell, left, right, y)
    for placed, (name, enable, source, plate) in zip(switches, switch_row):
        drop(cell, placed.x("en"), placed.edge("en", True), phases[enable])

    # p2d passes integ1 unused, so its port is a bare pin
    port(cell, "p2d", left, high + 5 * TRACK)

    # opamp to array, in the channel between them
    lanes = {net: ota_y + ota_h + MARGIN + k * TRACK for k, net in enumerate(low_tracks)}
    joins = {"vgp": ("inp", "vgp"), "vgn": ("inn", "vgn"),
             "outp": ("outp", "outp"), "outn": ("outn", "outn")}
    for net, (amp_pin, array_pin) in joins.items():
        xs = [amp.x(amp_pin), array.x(array_pin)]
        x1 = left if net == "outp" else min(xs) - 0.4
        x2 = right if net == "outn" else max(xs) + 0.4
        track(cell, x1, x2, lanes[net])
        drop(cell, amp.x(amp_pin), amp.edge(amp_pin, True), lanes[net])
        drop(cell, array.x(array_pin), array.edge(array_pin, False), lanes[net])
    port(cell, "outp", left, lanes["outp"])
    port(cell, "outn", right, lanes["outn"], left=False)
    for net in ("vicm", "vocm", "p1", "p2", "pd"):
        track(cell, left, array.x(net) + 0.4, lanes[net])
        drop(cell, array.x(net), array.edge(net, False), lanes[net])
    port(cell, "vicm", left, lanes["vicm"])
    shield(cell, left, array.x("p2") + 0.4, lanes["shield"])

    # opamp controls on Metal3 columns left of the opamp, 1.5 um apart, with
    # vss columns between the phases. Columns of vocm, pd and the phases rise
    # to their lanes; those of ib and the inverted phases drop to ports on the
    # bottom edge.
    columns = ["vocm", "pd", "p2", "vss", "p1", "ib", "p1b", "vss", "p2b"]
    vss_metal, vss_rail = amp.pins["vss"]
    for k, net in enumerate(columns, start=1):
        x = amp.box[0] - 1.5 * k
        if net == "vss":
            above = columns[k]
            y_top = lanes["shield"] if above in lanes else amp.edge(above, True) + 1.0
            stub(cell, x, vss_rail[1], y_top)
            draw.via(cell, "Metal2", "Metal3", x, (vss_rail[1] + vss_rail[3]) / 2)
            if above in lanes:
                draw.via(cell, "Metal3", "Metal4", x, y_top)
            continue
        metal, box = amp.pins[net]
        y = (box[1] + box[3]) / 2
        draw.rect(cell, "Metal2", x - 0.15, box[1], box[0], box[3])
        draw.via(cell, "Metal2", "Metal3", x, y)
        if net in lanes:
            drop(cell, x, y, lanes[net])
            port(cell, net, left, lanes[net])
        else:
            stub(cell, x, 0, y)
            draw.pin(cell, "Metal3", net, x - STUB / 2, 0, x + STUB / 2, 0.6)

    # A vss shield runs between the p1b and p2b jogs to the opamp, and stops
    # short of the opamp's own vdd shield.
    p1b_box, p2b_box = amp.pins["p1b"][1], amp.pins["p2b"][1]
    y_shield = (p1b_box[1] + p1b_box[3] + p2b_box[1] + p2b_box[3]) / 4
    x_vss = amp.box[0] - 1.5 * (columns.index("p2b"))     # the vss column beside p2b
    draw.rect(cell, "Metal2", x_vss - 0.15, y_shield - 0.1, amp.box[0] - 0.3, y_shield + 0.1)
    draw.via(cell, "Metal2", "Metal3", x_vss, y_shield)

    # supply straps at both sides
    for outer, step, end in ((left, 1, switches[0]), (right, -1, switches[-1])):
        vss_x = outer + step * SUPPLY_W / 2
        vdd_x = outer + step * SUPPLY_W * 2
        for x in (vss_x, vdd_x):
            draw.rect(cell, "Metal3", x - SUPPLY_W / 2, 0, x + SUPPLY_W / 2, top_y)
        rails = [(amp, "vss", vss_x), (array, "vss", vss_x), (end, "vss", vss_x),
                 (amp, "vdd", vdd_x), (end, "vdd", vdd_x)]
        for placed, net, x in rails:
            box = rail(placed, net)
            edge = box[0] if step == 1 else box[2]
            draw.rect(cell, "Metal2", min(x, edge), box[1], max(x, edge), box[3])
            draw.via(cell, "Metal2", "Metal3", x, (box[1] + box[3]) / 2)
    draw.pin(cell, "Metal3", "vss", left, 0, left + SUPPLY_W, 1.0)
    draw.pin(cell, "Metal3", "vdd", left + 1.5 * SUPPLY_W, 0, left + 2.5 * SUPPLY_W, 1.0)

    return cell


def rail(placed, net):
    """The Metal2 rail of a block that carries net, as its full-width box."""
    metal, box = placed.pins[net]
    return (placed.box[0], box[1], placed.box[2], box[3])


if "out" in globals():
    layout = draw.new_layout()
    top = draw_integ1(layout)
    draw.write(layout, top, out)
    box = draw.bbox_um(top)
    print("integ1 %.2f x %.2f um" % (box[2] - box[0], box[3] - box[1]))
