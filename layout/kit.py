import math
import os

import pya

# LAYERS
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUT_ABOVE = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4", "Metal5": "TopVia1"}
CUTS = {                        # size, space, enclosure
    "Cont": (0.16, 0.20, 0.07),
    "Via1": (0.19, 0.29, 0.05), "Via2": (0.19, 0.29, 0.05),
    "Via3": (0.19, 0.29, 0.05), "Via4": (0.19, 0.29, 0.05),
    "TopVia1": (0.42, 0.54, 0.42),
}
GRID = 0.005
LABEL_DATATYPE = 25


class Drawing:
    """One top cell drawn by coordinates in microns, with the kit's devices."""

    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {layer: self.layout.layer(*number) for layer, number in LAYERS.items()}
        self.library = None

    # SHAPES
    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.index[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def line(self, layer, a, b, width):
        half = width / 2
        self.box(layer, min(a[0], b[0]) - half, min(a[1], b[1]) - half,
                 max(a[0], b[0]) + half, max(a[1], b[1]) + half)

    def cuts(self, cut, x1, y1, x2, y2):
        size, space, margin = CUTS[cut]
        pitch = size + space
        columns = math.floor((x2 - x1 - 2 * margin + space) / pitch + 1e-9)
        rows = math.floor((y2 - y1 - 2 * margin + space) / pitch + 1e-9)
        if columns < 1 or rows < 1:
            raise ValueError(f"no room for {cut} in {x1:.3f},{y1:.3f} {x2:.3f},{y2:.3f}")
        # centred, but on the 5 nm grid
        x0 = x1 + margin + math.floor((x2 - x1 - 2 * margin + space - columns * pitch) / 2 / GRID + 1e-6) * GRID
        y0 = y1 + margin + math.floor((y2 - y1 - 2 * margin + space - rows * pitch) / 2 / GRID + 1e-6) * GRID
        for i in range(columns):
            for j in range(rows):
                x, y = round(x0 + i * pitch, 3), round(y0 + j * pitch, 3)
                self.box(cut, x, y, x + size, y + size)

    def stack(self, x1, y1, x2, y2, low, high):
        metals = METALS[METALS.index(low):METALS.index(high) + 1]
        for metal in metals:
            self.box(metal, x1, y1, x2, y2)
        for metal in metals[:-1]:
            self.cuts(CUT_ABOVE[metal], x1, y1, x2, y2)

    def label(self, layer, text, x, y):
        number = LAYERS[layer][0]
        self.top.shapes(self.layout.layer(number, LABEL_DATATYPE)).insert(pya.DText(text, x, y))

    def place(self, cell, x, y, rotation=0):
        trans = pya.DTrans(rotation, False, x, y)
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        return trans

    # KIT DEVICES
    def kit_cell(self, name):
        """A fixed cell of the kit's GDS: npn13G2's PCell output fails the DRC deck."""
        if self.library is None:
            self.library = pya.Layout()
            self.library.read(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"))
        cell = self.layout.create_cell(name)
        cell.copy_tree(self.library.cell(name))
        return cell

    def cmim(self, side):
        return self.layout.create_cell("cmim", "SG13_dev", {"w": f"{side}u", "l": f"{side}u"})

    def rppd(self, width, length):
        # b=0 keeps the PCell from bending the body (CntB.h1)
        return self.layout.create_cell("rppd", "SG13_dev", {"w": f"{width}u", "l": f"{length}u", "b": "0"})

    def resistor(self, width, length, left, bottom):
        """An rppd turned to run along x from left; returns its left and right contact pads."""
        self.place(self.rppd(width, length), left + length, bottom, rotation=1)
        return ((left - 0.43, bottom + 0.02, left - 0.13, bottom + width - 0.02),
                (left + length + 0.13, bottom + 0.02, left + length + 0.43, bottom + width - 0.02))

    def ptap(self, x1, y1, x2, y2):
        cell = self.layout.create_cell("ptap1", "SG13_dev", {"w": f"{x2 - x1:.2f}u", "l": f"{y2 - y1:.2f}u"})
        self.place(cell, x1, y1)
        self.box("Metal1", x1 + 0.05, y1 + 0.05, x2 - 0.05, y2 - 0.05)

    def write(self, output):
        os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
        self.layout.write(output)
