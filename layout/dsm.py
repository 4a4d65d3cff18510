#------------------------------------------------------------------------------
# dsm.py  -  modulator top level, drawn
#------------------------------------------------------------------------------
# klayout -zz -r layout/dsm.py -rd out=build/gds/dsm.gds
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw
import pya
from clkgen import draw_clkgen
from comp import draw_comp
from integ1 import draw_integ1
from integ2 import draw_integ2
from iref import draw_iref

#==============================================================================
# Floorplan
#==============================================================================
# iref | integ1, turned over | phase columns, clkgen, phase columns | integ2 | comp
# Both integrators face the middle with their port edges, so the phases, the
# common-mode levels and o1p stay in the middle gap. Everything that must pass
# under a block runs in the channel below all blocks, on Metal4 tracks.
COLUMN    = 1.0           # Metal3 column pitch
COLUMN_W  = 0.3
TRACK     = 1.2           # Metal4 track pitch in the bottom channel
WIDE      = 0.5           # Metal4 stub and track width
CLEAR     = 3.0           # block outline to the nearest column
SUPPLY_W  = 3.0           # vss and vdd tracks under the channel
EDGE      = 2.0           # channel to the outline


#==============================================================================
# Placed blocks
#==============================================================================
def all_pins(cell):
    """Every labelled pin of a cell: net -> list of (metal, box in um)."""
    ly = cell.layout()
    found = {}
    for name, number in draw.LAYERS.items():
        if not name.startswith(("Metal", "TopMetal")):
            continue
        index = ly.find_layer(number, draw.PIN)
        if index is None:
            continue
        shapes = list(cell.shapes(index).each())
        boxes = [s.box for s in shapes if s.is_box()]
        for text in (s.text for s in shapes if s.is_text()):
            point = pya.Point(text.x, text.y)
            for box in boxes:
                if box.contains(point):
                    found.setdefault(text.string, []).append(
                        (name, (box.left / 1000.0, box.bottom / 1000.0,
                                box.right / 1000.0, box.top / 1000.0)))
    return found


class Block:
    """A block placed with its lower left corner at (x, y), turned over left to
    right if flip, with its pins in top-level coordinates."""

    def __init__(self, top, cell, x, y, flip=False):
        x1, y1, x2, y2 = draw.bbox_um(cell)
        if flip:
            trans = pya.Trans(2, True, draw.nm(x + x2), draw.nm(y - y1))
            convert = lambda a, b, c, d: (x + x2 - c, y - y1 + b, x + x2 - a, y - y1 + d)
        else:
            trans = pya.Trans(0, False, draw.nm(x - x1), draw.nm(y - y1))
            convert = lambda a, b, c, d: (x - x1 + a, y - y1 + b, x - x1 + c, y - y1 + d)
        top.insert(pya.CellInstArray(cell.cell_index(), trans))
        self.box = (x, y, x + x2 - x1, y + y2 - y1)
        self.pins = {net: [(metal, convert(*box)) for metal, box in found]
                     for net, found in all_pins(cell).items()}

    def pin(self, net, side):
        """The pin of net on one side of the outline: left, right, bottom, top."""
        x1, y1, x2, y2 = self.box
        near = {"left": lambda b: abs(b[0] - x1), "right": lambda b: abs(b[2] - x2),
                "bottom": lambda b: abs(b[1] - y1), "top": lambda b: abs(b[3] - y2)}[side]
        metal, box = min(self.pins[net], key=lambda found: near(found[1]))
        if near(box) > 0.01:
            raise ValueError("%s has no pin on its %s side" % (net, side))
        return metal, box

    @property
    def width(self):
        return self.box[2] - self.box[0]

    @property
    def height(self):
        return self.box[3] - self.box[1]


