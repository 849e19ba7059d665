import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import METALS, Drawing  # noqa: E402

# SIZES
COLUMNS, ROWS = 4, 2            # npn13G2 cells of one emitter: four Nx=2 devices
CBE_SIDE = 16.0                 # C_BE, base to emitter
CE_SIDE = 18.9                  # C_E, emitter to VSSC
RE_W, RE_L = 12.0, 3.0
RB_W, RB_L = 1.0, 8.0
RC_W, RC_L = 16.0, 1.6
CT_SIDES = (16.1, 22.8)         # trim caps, emitter to D0 and D1
SWITCH_W = (210.0, 420.0)       # trim switches, total width
SWITCH_FINGERS = (20, 40)
SWITCH_L = 0.13
CG_SIDE = 20.0                  # gate caps
RTA_W, RTA_L = 0.5, 34.0        # gate dividers, strap to gate
RTB_W, RTB_L = 0.5, 19.0        # gate to VSSC

# HBT cells abut so that neighbours share one substrate ring
PITCH_X, PITCH_Y = 5.8, 6.21
RING_X, RING_Y = (-3.15, 3.15), (-3.13, 3.58)   # ring outer edge in the kit cell
RING_WIDTH = 0.5
B_TAP = -1.9                    # base via, below the kit cell's base contact
C_ROW = (1.01, 2.2)             # collector row on Metal1, kept 0.9 um from the rings
STRAP = 2.0                     # collector straps and bus, Metal2 and Metal3 in parallel
TRUNK = 6.6                     # emitter trunk on Metal4 outside the array
E_DOWN = 4.0                    # emitter trunk down to C_BE, between the base tree's Metal4 halves
PLATE_GAP = 0.8                 # between Metal5 plates of different nets (M5.f is 0.6)
MIM_MARGIN = 0.6                # Metal5 plate beyond the MIM in the kit cell
HALF_GAP = 0.8                  # between a switch's drain and source sheets

OUTPUT = globals().get("output", "build/gds/aco_core.gds")

drawing = Drawing("aco_core")
layout, index = drawing.layout, drawing.index
box, line, cuts, stack, label, place = drawing.box, drawing.line, drawing.cuts, drawing.stack, drawing.label, drawing.place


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
npn = drawing.kit_cell("npn13G2")
cmim, rppd, resistor, ptap = drawing.cmim, drawing.rppd, drawing.resistor, drawing.ptap


def nmos(width, fingers):
    return layout.create_cell("nmos", "SG13_dev", {"w": f"{width}u", "l": f"{SWITCH_L}u", "ng": str(fingers)})


def switch(cell, right, bottom):
    """An nmos PCell turned so that its fingers run along x, drains strapped on the left half
    (towards its cap), sources on the right half and the gate bar beyond the right edge.
    Returns the outline of its diffusion."""
    trans = place(cell, right, bottom, rotation=1)
    diffusion = trans * cell.dbbox_per_layer(index["Activ"])
    left, height = diffusion.left, diffusion.height()
    finger = right - left
    strips = sorted((trans * shape.dbox for shape in cell.shapes(index["Metal1"]).each()), key=lambda b: b.bottom)
    gates = [trans * shape.dbox for shape in cell.shapes(index["GatPoly"]).each()]
    drain = (left, right - finger / 2 - HALF_GAP / 2)
    source = (right - finger / 2 + HALF_GAP / 2, right)

    # sources even, drains odd; each strip is widened for Via1 over its own half only, because
    # strips widened over their whole length add a quarter to the drain's coupling to VSSC
    for k, strip in enumerate(strips):
        middle = strip.center().y
        x1, x2 = source if k % 2 == 0 else drain
        box("Metal1", max(x1, strip.left), middle - 0.145, min(x2, strip.right), middle + 0.145)
        cuts("Via1", x1, middle - 0.145, x2, middle + 0.145)

    # substrate ties at both ends of the source half, under the source sheet
    for y in (bottom - 1.2, bottom + height + 0.6):
        ptap(source[0], y, source[1], y + 0.6)
        cuts("Via1", source[0] + 0.05, y + 0.05, source[1] - 0.05, y + 0.55)
    stack(drain[0], bottom, drain[1], bottom + height, "Metal2", "Metal5")
    stack(source[0], bottom - 1.2, source[1], bottom + height + 1.2, "Metal2", "Metal5")

    # gate bar: poly joins the finger ends, Metal1 and Metal2 run along it
    low, high = min(g.bottom for g in gates), max(g.top for g in gates)
    box("GatPoly", right + 0.18, low, right + 0.98, high)
    cuts("Cont", right + 0.28, low, right + 0.88, high)
    box("Metal1", right + 0.28, low, right + 0.98, high)
    box("Metal2", right + 0.28, low, right + 0.98, high)
    cuts("Via1", right + 0.28, low, right + 0.98, high)
    return left, bottom, right, bottom + height


