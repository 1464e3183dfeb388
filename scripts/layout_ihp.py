# ==========================================================================
# layout_ihp.py    SG13G2 layers, vias and cell output for layouts
# ==========================================================================
"""Drawing primitives shared by the block layout scripts: the kit's layer
numbers, boxes on the 5 nm grid, via stacks, PCell instances from SG13_dev,
labels, the flattened GDS and its picture. Placement and wiring stay in each
block's own script."""

import os
import sys

KIT_PYTHON = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "ihp-sg13g2/libs.tech/klayout/python")
sys.path.append(KIT_PYTHON)
sys.path.append(os.path.join(KIT_PYTHON, "pycell4klayout-api/source/python"))

import klayout.db as db  # noqa: E402
import klayout.lay as lay  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

LAYERS = {
    "Activ": (1, 0),   "GatPoly": (5, 0),   "Cont": (6, 0),     "NWell": (31, 0),
    "pSD": (14, 0),    "Metal1": (8, 0),    "Via1": (19, 0),    "Metal2": (10, 0),
    "Via2": (29, 0),   "Metal3": (30, 0),   "Via3": (49, 0),    "Metal4": (50, 0),
    "Via4": (66, 0),   "Metal5": (67, 0),   "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
LABELS  = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25)}
METALS  = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS    = ["Via1", "Via2", "Via3", "Via4"]

GRID    = 0.005
VIA     = 0.19     # Via1 to Via4
PAD     = 0.29     # metal landing around a via


def snap(value):
    return round(value / GRID) * GRID


def placed_boxes(variant, trans, layer):
    """Boxes of one layer of a placed PCell, in the cell's coordinates."""
    found = set()
    for item in variant.begin_shapes_rec(layer):
        if item.shape().is_text():
            continue
        box = item.shape().dbbox().transformed(item.dtrans()).transformed(trans)
        found.add((round(box.left, 3), round(box.bottom, 3), round(box.right, 3), round(box.top, 3)))
    return sorted(found)


def write_flat(layout, cell, path):
    """Flattened GDS with only the port labels as text."""
    cell.flatten(-1, True)
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype == 25:
            continue
        shapes = cell.shapes(index)
        for shape in list(shapes.each()):
            if shape.is_text():
                shapes.erase(shape)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)


def save_picture(cell, gds, png, width, height):
    """PNG of a written GDS in the kit's layer colours, at most width by height."""
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(KIT_PYTHON, "../tech/sg13g2.lyp"))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    box = cell.dbbox()
    width = min(width, int(height * box.width() / box.height()))
    view.save_image(png, width, int(width * box.height() / box.width()) + 40)


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.layer = {key: self.layout.layer(*value) for key, value in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layer[layer]).insert(
            db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def wire(self, layer, points, width):
        """Manhattan path through points, square ends half a width past them."""
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            if x1 != x2 and y1 != y2:
                raise ValueError(f"wire segment {x1, y1} to {x2, y2} is not Manhattan")
            self.box(layer, min(x1, x2) - width / 2, min(y1, y2) - width / 2,
                     max(x1, x2) + width / 2, max(y1, y2) + width / 2)

    def stack(self, x, y, lower, upper, pad=PAD):
        """Vias from Metal<lower> up to Metal<upper>, landed on every level."""
        for level in range(lower, upper):
            self.square(VIAS[level - 1], x, y, VIA)
            self.square(METALS[level - 1], x, y, pad)
            self.square(METALS[level], x, y, pad)

    def pcell(self, name, params, x, y, rotation=0, mirror=False):
        variant = self.layout.create_cell(name, "SG13_dev", params)
        if variant is None:
            raise ValueError(f"SG13_dev has no PCell {name}")
        trans = db.DCplxTrans(1.0, rotation, mirror, x, y)
        self.cell.insert(db.DCellInstArray(variant.cell_index(), trans))
        return variant, trans

    def shapes_of(self, variant, trans, layer):
        """Boxes of one layer of a placed PCell, in the cell's coordinates."""
        return placed_boxes(variant, trans, self.layer[layer])

    def label(self, layer, x, y, net):
        self.cell.shapes(self.layout.layer(*LABELS[layer])).insert(
            db.DText(net, db.DTrans(snap(x), snap(y))))

    def write(self, path):
        write_flat(self.layout, self.cell, path)

    def picture(self, gds, png, width=1000, height=700):
        save_picture(self.cell, gds, png, width, height)