#==============================================================================
# Wires
#==============================================================================
class Wiring:
    def __init__(self, cell):
        self.cell = cell

    def column(self, x, y1, y2, width=COLUMN_W):
        draw.rect(self.cell, "Metal3", x - width / 2, min(y1, y2) - 0.2, x + width / 2, max(y1, y2) + 0.2)

    def track(self, y, x1, x2, width=WIDE):
        draw.rect(self.cell, "Metal4", min(x1, x2) - 0.2, y - width / 2, max(x1, x2) + 0.2, y + width / 2)

    def cross(self, x, y):
        draw.via(self.cell, "Metal3", "Metal4", x, y)

    def stub(self, x, pin):
        """Metal4 from a column at x to a pin on a left or right side."""
        metal, box = pin
        y = (box[1] + box[3]) / 2
        edge = box[0] if x < box[0] else box[2]
        far = box[2] if x < box[0] else box[0]
        self.track(y, x, (edge + far) / 2, width=min(WIDE, box[3] - box[1]))
        self.cross(x, y)
        if metal == "Metal3":
            self.cross((edge + far) / 2, y)
        return y

    def drop(self, pin, y_track, x=None, jog=0.0):
        """Metal3 from a pin on a bottom side down to a track. Given x, the
        drop steps over to that column on Metal4, jog below the pin."""
        metal, box = pin
        x_pin = (box[0] + box[2]) / 2
        y_pin = (box[1] + box[3]) / 2
        if metal == "Metal4":
            self.cross(x_pin, y_pin)
        if x is None or abs(x - x_pin) < 1e-6:
            self.column(x_pin, y_track, y_pin, width=min(COLUMN_W, box[2] - box[0]))
            self.cross(x_pin, y_track)
            return x_pin
        y_jog = box[1] - jog
        self.column(x_pin, y_jog, y_pin, width=min(COLUMN_W, box[2] - box[0]))
        self.cross(x_pin, y_jog)
        self.track(y_jog, x_pin, x, width=0.3)
        self.cross(x, y_jog)
        self.column(x, y_track, y_jog)
        self.cross(x, y_track)
        return x