def divider(gate_x, middle):
    """A gate divider in one row: strap pad, RTA, a Metal1 to TopMetal1 stack on the gate at
    gate_x, RTB and a Metal1 to Metal5 stack on VSSC. Returns the strap pad's centre and the
    VSSC stack."""
    stack(gate_x - 1.0, middle - 1.0, gate_x + 1.0, middle + 1.0, "Metal1", "TopMetal1")
    strap_end, _ = resistor(RTA_W, RTA_L, gate_x - 1.0 - 0.43 - RTA_L, middle - RTA_W / 2)
    _, ground_end = resistor(RTB_W, RTB_L, gate_x + 1.0 + 0.43, middle - RTB_W / 2)
    pad = (strap_end[0] - 1.0, strap_end[1], strap_end[2], strap_end[3])
    box("Metal1", *pad)
    box("Metal2", *pad)
    cuts("Via1", *strap_end)
    ground = (ground_end[0], middle - 1.0, ground_end[0] + 1.5, middle + 1.0)
    box("Metal1", ground_end[0], ground_end[1], ground[2], ground_end[3])
    stack(*ground, "Metal1", "Metal5")
    return ((pad[0] + pad[2]) / 2, middle), ground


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
bus_y = (-CE_SIDE / 2 - MIM_MARGIN, -CE_SIDE / 2 - MIM_MARGIN + 2.4)   # VSSC bus, in line with C_E's plate

# substrate rings: contacts on the horizontal edges only, the collector rows cross the vertical ones
ring_ys = [ys[0] + RING_Y[0] + RING_WIDTH / 2] + [y + RING_Y[1] - RING_WIDTH / 2 for y in ys]
for y in ring_ys:
    box("Metal1", -v_strap - 0.5, y - 0.25, v_strap + 0.5, y + 0.25)
    cuts("Cont", array_x[0], y - 0.25, array_x[1], y + 0.25)
for side in (-1, 1):
    box("Metal1", side * (v_strap - 0.5), bus_y[1], side * (v_strap + 0.5), ring_ys[-1] + 0.25)

# collector rows on Metal1, joined by straps and a bus over the array on Metal2 and Metal3
# Beyond the outer cells a row carries 2 mA, more than its Metal1 may (1 mA/um), so Metal2 joins
# it there. Metal2 along the whole row would double its coupling to the emitter rows.
c_bus = (array_y[1] + 0.7, array_y[1] + 2.1)
outer = xs[-1] - 0.925                      # the outer cells' collector contacts
for y in ys:
    box("Metal1", -c_strap - STRAP / 2, y + C_ROW[0], c_strap + STRAP / 2, y + C_ROW[1])
    for side in (-1, 1):
        box("Metal2", side * outer, y + C_ROW[0], side * (c_strap + STRAP / 2), y + C_ROW[1])
        cuts("Via1", min(side * outer, side * (c_strap - STRAP / 2 - 0.3)), y + C_ROW[0],
             max(side * outer, side * (c_strap - STRAP / 2 - 0.3)), y + C_ROW[1])
        stack(side * c_strap - STRAP / 2, y + C_ROW[0], side * c_strap + STRAP / 2, y + C_ROW[1], "Metal1", "Metal3")
for metal in ("Metal2", "Metal3"):
    for side in (-1, 1):
        box(metal, side * (c_strap - STRAP / 2), ys[0] + C_ROW[0], side * (c_strap + STRAP / 2), c_bus[1])
    box(metal, -c_strap - STRAP / 2, c_bus[0], c_strap + STRAP / 2, c_bus[1])
cuts("Via2", -c_strap - STRAP / 2, c_bus[0], c_strap + STRAP / 2, c_bus[1])
label("Metal2", "C", 0, (c_bus[0] + c_bus[1]) / 2)

# emitter tree: Metal2 in the rows, Metal3 between them, Metal4 to the root in the middle
emitters = [[(x, y, "Metal2") for x in xs] for y in ys]
e_root = tree(emitters, "x", {"x": [("Metal2", 1.5), ("Metal4", 2.2)], "y": [("Metal3", 1.2)]})
# two emitters' current turns up at each pair's node: 12 Via2 there, not the tree's 4
for y in ys:
    for k in range(0, COLUMNS, 2):
        x = (xs[k] + xs[k + 1]) / 2
        for left in (x - 1.9, x + 0.9):
            stack(left, y - 0.6, left + 1.0, y + 0.6, "Metal2", "Metal3")

# base tree: Metal3 in the columns, then Metal4 and Metal5, 1.9 um below the emitter root
bases = []
for y in ys:
    for x in xs:
        box("Metal1", x - 0.4, y + B_TAP - 0.4, x + 0.4, y - 1.01)
    bases.append([(x, y + B_TAP, "Metal1") for x in xs])
