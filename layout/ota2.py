#------------------------------------------------------------------------------
# ota2.py  -  layout of the second integrator's opamp
#------------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw
from ota import OTA2, build


def draw_ota2(ly):
    return build(ly, "ota2", OTA2).cell


if globals().get("out"):
    layout = draw.new_layout()
    sheet = build(layout, "ota2", OTA2)
    for layer, net, other, box, near in sheet.clashes():
        print("clash on %s: %s %s and %s %s" % (layer, net, box, other, near))
    draw.write(layout, sheet.cell, out)
    box = draw.bbox_um(sheet.cell)
    print("ota2 %.2f x %.2f um" % (box[2] - box[0], box[3] - box[1]))