#==============================================================================
# Modulator
#==============================================================================
def draw_dsm(ly):
    cell = ly.create_cell("dsm")
    wire = Wiring(cell)
    cells = {"iref": draw_iref(ly), "integ1": draw_integ1(ly), "integ2": draw_integ2(ly),
             "clkgen": draw_clkgen(ly), "comp": draw_comp(ly)}
    size = {name: draw.bbox_um(c) for name, c in cells.items()}
    width = {name: b[2] - b[0] for name, b in size.items()}
    height = {name: b[3] - b[1] for name, b in size.items()}

    # ---- columns of each gap, left to right --------------------------------
    left_gap = ["ib1", "ib2", "vicm", "vocm", "pd", "vss", "o1n", "inn"]
    middle = ["p2d", "vss", "rn", "vss", "rp", "vss", "p1d", "vss", "p2", "vss", "p1", "vss", "p1b", "vss", "p2b",
              "vss", "vrefp", "vrefn", "inp", "vss", "vicm", "vocm", "pd", "o1p", "o2p", "vss"]
    right_phases = ["vss", "p1", "vss", "p2", "vss", "p1d", "vss", "rp", "vss", "rn", "vss", "p2d"]
    right_gap = ["vss", "o1n", "o2n", "o2p", "vss"]

    x = CLEAR
    iref = Block(cell, cells["iref"], x, 0.0)
    x = iref.box[2] + CLEAR
    cols = {}
    for k, net in enumerate(left_gap):
        cols.setdefault(("left", net), x + k * COLUMN)
    x += (len(left_gap) - 1) * COLUMN + CLEAR
    integ1 = Block(cell, cells["integ1"], x, 0.0, flip=True)
    x = integ1.box[2] + CLEAR
    for k, net in enumerate(middle):
        cols.setdefault(("middle", net), x + k * COLUMN)
    x += (len(middle) - 1) * COLUMN + CLEAR
    clk_x = x
    clk_y = max(integ1.box[3], height["integ2"]) + CLEAR + 2 * TRACK
    clkgen = Block(cell, cells["clkgen"], clk_x, clk_y)
    x = clkgen.box[2] + CLEAR
    for k, net in enumerate(right_phases):
        cols.setdefault(("phases", net), x + k * COLUMN)
    x += (len(right_phases) - 1) * COLUMN + CLEAR
    integ2 = Block(cell, cells["integ2"], x, 0.0)
    x = integ2.box[2] + CLEAR
    for k, net in enumerate(right_gap):
        cols.setdefault(("right", net), x + k * COLUMN)
    x += (len(right_gap) - 1) * COLUMN + CLEAR
    comp_y = integ2.pin("outn", "right")[1][1] - height["comp"] / 2
    comp = Block(cell, cells["comp"], x, comp_y)
    x = comp.box[2] + CLEAR
    out_x = x                                   # q column right of comp
    right_edge = out_x + CLEAR
    top_edge = clkgen.box[3] + CLEAR

    # ---- bottom channel ------------------------------------------------------
    channel = ["ib1", "ib2", "vicm", "vocm", "pd", "vss", "o1n", "o2p", "vss", "p1b", "vss", "p2b",
               "vss", "p1", "vss", "bs", "vss", "clk"]
    tracks = {}
    for k, net in enumerate(channel):
        tracks.setdefault(net, -CLEAR - k * TRACK)
    vss_y = -CLEAR - len(channel) * TRACK - SUPPLY_W / 2
    vdd_y = vss_y - SUPPLY_W - 1.0
    bottom_edge = vdd_y - SUPPLY_W / 2 - EDGE

    # every joint of a net: (x, y) on its track, and the span of each column
    joints = {net: [] for net in tracks}
    spans = {}

    def column(gap, net, *ys):
        x = cols[(gap, net)]
        span = spans.setdefault((gap, net), [x, min(ys), max(ys)])
        span[1], span[2] = min(span[1], *ys), max(span[2], *ys)
        return x

    def to_track(gap, net, track_net=None):
        track_net = track_net or net
        x = column(gap, net, tracks[track_net])
        wire.cross(x, tracks[track_net])
        joints[track_net].append(x)

    def side(gap, net, block, side_name, pin_net=None):
        pin = block.pin(pin_net or net, side_name)
        y = wire.stub(cols[(gap, net)], pin)
        column(gap, net, y)

    # ---- iref to the channel -------------------------------------------------
    for net in ("ib1", "ib2", "vicm", "vocm", "pd"):
        side("left", net, iref, "right")
        to_track("left", net)

    # ---- integ1 --------------------------------------------------------------
    side("left", "o1n", integ1, "left", "outn")
    to_track("left", "o1n")
    side("left", "inn", integ1, "left", "vinn")
    column("left", "inn", top_edge - 0.2)
    for net, pin_net in (("ib1", "ib"), ("p1b", "p1b"), ("p2b", "p2b")):
        joints[net].append(wire.drop(integ1.pin(pin_net, "bottom"), tracks[net]))
    for net in ("p1", "p2", "p1d", "rp", "rn", "p2d"):
        side("middle", net, integ1, "right")
        side("middle", net, clkgen, "left")
    for net in ("p1b", "p2b"):
        side("middle", net, clkgen, "left")
        to_track("middle", net)
    for net, pin_net in (("vrefp", "vrefp"), ("vrefn", "vrefn"), ("inp", "vinp")):
        side("middle", net, integ1, "right", pin_net)
        column("middle", net, top_edge - 0.2)
    for net in ("vrefp", "vrefn"):
        side("middle", net, integ2, "left")
    for net in ("vicm", "vocm", "pd"):
        side("middle", net, integ1, "right")
        side("middle", net, integ2, "left")
        to_track("middle", net)
    side("middle", "o1p", integ1, "right", "outp")
    side("middle", "o1p", integ2, "left", "vinp")

    # ---- integ2 --------------------------------------------------------------
    for net in ("p1", "p2", "p1d", "rp", "rn", "p2d"):
        side("phases", net, clkgen, "right")
        side("phases", net, integ2, "left")
    to_track("phases", "p1")
    side("middle", "o2p", integ2, "left", "outp")
    to_track("middle", "o2p")
    for net, pin_net in (("ib2", "ib"), ("p1b", "p1b"), ("p2b", "p2b")):
        joints[net].append(wire.drop(integ2.pin(pin_net, "bottom"), tracks[net]))
    side("right", "o1n", integ2, "right", "vinn")
    to_track("right", "o1n")
    side("right", "o2n", integ2, "right", "outn")

    # ---- clkgen inputs and comp ----------------------------------------------
    # The clock generator's inputs sit closer than a column pitch, so each
    # steps over to a column of its own below the block.
    inputs = [(clkgen.pin(net, "bottom"), net) for net in ("clk", "pd", "q")]
    x_free = clkgen.box[0] + CLEAR
    for k, (pin, net) in enumerate(sorted(inputs, key=lambda item: item[0][1][0])):
        x_pin = (pin[1][0] + pin[1][2]) / 2
        x_free = max(x_free, x_pin)
        track_net = "bs" if net == "q" else net
        joints[track_net].append(wire.drop(pin, tracks[track_net], x_free, jog=1.0))
        x_free += 2 * COLUMN
    side("right", "o2n", comp, "left", "inn")
    side("right", "o2p", comp, "left", "inp")
    to_track("right", "o2p")
    joints["p1"].append(wire.drop(comp.pin("clk", "bottom"), tracks["p1"]))
    metal, box = comp.pin("q", "right")
    y = wire.stub(out_x, (metal, box))
    wire.column(out_x, tracks["bs"], y)
    wire.cross(out_x, tracks["bs"])
    joints["bs"].append(out_x)

    # ---- columns and tracks --------------------------------------------------
    for (gap, net), (x, y1, y2) in spans.items():
        wire.column(x, y1, y2)
    for net, xs in joints.items():
        if xs:
            wire.track(tracks[net], min(xs), max(xs))

    # ---- ports ---------------------------------------------------------------
    for gap, net in (("left", "inn"), ("middle", "inp"), ("middle", "vrefp"), ("middle", "vrefn")):
        x = cols[(gap, net)]
        draw.pin(cell, "Metal3", net, x - COLUMN_W / 2, top_edge - 1.0, x + COLUMN_W / 2, top_edge)
    draw.pin(cell, "Metal4", "bs", right_edge - 1.0, tracks["bs"] - WIDE / 2, right_edge, tracks["bs"] + WIDE / 2)
    wire.track(tracks["bs"], out_x, right_edge - 0.2)
    for net in ("clk", "pd"):
        x = min(joints[net])
        wire.column(x, bottom_edge + 0.2, tracks[net])
        draw.pin(cell, "Metal3", net, x - COLUMN_W / 2, bottom_edge, x + COLUMN_W / 2, bottom_edge + 1.0)

    # ---- supplies ------------------------------------------------------------
    rails = {"vss": vss_y, "vdd": vdd_y}
    for net, y in rails.items():
        draw.rect(cell, "Metal4", -EDGE, y - SUPPLY_W / 2, right_edge, y + SUPPLY_W / 2)
        draw.pin(cell, "Metal4", net, -EDGE, y - SUPPLY_W / 2, -EDGE + 2.0, y + SUPPLY_W / 2)
    # A strap along a block's top side comes down beside the block's left side.
    for block in (iref, integ1, integ2, clkgen, comp):
        for net in ("vss", "vdd"):
            try:
                metal, box = block.pin(net, "bottom")
                x = (box[0] + box[2]) / 2
                width = min(1.0, box[2] - box[0])
                top = box[3]
            except ValueError:
                metal, box = block.pin(net, "top")
                x = block.box[0] - CLEAR / 2
                width = 1.0
                top = box[3]
                draw.rect(cell, "Metal3", x - width / 2, box[1], box[0] + 0.5, box[3])
            wire.column(x, rails[net], top - 0.2, width=width)
            draw.via(cell, "Metal3", "Metal4", x, rails[net], rows=2)

    # One column a net and gap, so only the first vss slot of each gap is drawn
    # and tied to the vss rail; the later vss slots stay empty.
    for (gap, net), x in cols.items():
        if net == "vss":
            wire.column(x, vss_y, top_edge - 2.0)
            wire.cross(x, vss_y)

    cell.transform(pya.Trans(draw.nm(EDGE), -draw.nm(bottom_edge)))
    return cell


if "out" in globals():
    layout = draw.new_layout()
    top = draw_dsm(layout)
    draw.write(layout, top, out)
    box = draw.bbox_um(top)
    print("dsm %.2f x %.2f um" % (box[2] - box[0], box[3] - box[1]))
