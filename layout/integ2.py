#------------------------------------------------------------------------------
# integ2.py  -  second integrator, drawn
#------------------------------------------------------------------------------
# klayout -zz -r layout/integ2.py -rd out=build/gds/integ2.gds
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw
from integ1 import draw_integrator
from integ1_caps import INTEG2, draw_caps
from ota2 import draw_ota2

# The same switch row as the first integrator, in the same order.
SWITCHES  = [("xsinp", "p1d", "vinp",  "cpl"), ("xsrpp", "rp", "vrefp", "cpl"),
             ("xsrnp", "rn",  "vrefn", "cpl"), ("xsrpn", "rp", "vrefn", "cnl"),
             ("xsrnn", "rn",  "vrefp", "cnl"), ("xsinn", "p1d", "vinn", "cnl")]


def draw_integ2(ly):
    return draw_integrator(ly, "integ2", draw_caps(ly, "integ2_caps", INTEG2), draw_ota2(ly), SWITCHES)


if "out" in globals():
    layout = draw.new_layout()
    top = draw_integ2(layout)
    draw.write(layout, top, out)
    box = draw.bbox_um(top)
    print("integ2 %.2f x %.2f um" % (box[2] - box[0], box[3] - box[1]))
