#------------------------------------------------------------------------------
# draw.py  -  drawing primitives of the shudsm layout scripts
#------------------------------------------------------------------------------
# The kit's PCells (library SG13_dev), rectangles, via stacks and labelled pins.
# Coordinates are in um; the database unit is 1 nm. Runs inside
# `klayout -zz -r` with KLAYOUT_PATH set to the kit's klayout folder.
import os

import pya

LAYERS = {
    "Activ": 1, "GatPoly": 5, "Cont": 6, "nSD": 7, "Metal1": 8, "Metal2": 10,
    "pSD": 14, "Via1": 19, "Via2": 29, "Metal3": 30, "NWell": 31, "MIM": 36,
    "Via3": 49, "Metal4": 50, "Via4": 66, "Metal5": 67, "EXTBlock": 111,
    "TopVia1": 125, "TopMetal1": 126, "Vmim": 129,
}
PIN = 2                       # purpose of a pin shape, drawn over the wire


def new_layout():
    ly = pya.Layout()
    ly.technology_name = "sg13g2"
    ly.dbu = 0.001
    return ly


def nm(x):
    return int(round(x * 1000))


def layer(ly, name, purpose=0):
    return ly.layer(LAYERS[name], purpose)


def pcell(ly, name, **params):
    """A variant of one kit PCell; give sizes as strings such as '2u'."""
    cell = ly.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError("no PCell %s with %s" % (name, params))
    return cell


def place(parent, child, x, y, rot=0, mirror=False):
    """Place child with its origin at (x, y), turned by rot degrees."""
    trans = pya.Trans(rot // 90, mirror, nm(x), nm(y))
    return parent.insert(pya.CellInstArray(child.cell_index(), trans))


def rect(cell, name, x1, y1, x2, y2):
    ly = cell.layout()
    box = pya.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))
    cell.shapes(layer(ly, name)).insert(box)
    return box


def pin(cell, name, net, x1, y1, x2, y2):
    """A wire that is also a port: drawing, pin purpose and the net's label."""
    ly = cell.layout()
    box = rect(cell, name, x1, y1, x2, y2)
    cell.shapes(layer(ly, name, PIN)).insert(box)
    cell.shapes(layer(ly, name, PIN)).insert(pya.Text(net, pya.Trans(box.center().x, box.center().y)))
    return box


_vias = {}


def via_cell(ly, bottom, top, cols=1, rows=1):
    """The kit's via stack from metal bottom to metal top, one variant a layout."""
    key = (id(ly), bottom, top, cols, rows)
    if key not in _vias:
        _vias[key] = pcell(ly, "via_stack", b_layer=bottom, t_layer=top,
                           vn_columns=cols, vn_rows=rows)
    return _vias[key]


def via(parent, bottom, top, x, y, cols=1, rows=1):
    """A via stack centred at (x, y); returns its outline."""
    cell = via_cell(parent.layout(), bottom, top, cols, rows)
    c = cell.bbox().center()
    trans = pya.Trans(nm(x) - c.x, nm(y) - c.y)
    parent.insert(pya.CellInstArray(cell.cell_index(), trans))
    return cell.bbox().moved(trans.disp)


def pins(cell):
    """The labelled pins of a cell: net -> (metal, (x1, y1, x2, y2)) in um."""
    ly = cell.layout()
    found = {}
    for name, number in LAYERS.items():
        if not name.startswith(("Metal", "TopMetal")):
            continue
        index = ly.find_layer(number, PIN)
        if index is None:
            continue
        texts, boxes = [], []
        for shape in cell.shapes(index).each():
            if shape.is_text():
                texts.append(shape.text)
            elif shape.is_box():
                boxes.append(shape.box)
        for text in texts:
            point = pya.Point(text.x, text.y)
            for box in boxes:
                if box.contains(point):
                    found[text.string] = (name, (box.left / 1000.0, box.bottom / 1000.0,
                                                 box.right / 1000.0, box.top / 1000.0))
    return found


