#------------------------------------------------------------------------------
# plot.py  -  PNG picture of a drawn cell
#------------------------------------------------------------------------------
# klayout -zz -r layout/plot.py -rd gds=build/gds/integ1.gds -rd png=doc/integ1_layout.png
import os

import pya

LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, False)
view.load_layer_props(LYP)
view.set_config("background-color", "#ffffff")
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 700)