b_root = tree(bases, "y", {"y": [("Metal3", 0.8)], "x": [("Metal4", 0.8), ("Metal5", 0.8)]})
stack(b_root[0] - 1.0, b_root[1] - 1.0, b_root[0] + 1.0, b_root[1] + 1.0, "Metal5", "TopMetal1")

# The emitter trunk over the array is widened upwards, away from the base's Metal4, to 5.1 um
# for the whole core current (2 mA/um on Metal4).
box("Metal4", array_x[0], e_root[1] - 1.1, array_x[1], e_root[1] + 4.0)

# RC, ABOVE
rc_y = c_bus[1] - 0.1 + 0.13
place(rppd(RC_W, RC_L), -RC_W / 2, rc_y)
# both ends strapped over 1.4 um, so that their Via1 carry the core current
stack(-RC_W / 2 + 0.02, c_bus[0], RC_W / 2 - 0.02, rc_y - 0.13, "Metal1", "Metal2")
vcc = (-RC_W / 2 + 0.02, rc_y + RC_L + 0.13, RC_W / 2 - 0.02, rc_y + RC_L + 1.43)
stack(*vcc, "Metal1", "Metal2")
label("Metal2", "VCC", 0, vcc[3] - 0.5)

# RE AND C_E, RIGHT
# RE runs along x so that both its ends are RE_W long: the emitter end faces the array, the VSSC end C_E
e_end, v_end = resistor(RE_W, RE_L, v_strap + 0.5 + 3.9, -RE_W / 2)
stack(e_end[0] - 1.2, e_end[1], e_end[2], e_end[3], "Metal1", "Metal5")
box("Metal4", array_x[1], e_root[1] - TRUNK / 2, e_end[0], e_root[1] + TRUNK / 2)
box("Metal4", array_x[1] + 1.0, e_end[1], e_end[0], e_end[3])
cuts("TopVia1", e_end[0] - 1.2, e_end[1], e_end[2], e_end[3])
stack(v_end[0], v_end[1], v_end[2] + 1.2, v_end[3], "Metal1", "Metal5")

ce_x = v_end[2] + 1.1 + MIM_MARGIN
ce_y = -CE_SIDE / 2
place(cmim(CE_SIDE), ce_x, ce_y)
box("Metal5", v_end[0], v_end[1], ce_x, v_end[3])
ce_plate = (ce_x - MIM_MARGIN, ce_y - MIM_MARGIN, ce_x + CE_SIDE + MIM_MARGIN, ce_y + CE_SIDE + MIM_MARGIN)

# emitter run on TopMetal1 over RE into C_E's top plate
run = (e_end[0] - 1.2, ce_x + 1.5)
box("TopMetal1", run[0], e_end[1], run[1], e_end[3])

# VSSC BUS
# C_E's bottom plate is the emitter network's ground: RE, both trim switches and the gate caps
# return to it, and the bus joins it to the array's VSSC straps. The bus's Metal4 and Metal5
# start right of the emitter trunk down to C_BE, which crosses it.
stack(-v_strap - 0.5, bus_y[0], ce_x, bus_y[1], "Metal1", "Metal3")
stack(E_DOWN / 2 + PLATE_GAP, bus_y[0], ce_x, bus_y[1], "Metal3", "Metal5")
label("Metal1", "VSSC", 0, (bus_y[0] + bus_y[1]) / 2)

# TRIM BANK
# Bit 0 above the emitter run and bit 1 below it, each cap's top plate on a tab as wide as the
# run. Each switch stands at its cap's right edge, drains towards the cap's bottom plate and
# sources on C_E's plate.
ct0_x = (run[0] + run[1]) / 2 - CT_SIDES[0] / 2
ct0_y = ce_plate[3] + PLATE_GAP + MIM_MARGIN
ct1_x = ct0_x + CT_SIDES[0] - CT_SIDES[1]                  # right edges in line, so are the switches
ct1_y = min(ce_plate[1], bus_y[0]) - PLATE_GAP - MIM_MARGIN - CT_SIDES[1]
place(cmim(CT_SIDES[0]), ct0_x, ct0_y)
place(cmim(CT_SIDES[1]), ct1_x, ct1_y)
box("TopMetal1", run[0], e_end[3], run[1], ct0_y + 1.0)
box("TopMetal1", run[0], e_end[1], run[1], ct1_y + CT_SIDES[1] - 1.0)

plate_right = ct0_x + CT_SIDES[0] + MIM_MARGIN
switches = [nmos(width, fingers) for width, fingers in zip(SWITCH_W, SWITCH_FINGERS)]
switch_right = plate_right + 0.5 + max(cell.dbbox_per_layer(index["Activ"]).height() for cell in switches)
mt0 = switch(switches[0], switch_right, ct0_y)
mt1 = switch(switches[1], switch_right, ct1_y + CT_SIDES[1] - switches[1].dbbox_per_layer(index["Activ"]).width())