def bbox_um(cell):
    b = cell.bbox()
    return (b.left / 1000.0, b.bottom / 1000.0, b.right / 1000.0, b.top / 1000.0)


def write(ly, cell, path):
    opts = pya.SaveLayoutOptions()
    opts.select_cell(cell.cell_index())
    ly.write(path, opts)


#==============================================================================
# Devices and wiring of the hand-routed blocks
#==============================================================================
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
STDCELL_GDS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"


def hline(cell, name, x1, x2, y, width=0.2):
    return rect(cell, name, min(x1, x2), y - width / 2, max(x1, x2), y + width / 2)


def vline(cell, name, x, y1, y2, width=0.2):
    return rect(cell, name, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


def stack(parent, bottom, top, x, y, across=False):
    """A via stack with pads on the metals between, for their area rule."""
    box = via(parent, bottom, top, x, y)
    inner = METALS[METALS.index(bottom) + 1:METALS.index(top)]
    for name in inner:
        if name == "Metal5":
            continue
        if across:
            rect(parent, name, x - 0.26, y - 0.145, x + 0.26, y + 0.145)
        else:
            rect(parent, name, x - 0.145, y - 0.26, x + 0.145, y + 0.26)
    return box


class Mos:
    """One kit MOS placed by the lower left corner of its Activ.

    Fingers under 0.3 um get the PCell's dogbone heads, so their gates sit
    further out and the Activ spans only the 0.3 um head height.
    """

    def __init__(self, cell, kind, w, l, x, y, ng=1):
        finger = w / ng
        narrow = finger < 0.3
        self.cell = cell
        self.l = l
        self.ng = ng
        self.x0 = x
        self.y0 = y
        self.y1 = y + (0.3 if narrow else finger)
        self.pitch = l + (0.44 if narrow else 0.38)
        self.start = x + (0.37 if narrow else 0.34)
        self.x1 = self.col(ng) + 0.15
        place(cell, pcell(cell.layout(), kind, w="%gu" % w, l="%gu" % l, ng=str(ng)), x, y)

    def col(self, i):
        return self.x0 + 0.15 + i * self.pitch

    def gate(self, i=0):
        return self.start + self.l / 2 + i * self.pitch

    def contact(self, i=0, top=False):
        """A poly pad with one contact beyond the Activ; returns its centre."""
        x = self.gate(i)
        edge, s = (self.y1, 1) if top else (self.y0, -1)
        rect(self.cell, "GatPoly", x - 0.15, edge + s * 0.1, x + 0.15, edge + s * 0.48)
        y = edge + s * 0.33
        rect(self.cell, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        rect(self.cell, "Metal1", x - 0.13, edge + s * 0.2, x + 0.13, edge + s * 0.56)
        return x, y

    def reach(self, i, y):
        """Column i drawn on in Metal1 up or down to y."""
        x = self.col(i)
        return rect(self.cell, "Metal1", x - 0.08, min(y, self.y0 + 0.02), x + 0.08, max(y, self.y1 - 0.02))


_stdcells = {}


def stdcell(ly, name):
    """A kit standard cell, read from the kit's GDS into ly once."""
    key = (id(ly), name)
    if key not in _stdcells:
        found = ly.cell(name)
        if found is None:
            library = pya.Layout()
            library.read(os.path.join(os.environ["PDK_ROOT"], STDCELL_GDS))
            found = ly.create_cell(name)
            found.copy_tree(library.cell(name))
        _stdcells[key] = found
    return _stdcells[key]



def boxes(cell, name):
    """The boxes that a cell holds on a layer, as (x1, y1, x2, y2) in um."""
    found = []
    for shape in cell.shapes(layer(cell.layout(), name)).each():
        if shape.is_box() or shape.is_polygon():
            b = shape.bbox()
            found.append((b.left / 1000.0, b.bottom / 1000.0, b.right / 1000.0, b.top / 1000.0))
    return found
