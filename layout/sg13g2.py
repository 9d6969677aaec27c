import math

import pya

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "Substrate": (40, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

# cut size, cut space, enclosure below, enclosure above (SG13G2 Layout Rules, Via1, Vian, TopVia1)
CUT_RULES = {
    "Via1": (0.19, 0.29, 0.05, 0.05),
    "Via2": (0.19, 0.29, 0.05, 0.05),
    "Via3": (0.19, 0.29, 0.05, 0.05),
    "Via4": (0.19, 0.29, 0.05, 0.05),
    "TopVia1": (0.42, 0.42, 0.10, 0.42),
}
MIN_WIDTH = {"Metal1": 0.16, "Metal2": 0.2, "Metal3": 0.2, "Metal4": 0.2, "Metal5": 0.2, "TopMetal1": 1.64}
MIN_SPACE = {"Metal1": 0.18, "Metal2": 0.21, "Metal3": 0.21, "Metal4": 0.21, "Metal5": 0.21, "TopMetal1": 1.64}
WIDE_SPACE = 0.6            # Mn.f, for metal wider than 10 um
GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


class Canvas:
    """A top cell with layer handles and the PCell library at hand."""

    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}
        self._pcells = {}

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 <= 0 or y1 - y0 <= 0:
            raise ValueError(f"empty {layer} box at ({x0}, {y0})")
        self.top.shapes(self.index[layer]).insert(pya.DBox(x0, y0, x1, y1))
        return (x0, y0, x1, y1)

    def label(self, metal, text, x, y):
        number, _ = LAYERS[metal]
        layer = self.layout.layer(number, 25)
        self.top.shapes(layer).insert(pya.DText(text, pya.DTrans(pya.DVector(snap(x), snap(y)))))

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self._pcells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise RuntimeError(f"the SG13_dev library has no PCell {name}")
            self._pcells[key] = cell
        return self._pcells[key]

    def place(self, cell, x, y, rotation=0):
        trans = pya.DCplxTrans(1.0, rotation, False, snap(x), snap(y))
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        return trans

    def shapes_of(self, cell, layer):
        """Boxes of one layer in a placed cell, in the cell's own coordinates."""
        boxes = []
        iterator = cell.begin_shapes_rec(self.index[layer])
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_box() or shape.is_polygon() or shape.is_path():
                boxes.append(shape.dbbox().transformed(iterator.dtrans()))
            iterator.next()
        return boxes

    def write(self, path):
        self.layout.write(path)


def cut_array(canvas, cut, x0, y0, x1, y1, thin=False):
    """Fill a box with cuts. A thin box keeps the end enclosure only along x."""
    size, space, below, above = CUT_RULES[cut]
    margin_x = max(below, above)
    margin_y = 0.02 if thin and cut != "TopVia1" else margin_x
    span_x = x1 - x0 - 2 * margin_x
    span_y = y1 - y0 - 2 * margin_y
    if span_x < size - 1e-9 or span_y < size - 1e-9:
        raise ValueError(f"{cut} does not fit in ({x0:.3f}, {y0:.3f}, {x1:.3f}, {y1:.3f})")
    pitch = size + space
    count_x = int(math.floor((span_x - size) / pitch + 1e-9)) + 1
    count_y = int(math.floor((span_y - size) / pitch + 1e-9)) + 1
    start_x = x0 + (x1 - x0 - (count_x - 1) * pitch - size) / 2
    start_y = y0 + (y1 - y0 - (count_y - 1) * pitch - size) / 2
    for i in range(count_x):
        for j in range(count_y):
            cx = snap(start_x + i * pitch)
            cy = snap(start_y + j * pitch)
            canvas.box(cut, cx, cy, cx + size, cy + size)


MIN_AREA = 0.144            # Mn.d


def via_stack(canvas, bottom, top, x0, y0, x1, y1, pads=True, thin=False):
    """Cuts from metal 'bottom' to metal 'top' over one box, with pads on the metals between."""
    low = METALS.index(bottom)
    high = METALS.index(top)
    if pads and high - low > 1 and (x1 - x0) * (y1 - y0) < MIN_AREA - 1e-9:
        raise ValueError(f"via pad at ({x0:.3f}, {y0:.3f}) is under the minimum metal area")
    for level in range(low, high):
        cut_array(canvas, CUTS[level], x0, y0, x1, y1, thin)
    if pads:
        for level in range(low + 1, high):
            canvas.box(METALS[level], x0, y0, x1, y1)
