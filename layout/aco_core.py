import math
import os

import pya

# SIZES
COLUMNS, ROWS = 4, 4            # npn13G2 cells of one emitter: eight Nx=2 devices
CBE_SIDE = 20.0                 # C_BE, base to emitter
CE_SIDE = 28.05                 # C_E, emitter to VSSC
RE_W, RE_L = 12.0, 3.0
RB_W, RB_L = 1.0, 8.0
RC_W, RC_L = 11.0, 2.0

# HBT cells abut so that neighbours share one substrate ring
PITCH_X, PITCH_Y = 5.8, 6.21
RING_X, RING_Y = (-3.15, 3.15), (-3.13, 3.58)   # ring outer edge in the kit cell
RING_WIDTH = 0.5
B_TAP = -1.9                    # base via, below the kit cell's base contact
C_ROW = (1.01, 2.2)             # collector row on Metal1, kept 0.9 um from the rings
STRAP = 2.0                     # collector straps and bus, Metal2 and Metal3 in parallel
TRUNK = 6.6                     # emitter trunk on Metal4: the whole core current flows to RE

OUTPUT = globals().get("output", "build/gds/aco_core.gds")

# LAYERS
LAYERS = {
    "Activ": (1, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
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

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("aco_core")
index = {name: layout.layer(*number) for name, number in LAYERS.items()}


def box(layer, x1, y1, x2, y2):
    top.shapes(index[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def line(layer, a, b, width):
    half = width / 2
    box(layer, min(a[0], b[0]) - half, min(a[1], b[1]) - half, max(a[0], b[0]) + half, max(a[1], b[1]) + half)


def cuts(cut, x1, y1, x2, y2):
    size, space, margin = CUTS[cut]
    pitch = size + space
    columns = math.floor((x2 - x1 - 2 * margin + space) / pitch + 1e-9)
    rows = math.floor((y2 - y1 - 2 * margin + space) / pitch + 1e-9)
    if columns < 1 or rows < 1:
        raise ValueError(f"no room for {cut} in {x1:.3f},{y1:.3f} {x2:.3f},{y2:.3f}")
    x0 = (x1 + x2 - columns * pitch + space) / 2
    y0 = (y1 + y2 - rows * pitch + space) / 2
    for i in range(columns):
        for j in range(rows):
            x, y = round(x0 + i * pitch, 3), round(y0 + j * pitch, 3)
            box(cut, x, y, x + size, y + size)


def stack(x1, y1, x2, y2, low, high):
    metals = METALS[METALS.index(low):METALS.index(high) + 1]
    for metal in metals:
        box(metal, x1, y1, x2, y2)
    for metal in metals[:-1]:
        cuts(CUT_ABOVE[metal], x1, y1, x2, y2)


def label(layer, text, x, y):
    number = LAYERS[layer][0]
    top.shapes(layout.layer(number, 25)).insert(pya.DText(text, x, y))


def place(cell, x, y, rotation=0):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, False, x, y)))


def tree(nodes, along, layers):
    """Join a grid of equal terminals in pairs, H-tree fashion, so that every one has the same path to the root."""
    used = {"x": 0, "y": 0}
    while len(nodes) > 1 or len(nodes[0]) > 1:
        choices = layers[along]
        layer, width = choices[min(used[along], len(choices) - 1)]
        used[along] += 1
        if along == "x":
            pairs = [[(row[k], row[k + 1]) for k in range(0, len(row), 2)] for row in nodes]
        else:
            pairs = [[(nodes[j][k], nodes[j + 1][k]) for k in range(len(nodes[0]))] for j in range(0, len(nodes), 2)]
        for row in pairs:
            for a, b in row:
                for x, y, below in (a, b):
                    if below != layer:
                        low, high = sorted((below, layer), key=METALS.index)
                        stack(x - width / 2, y - width / 2, x + width / 2, y + width / 2, low, high)
                line(layer, a, b, width)
        nodes = [[((a[0] + b[0]) / 2, (a[1] + b[1]) / 2, layer) for a, b in row] for row in pairs]
        rows, columns = len(nodes), len(nodes[0])
        along = "x" if columns > rows else "y" if rows > columns else ("y" if along == "x" else "x")
    return nodes[0][0]


# KIT DEVICES
# npn13G2 comes from the kit's GDS: its PCell output fails the DRC deck
library = pya.Layout()
library.read(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"))
npn = layout.create_cell("npn13G2")
npn.copy_tree(library.cell("npn13G2"))


def cmim(side):
    return layout.create_cell("cmim", "SG13_dev", {"w": f"{side}u", "l": f"{side}u"})


def rppd(width, length):
    # b=0 keeps the PCell from bending the body (CntB.h1)
    return layout.create_cell("rppd", "SG13_dev", {"w": f"{width}u", "l": f"{length}u", "b": "0"})


# HBT ARRAY
assert COLUMNS & (COLUMNS - 1) == 0 and ROWS & (ROWS - 1) == 0, "the H-trees need powers of two"
xs = [(i - (COLUMNS - 1) / 2) * PITCH_X for i in range(COLUMNS)]
ys = [round((j - (ROWS - 1) / 2) * PITCH_Y, 3) for j in range(ROWS)]
for x in xs:
    for y in ys:
        place(npn, x, y)
array_x = (xs[0] + RING_X[0], xs[-1] + RING_X[1])
array_y = (ys[0] + RING_Y[0], ys[-1] + RING_Y[1])

c_strap = array_x[1] + 0.25 + STRAP / 2      # collector straps, both sides
v_strap = c_strap + STRAP / 2 + 1.1          # VSSC straps, Metal1, both sides
bus_y = (array_y[0] - 5.6, array_y[0] - 3.2)

# substrate rings: contacts on the horizontal edges only, the collector rows cross the vertical ones
ring_ys = [ys[0] + RING_Y[0] + RING_WIDTH / 2] + [y + RING_Y[1] - RING_WIDTH / 2 for y in ys]
for y in ring_ys:
    box("Metal1", -v_strap - 0.5, y - 0.25, v_strap + 0.5, y + 0.25)
    cuts("Cont", array_x[0], y - 0.25, array_x[1], y + 0.25)
for side in (-1, 1):
    box("Metal1", side * (v_strap - 0.5), bus_y[1], side * (v_strap + 0.5), ring_ys[-1] + 0.25)

# collector rows on Metal1, joined by straps and a bus over the array on Metal2 and Metal3
c_bus = (array_y[1] + 0.7, array_y[1] + 2.1)
for y in ys:
    box("Metal1", -c_strap - STRAP / 2, y + C_ROW[0], c_strap + STRAP / 2, y + C_ROW[1])
    for side in (-1, 1):
        stack(side * c_strap - STRAP / 2, y + C_ROW[0], side * c_strap + STRAP / 2, y + C_ROW[1], "Metal1", "Metal3")
for metal in ("Metal2", "Metal3"):
    for side in (-1, 1):
        box(metal, side * (c_strap - STRAP / 2), ys[0] + C_ROW[0], side * (c_strap + STRAP / 2), c_bus[1])
    box(metal, -c_strap - STRAP / 2, c_bus[0], c_strap + STRAP / 2, c_bus[1])
cuts("Via2", -c_strap - STRAP / 2, c_bus[0], c_strap + STRAP / 2, c_bus[1])
label("Metal2", "C", 0, (c_bus[0] + c_bus[1]) / 2)

# emitter tree: Metal2 in the rows, then Metal3 and Metal4, to a root in the middle
emitters = [[(x, y, "Metal2") for x in xs] for y in ys]
# widths grow towards the root with the current they carry
e_root = tree(emitters, "x", {"x": [("Metal2", 1.5), ("Metal4", 2.2)], "y": [("Metal3", 1.2), ("Metal3", 4.0)]})
stack(e_root[0] - 2.0, e_root[1] - 2.0, e_root[0] + 2.0, e_root[1] + 2.0, "Metal3", "Metal4")

# base tree: Metal3 in the columns, then Metal4 and Metal5
bases = []
for y in ys:
    for x in xs:
        box("Metal1", x - 0.4, y + B_TAP - 0.4, x + 0.4, y - 1.01)
    bases.append([(x, y + B_TAP, "Metal1") for x in xs])
b_root = tree(bases, "y", {"y": [("Metal3", 0.8), ("Metal5", 0.8)], "x": [("Metal4", 0.8), ("Metal5", 0.8)]})
stack(b_root[0] - 1.0, b_root[1] - 1.0, b_root[0] + 1.0, b_root[1] + 1.0, "Metal5", "TopMetal1")

# C_BE AND RB, LEFT
cbe_x = -v_strap - 1.4 - 0.6 - CBE_SIDE      # MIM edge
cbe_y = b_root[1] + 0.9 - CBE_SIDE / 2
place(cmim(CBE_SIDE), cbe_x, cbe_y)

# emitter trunk to the bottom plate, base trunk to the top plate
tab = cbe_x + CBE_SIDE + 0.2
line("Metal4", e_root[:2], (tab, e_root[1]), TRUNK)
stack(tab, e_root[1] - TRUNK / 2, tab + 1.0, e_root[1] + TRUNK / 2, "Metal4", "Metal5")
line("TopMetal1", b_root[:2], (cbe_x + CBE_SIDE - 1.0, b_root[1]), 2.0)
label("TopMetal1", "B", cbe_x + CBE_SIDE / 2, b_root[1])

# RB's feed pad stands 0.8 um clear of C_BE's bottom plate, which is the emitter
rb_x = cbe_x + CBE_SIDE / 2 - RB_W / 2
rb_y = cbe_y + CBE_SIDE + 0.6 + 0.8 + 2.6
place(rppd(RB_W, RB_L), rb_x, rb_y)
feed = (rb_x + RB_W / 2 - 1.0, rb_y - 2.6, rb_x + RB_W / 2 + 1.0, rb_y - 0.6)
box("Metal1", feed[0], feed[1], feed[2], rb_y - 0.13)
stack(*feed, "Metal1", "TopMetal1")
box("TopMetal1", feed[0], cbe_y + CBE_SIDE - 1.0, feed[2], feed[3])
vb = (rb_x + 0.02, rb_y + RB_L + 0.13, rb_x + RB_W - 0.02, rb_y + RB_L + 0.43)
stack(*vb, "Metal1", "Metal2")
box("Metal2", vb[0], vb[1], vb[2], vb[3] + 1.0)
label("Metal2", "VB", (vb[0] + vb[2]) / 2, vb[3] + 0.5)

# EN has no device in the core: a labelled pad keeps the port
en_x = cbe_x + 2.0
box("Metal2", en_x, vb[1], en_x + 1.0, vb[3] + 1.0)
label("Metal2", "EN", en_x + 0.5, vb[3] + 0.5)

# RC, ABOVE
rc_y = c_bus[1] - 0.1 + 0.13
place(rppd(RC_W, RC_L), -RC_W / 2, rc_y)
stack(-RC_W / 2 + 0.02, rc_y - 0.43, RC_W / 2 - 0.02, rc_y - 0.13, "Metal1", "Metal2")
vcc = (-RC_W / 2 + 0.02, rc_y + RC_L + 0.13, RC_W / 2 - 0.02, rc_y + RC_L + 0.43)
stack(*vcc, "Metal1", "Metal2")
box("Metal2", vcc[0], vcc[1], vcc[2], vcc[3] + 1.0)
label("Metal2", "VCC", 0, vcc[3] + 0.5)

# RE AND C_E, RIGHT
# RE is turned so that both its ends are RE_W long: the emitter end faces the array, the VSSC end C_E
re_x = v_strap + 0.5 + 3.9 + RE_L
re_y = -RE_W / 2
place(rppd(RE_W, RE_L), re_x, re_y, rotation=1)
e_end = (re_x - RE_L - 0.43, re_y + 0.02, re_x - RE_L - 0.13, re_y + RE_W - 0.02)
v_end = (re_x + 0.13, re_y + 0.02, re_x + 0.43, re_y + RE_W - 0.02)
stack(*e_end, "Metal1", "Metal5")
for metal in ("Metal2", "Metal3", "Metal4", "Metal5"):
    box(metal, e_end[0] - 1.2, e_end[1], e_end[2], e_end[3])
line("Metal4", e_root[:2], (e_end[0], e_root[1]), TRUNK)
box("Metal4", array_x[1], e_end[1], e_end[0], e_end[3])
cuts("TopVia1", e_end[0] - 1.2, e_end[1], e_end[2], e_end[3])
stack(*v_end, "Metal1", "Metal5")

ce_x = v_end[2] + 1.1 + 0.6
ce_y = -CE_SIDE / 2
place(cmim(CE_SIDE), ce_x, ce_y)
box("TopMetal1", e_end[0] - 1.2, e_end[1], ce_x + 1.5, e_end[3])
box("Metal5", v_end[0], v_end[1], ce_x, v_end[3])

# VSSC BUS
# C_E's bottom plate drops straight onto the bus, RE's VSSC end shares the plate
right = ce_x + CE_SIDE + 0.6
left = cbe_x - 0.6
stack(left, bus_y[0], right, bus_y[1], "Metal1", "Metal5")
box("Metal5", ce_x - 0.6, bus_y[1] - 0.5, ce_x + CE_SIDE + 0.6, ce_y)
label("Metal1", "VSSC", (left + right) / 2, (bus_y[0] + bus_y[1]) / 2)

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
