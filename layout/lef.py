#------------------------------------------------------------------------------
# lef.py  -  LEF abstract of a drawn block
#------------------------------------------------------------------------------
# klayout -zz -r layout/lef.py -rd gds=build/gds/dsm.gds -rd out=build/lef/dsm.lef
# Each labelled pin shape becomes a port of its net, and every metal layer that
# the block uses is blocked over its whole extent, so a router only reaches the
# pins from outside.
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw
import pya

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
SUPPLY = {"vdd": "POWER", "vss": "GROUND"}


def rect(box):
    return "RECT %.3f %.3f %.3f %.3f ;" % (box.left / 1000.0, box.bottom / 1000.0,
                                           box.right / 1000.0, box.top / 1000.0)


def abstract(ly, cell, source):
    origin = cell.bbox().p1
    move = pya.Trans(-origin.x, -origin.y)
    size = cell.bbox().moved(-origin.x, -origin.y)
    pins, blocked = {}, []
    for metal in METALS:
        number = draw.LAYERS[metal]
        index = ly.find_layer(number, draw.PIN)
        if index is not None:
            shapes = list(cell.shapes(index).each())
            boxes = [s.box.transformed(move) for s in shapes if s.is_box()]
            for text in (s.text for s in shapes if s.is_text()):
                point = move * pya.Point(text.x, text.y)
                for box in boxes:
                    if box.contains(point):
                        pins.setdefault(text.string, []).append((metal, box))
        index = ly.find_layer(number, 0)
        if index is not None:
            region = pya.Region(cell.begin_shapes_rec(index)).transformed(move)
            if not region.is_empty():
                blocked.append((metal, region.bbox()))

    lines = ["# written by layout/lef.py from %s" % source, "VERSION 5.8 ;", "BUSBITCHARS \"[]\" ;", "DIVIDERCHAR \"/\" ;",
             "UNITS", "  DATABASE MICRONS 1000 ;", "END UNITS", "",
             "MACRO %s" % cell.name, "  CLASS BLOCK ;", "  ORIGIN 0 0 ;",
             "  SIZE %.3f BY %.3f ;" % (size.width() / 1000.0, size.height() / 1000.0),
             "  SYMMETRY X Y ;"]
    for net in sorted(pins):
        lines += ["  PIN %s" % net, "    DIRECTION INOUT ;",
                  "    USE %s ;" % SUPPLY.get(net, "SIGNAL"), "    PORT"]
        for metal, box in pins[net]:
            lines += ["      LAYER %s ;" % metal, "        " + rect(box)]
        lines += ["    END", "  END %s" % net]
    lines += ["  OBS"]
    for metal, box in blocked:
        lines += ["    LAYER %s ;" % metal, "      " + rect(box)]
    lines += ["  END", "END %s" % cell.name, "", "END LIBRARY", ""]
    return "\n".join(lines)


if "gds" in globals():
    layout = pya.Layout()
    layout.read(gds)
    top = layout.top_cell()
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    with open(out, "w") as handle:
        handle.write(abstract(layout, top, gds))
    print("%s: LEF abstract of %s" % (out, top.name))