# drains to the cap's bottom plate, sources to C_E's plate
source_x = ((mt0[0] + mt0[2]) / 2 + HALF_GAP / 2, mt0[2])      # both switches
for mt in (mt0, mt1):
    box("Metal5", plate_right - 0.1, mt[1], mt[0] + 0.1, mt[3])
box("Metal5", source_x[0], ce_plate[3] - 0.1, source_x[1], mt0[1])
box("Metal5", source_x[0], mt1[3], source_x[1], ce_plate[1] + 0.1)

# C_BE AND RB, BELOW
# emitter down on Metal4 between the base tree's Metal4 halves, base on TopMetal1 over it
cbe_x = ct1_x - MIM_MARGIN - PLATE_GAP - MIM_MARGIN - CBE_SIDE
cbe_y = bus_y[0] - PLATE_GAP - MIM_MARGIN - CBE_SIDE
place(cmim(CBE_SIDE), cbe_x, cbe_y)
box("Metal4", -E_DOWN / 2, cbe_y + CBE_SIDE + 0.2, E_DOWN / 2, e_root[1])
stack(-E_DOWN / 2, cbe_y + CBE_SIDE + 0.2, E_DOWN / 2, cbe_y + CBE_SIDE + 2.2, "Metal4", "Metal5")
box("TopMetal1", b_root[0] - 1.0, cbe_y + CBE_SIDE - 1.0, b_root[0] + 1.0, b_root[1] + 1.0)
label("TopMetal1", "B", b_root[0], cbe_y + CBE_SIDE / 2)

# RB's feed pad stands clear of C_BE's bottom plate, which is the emitter
rb_x = cbe_x - MIM_MARGIN - PLATE_GAP - 1.0 - RB_W / 2
feed = (rb_x + RB_W / 2 - 1.0, cbe_y + CBE_SIDE - 3.0, rb_x + RB_W / 2 + 1.0, cbe_y + CBE_SIDE - 1.0)
rb_y = feed[1] - 0.13 - RB_L
place(rppd(RB_W, RB_L), rb_x, rb_y)
stack(*feed, "Metal1", "TopMetal1")
box("TopMetal1", feed[0], feed[1], cbe_x + 1.0, feed[3])
vb = (rb_x + 0.02, rb_y - 0.43, rb_x + RB_W - 0.02, rb_y - 0.13)
stack(*vb, "Metal1", "Metal2")
box("Metal2", vb[0], vb[1] - 1.0, vb[2], vb[3])
label("Metal2", "VB", (vb[0] + vb[2]) / 2, vb[1] - 0.5)

# GATE CAPS AND DIVIDERS, RIGHT
cg_x = ce_plate[2] + 0.7 + MIM_MARGIN
cg0_y = ct0_y + CT_SIDES[0] - CG_SIDE
cg1_y = ct1_y
place(cmim(CG_SIDE), cg_x, cg0_y)
place(cmim(CG_SIDE), cg_x, cg1_y)
# bottom plates to C_E's plate
box("Metal5", ce_plate[2] - 0.2, cg1_y + CG_SIDE, cg_x, cg0_y)

# each switch's gate bar to its cap's top plate
for mt in (mt0, mt1):
    middle = (mt[1] + mt[3]) / 2
    stack(mt[2] + 0.8, middle - 1.0, mt[2] + 2.8, middle + 1.0, "Metal2", "TopMetal1")
    box("TopMetal1", mt[2] + 0.8, middle - 1.0, cg_x + 1.5, middle + 1.0)

# dividers in a row beyond each gate cap, gate stack on the cap's top plate
upper = max(ct0_y + CT_SIDES[0], cg0_y + CG_SIDE) + MIM_MARGIN + 0.7 + 1.0
lower = min(ct1_y, cg1_y) - MIM_MARGIN - 0.7 - 1.0
t0, ground0 = divider(cg_x - 1.0, upper)
t1, ground1 = divider(cg_x - 1.0, lower)
box("TopMetal1", cg_x - 2.0, cg0_y + CG_SIDE - 2.5, cg_x + 2.5, upper)
box("TopMetal1", cg_x - 2.0, lower, cg_x + 2.5, cg1_y + 2.5)
box("Metal5", cg_x + CG_SIDE - 1.0, cg0_y + CG_SIDE, ground0[2], ground0[1])
box("Metal5", cg_x + CG_SIDE - 1.0, ground1[3], ground1[2], cg1_y)
label("Metal2", "T0", *t0)
label("Metal2", "T1", *t1)

drawing.write(OUTPUT)
