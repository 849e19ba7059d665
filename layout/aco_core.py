import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import METALS, Drawing  # noqa: E402

# SIZES
COLUMNS, ROWS = 4, 2            # npn13G2 cells of one emitter: four Nx=2 devices
SINK_CELLS = 5                  # QT1 and QT2 (two cells each), then QR
CBE_SIDE = 22.0                 # C_BE, base to emitter
CE_SIDE = 21.3                  # C_E, emitter to VSSC
CE_ROOM = 23.8                  # C_E's place: the bank and C_BE are placed around this side
CVT_SIDE = 25.0                 # the sink's base to VSSC
RB_W, RB_L = 1.0, 5.6
RC_W, RC_L = 16.0, 1.6
RT_W, RT_L = 30.0, 1.0          # sink emitters
RR_W, RR_L = 1.0, 2.0           # mirror input emitter
RREF_W, RREF_L = 1.0, 4.6
CT_SIDES = (11.3, 15.9, 22.5)   # trim caps, emitter to D0, D1 and D2
SWITCH_W = (100.0, 200.0, 400.0)
SWITCH_FINGERS = (5, 10, 20)    # 20 um fingers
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
TRUNK = 6.6                     # emitter trunk on Metal4 right of the array
E_DOWN = 4.0                    # emitter trunk down to C_BE, between the base tree's Metal4 halves
PLATE_GAP = 0.8                 # between Metal5 plates of different nets (M5.f is 0.6)
MIM_MARGIN = 0.6                # Metal5 plate beyond the MIM in the kit cell
HALF_GAP = 0.8                  # between a switch's drain and source sheets
TM1_GAP = 1.64                  # TM1.b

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
rppd, ptap = drawing.rppd, drawing.ptap


def mim(side, left, bottom):
    """A cap_cmim with its lower left MIM corner at (left, bottom); returns its Metal5 plate and
    the TopMetal1 of its top plate, whose inset the PCell varies with the size."""
    cell = drawing.cmim(side)
    place(cell, left, bottom)
    top = cell.dbbox_per_layer(index["TopMetal1"]).moved(left, bottom)
    plate = (left - MIM_MARGIN, bottom - MIM_MARGIN, left + side + MIM_MARGIN, bottom + side + MIM_MARGIN)
    return plate, (top.left, top.bottom, top.right, top.top)


def upright(width, length, left, bottom):
    """An rppd along y; returns its lower and upper contact strips."""
    place(rppd(width, length), left, bottom)
    return ((left + 0.02, bottom - 0.43, left + width - 0.02, bottom - 0.13),
            (left + 0.02, bottom + length + 0.13, left + width - 0.02, bottom + length + 0.43))


def nmos(width, fingers):
    return layout.create_cell("nmos", "SG13_dev", {"w": f"{width}u", "l": f"{SWITCH_L}u", "ng": str(fingers)})


def switch(cell, left, bottom):
    """An nmos PCell turned so that its fingers run along x from left, drains strapped on the left
    half (towards its cap), sources on the right half and the gate bar beyond the right edge.
    Returns the outline of its diffusion."""
    finger = cell.dbbox_per_layer(index["Activ"]).height()
    right = left + finger
    trans = place(cell, right, bottom, rotation=1)
    diffusion = trans * cell.dbbox_per_layer(index["Activ"])
    height = diffusion.height()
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


def divider(left, end, upward):
    """A gate divider folded in two: RTA and RTB side by side from their gate end at end, upwards
    or downwards, joined there by a Metal1 to TopMetal1 stack. Returns the gate stack, the strap
    pad at RTA's far end and the VSSC stack at RTB's."""
    rtb_left = left + 2.0
    sign = 1 if upward else -1
    ends = []
    for width, length, x in ((RTA_W, RTA_L, left), (RTB_W, RTB_L, rtb_left)):
        bottom = end if upward else end - length
        low, high = upright(width, length, x, bottom)
        ends.append((low, high) if upward else (high, low))
    (a_gate, a_far), (b_gate, b_far) = ends
    box("Metal1", a_gate[0], a_gate[1], b_gate[2], a_gate[3])
    near = a_gate[1] if upward else a_gate[3]
    gate = (left, near - 2.0, left + 2.5, near) if upward else (left, near, left + 2.5, near + 2.0)
    stack(*gate, "Metal1", "TopMetal1")

    pad = (a_far[0], min(a_far[1], a_far[1] + sign * 1.0), a_far[2], max(a_far[3], a_far[3] + sign * 1.0))
    box("Metal1", *pad)
    box("Metal2", *pad)
    cuts("Via1", *a_far)
    far = b_far[3] if upward else b_far[1]
    ground = (rtb_left - 0.5, far, rtb_left + 1.0, far + 2.0) if upward else (rtb_left - 0.5, far - 2.0, rtb_left + 1.0, far)
    box("Metal1", *b_far)
    stack(*ground, "Metal1", "Metal5")
    return gate, pad, ground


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
bus_y = (-CE_ROOM / 2 - MIM_MARGIN, -CE_ROOM / 2 - MIM_MARGIN + 2.4)   # VSSC bus, below C_E's plate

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
trunk_top = e_root[1] + 4.0
box("Metal4", array_x[0], e_root[1] - 1.1, array_x[1], trunk_top)

# RC, ABOVE
rc_y = c_bus[1] - 0.1 + 0.13
place(rppd(RC_W, RC_L), -RC_W / 2, rc_y)
# both ends strapped over 1.4 um, so that their Via1 carry the core current
stack(-RC_W / 2 + 0.02, c_bus[0], RC_W / 2 - 0.02, rc_y - 0.13, "Metal1", "Metal2")
vcc = (-RC_W / 2 + 0.02, rc_y + RC_L + 0.13, RC_W / 2 - 0.02, rc_y + RC_L + 1.43)
stack(*vcc, "Metal1", "Metal2")
label("Metal2", "VCC", 0, vcc[3] - 0.5)

# EMITTER SINK, LEFT
# One row of kit cells, QR at the end nearest the array. The row sits under the emitter trunk,
# which runs on over the QT collectors, so the core current leaves the array's root sideways.
sink_y = e_root[1]
qr_x = -v_strap - 0.5 - 0.3 - RING_X[1]
sink_xs = [qr_x - (SINK_CELLS - 1 - k) * PITCH_X for k in range(SINK_CELLS)]
for x in sink_xs:
    place(npn, x, sink_y)
sink_ring = (sink_xs[0] + RING_X[0], qr_x + RING_X[1])
sink_ring_ys = (sink_y + RING_Y[0] + RING_WIDTH / 2, sink_y + RING_Y[1] - RING_WIDTH / 2)
for y in sink_ring_ys:
    box("Metal1", sink_ring[0], y - 0.25, -v_strap + 0.5, y + 0.25)
    cuts("Cont", sink_ring[0], y - 0.25, sink_ring[1], y + 0.25)

# trunk on over the row, its lower edge raised clear of the VT stack
sink_trunk = (sink_ring[0], sink_y - 0.25, array_x[0], trunk_top)
box("Metal4", *sink_trunk)

# QT collectors up to the trunk, Via1 over the widened collector bar
for x in sink_xs[:-1]:
    box("Metal1", x - 1.9, sink_y + C_ROW[0], x + 1.9, sink_y + C_ROW[1])
    cuts("Via1", x - 1.9, sink_y + C_ROW[0], x + 1.9, sink_y + C_ROW[1])
    stack(x - 1.9, sink_y + C_ROW[0], x + 1.9, trunk_top, "Metal2", "Metal4")

# VT on a Metal1 row along the base contacts, joined by QR's collector on both sides
base_row = (sink_y - 1.6, sink_y - 1.02)
box("Metal1", sink_xs[0] - 0.975, base_row[0], qr_x + 1.6, base_row[1])
for side in (-1, 1):
    box("Metal1", qr_x + side * 1.2, base_row[0], qr_x + side * 1.6, sink_y + 1.25)
box("Metal1", qr_x - 1.6, sink_y + 1.01, qr_x + 1.6, sink_y + 1.25)
# its left edge 0.275 um from the QT emitter strap's Metal2 (M2.e: 0.24 um beside lines wider than 0.39 um)
vt_stack = (sink_xs[-2] + 1.2, sink_y - 2.4, qr_x - 1.2, sink_y - 0.5)
stack(*vt_stack, "Metal1", "TopMetal1")

# RT under the QTs and RR under QR, side by side, both VSSC ends on one Metal1 bar
rr_y = sink_y + RING_Y[0] - 0.2 - 0.4 - 0.61 - RR_L
_, rr_top = upright(RR_W, RR_L, qr_x - RR_W / 2, rr_y)
rt_x = qr_x - RR_W / 2 - 1.2 - RT_W
rt_low, et_end = upright(RT_W, RT_L, rt_x, rr_y)
stack(et_end[0], et_end[1], et_end[2], et_end[3] + 0.9, "Metal1", "Metal2")
for x in sink_xs[:-1]:
    box("Metal2", x - 0.925, et_end[1], x + 0.925, sink_y - 0.7)
box("Metal2", qr_x - 0.925, rr_top[1], qr_x + 0.925, sink_y - 0.7)
cuts("Via1", *rr_top)
vssc_bar = (rt_low[0], rt_low[1] - 1.0, -v_strap + 0.5, rt_low[3])
box("Metal1", *vssc_bar)

# EMITTER STACK AND C_E, RIGHT
e_stack = (v_strap + 1.0, e_root[1] - TRUNK / 2, v_strap + 3.0, e_root[1] + TRUNK / 2)
box("Metal4", array_x[1], e_stack[1], e_stack[2], e_stack[3])
stack(*e_stack, "Metal4", "TopMetal1")
ce_x = e_stack[2] + PLATE_GAP + MIM_MARGIN
ce_y = -CE_ROOM / 2
ce_plate, ce_top = mim(CE_SIDE, ce_x, ce_y)
# The bottom plate's Metal5 keeps C_E's full place, so that the bank, C_BE and the VT line
# around it stay where they were drawn for a 23.8 um C_E.
ce_plate = (ce_plate[0], ce_plate[1], ce_plate[0] + CE_ROOM + 2 * MIM_MARGIN, ce_plate[1] + CE_ROOM + 2 * MIM_MARGIN)
box("Metal5", *ce_plate)
box("TopMetal1", e_stack[0], e_stack[1], ce_top[0] + 1.0, e_stack[3])

# VSSC BUS
# C_E's bottom plate is the emitter network's ground: the trim switches and the gate caps return
# to it, and the bus joins it to the array's VSSC straps. The bus's Metal4 and Metal5 start right
# of the emitter trunk down to C_BE, which crosses it.
stack(-v_strap - 0.5, bus_y[0], ce_x, bus_y[1], "Metal1", "Metal3")
stack(E_DOWN / 2 + PLATE_GAP, bus_y[0], v_strap + 0.5, bus_y[1], "Metal3", "Metal5")
# C_E's bottom plate onto the bus, below the emitter stack
box("Metal5", v_strap - 0.5, bus_y[0], ce_x, bus_y[1])
label("Metal1", "VSSC", 0, (bus_y[0] + bus_y[1]) / 2)

# TRIM BANK
# Bit 2 above C_E, bits 0 and 1 below it, their right edges in line. Each switch stands at its
# cap's right edge, drains towards the cap's bottom plate, sources in one column over C_E's
# plate. The emitter reaches every top plate on one TopMetal1 tab.
switches = [nmos(width, fingers) for width, fingers in zip(SWITCH_W, SWITCH_FINGERS)]
finger = switches[0].dbbox_per_layer(index["Activ"]).height()
switch_left = ce_plate[2] - finger
plate_right = switch_left - 0.5
ct_right = plate_right - MIM_MARGIN
height = [cell.dbbox_per_layer(index["Activ"]).width() for cell in switches]

ct2, ct2_top = mim(CT_SIDES[2], ct_right - CT_SIDES[2], ce_plate[3] + PLATE_GAP + MIM_MARGIN)
ct0, ct0_top = mim(CT_SIDES[0], ct_right - CT_SIDES[0], ce_plate[1] - PLATE_GAP - MIM_MARGIN - CT_SIDES[0])
ct1, ct1_top = mim(CT_SIDES[1], ct_right - CT_SIDES[1], ct0[1] - PLATE_GAP - MIM_MARGIN - CT_SIDES[1])
tab = (ce_top[0] + 0.05, ct2_top[2] - 0.05)
box("TopMetal1", tab[0], ct1_top[3] - 2.0, tab[1], ct2_top[1] + 2.0)

mt2 = switch(switches[2], switch_left, ce_plate[3] + 1.2)
mt0 = switch(switches[0], switch_left, ce_plate[1] - 1.2 - height[0])
mt1 = switch(switches[1], switch_left, ct1[3] - 1.2 - height[1])

# drains to the cap's bottom plate, sources down one Metal5 column to C_E's plate
for mt in (mt0, mt1, mt2):
    box("Metal5", plate_right - 0.1, mt[1], mt[0] + 0.1, mt[3])
source_x = ((mt0[0] + mt0[2]) / 2 + HALF_GAP / 2, mt0[2])
box("Metal5", source_x[0], mt1[3] + 1.2, source_x[1], mt0[1] - 1.2)

# GATE CAPS, RIGHT OF THE SWITCHES
# each switch's gate bar to its cap's top plate; the bottom plates join C_E's plate between them
cg_x = mt0[2] + 0.8 + 2.0 + PLATE_GAP + MIM_MARGIN
cg2, cg2_top = mim(CG_SIDE, cg_x, ct2[3] - MIM_MARGIN - CG_SIDE)
cg1, cg1_top = mim(CG_SIDE, cg_x, ct1[1] + MIM_MARGIN)
cg0, cg0_top = mim(CG_SIDE, cg_x, cg1[3] + PLATE_GAP + MIM_MARGIN)
for mt in (mt0, mt1, mt2):
    middle = (mt[1] + mt[3]) / 2
    stack(mt[2] + 0.8, middle - 1.0, mt[2] + 2.8, middle + 1.0, "Metal2", "TopMetal1")
    box("TopMetal1", mt[2] + 0.8, middle - 1.0, cg_x + 1.5, middle + 1.0)
box("Metal5", cg0[0], cg1[3] - 0.1, cg0[2], cg0[1] + 0.1)
box("Metal5", cg0[0], cg0[3] - 0.1, cg0[2], cg2[1] + 0.1)
box("Metal5", ce_plate[2] - 0.1, cg0[3] - 0.1, cg0[0] + 0.1, ce_plate[3])

# GATE DIVIDERS, RIGHT
# Bits 2 and 1 share one pair of columns, bit 2's gate at its cap's top, bit 1's at its cap's
# bottom; bit 0's pair stands beyond. Each gate stack feeds its cap on TopMetal1 straight left.
near_pair = cg0[2] + 1.5
far_pair = near_pair + 5.5
g2, t2, ground2 = divider(near_pair, cg2_top[3] - 2.5, False)
g1, t1, ground1 = divider(near_pair, cg1_top[1] + 2.5, True)
g0, t0, ground0 = divider(far_pair, cg0_top[1] + 4.5, True)
for gate, top in ((g2, cg2_top), (g1, cg1_top), (g0, cg0_top)):
    box("TopMetal1", top[2] - 1.0, gate[1], gate[2], gate[3])
for ground in (ground2, ground1, ground0):
    box("Metal5", cg0[2] - 0.1, ground[1], ground[2], ground[3])
label("Metal2", "T0", (t0[0] + t0[2]) / 2, (t0[1] + t0[3]) / 2)
label("Metal2", "T1", (t1[0] + t1[2]) / 2, (t1[1] + t1[3]) / 2)
label("Metal2", "T2", (t2[0] + t2[2]) / 2, (t2[1] + t2[3]) / 2)

# C_BE AND RB, BELOW
# C_BE stands left of centre, clear of CT1. The emitter comes down on Metal4 between the base
# tree's Metal4 halves, the base on TopMetal1 over it.
cbe_x = ct1[0] - PLATE_GAP - MIM_MARGIN - CBE_SIDE
cbe_y = bus_y[0] - PLATE_GAP - MIM_MARGIN - CBE_SIDE
cbe, cbe_top = mim(CBE_SIDE, cbe_x, cbe_y)
box("Metal4", -E_DOWN / 2, cbe_y + CBE_SIDE + 0.2, E_DOWN / 2, e_root[1])
stack(-E_DOWN / 2, cbe_y + CBE_SIDE + 0.2, E_DOWN / 2, cbe_y + CBE_SIDE + 2.2, "Metal4", "Metal5")
box("TopMetal1", b_root[0] - 1.0, cbe_y + CBE_SIDE - 1.0, b_root[0] + 1.0, b_root[1] + 1.0)
label("TopMetal1", "B", b_root[0], cbe_y + CBE_SIDE / 2)

# RB's feed pad stands clear of C_BE's bottom plate, which is the emitter
rb_x = cbe[0] - PLATE_GAP - 1.0 - RB_W / 2
feed = (rb_x + RB_W / 2 - 1.0, cbe_y + CBE_SIDE - 3.0, rb_x + RB_W / 2 + 1.0, cbe_y + CBE_SIDE - 1.0)
rb_y = feed[1] - 0.13 - RB_L
vb_end, _ = upright(RB_W, RB_L, rb_x, rb_y)
stack(*feed, "Metal1", "TopMetal1")
box("TopMetal1", feed[0], feed[1], cbe_x + 1.0, feed[3])

# RREF beside RB with the VB ends joined, VT on TopMetal1 up past the sink to CVT
vt_line = (feed[0] - TM1_GAP - 2.0 - 1.0, feed[0] - TM1_GAP - 1.0)
rref_x = (vt_line[0] + vt_line[1]) / 2 - RREF_W / 2
vb_ref, vt_end = upright(RREF_W, RREF_L, rref_x, rb_y)
vt_pad = (vt_line[0], vt_end[1], vt_line[1], vt_end[1] + 2.0)
stack(*vt_pad, "Metal1", "TopMetal1")
vb = (vb_ref[0], vb_ref[1] - 1.0, vb_end[2], vb_end[3])
box("Metal1", *vb_ref)
box("Metal1", *vb_end)
box("Metal2", *vb)
cuts("Via1", *vb_ref)
cuts("Via1", *vb_end)
label("Metal2", "VB", (vb[0] + vb[2]) / 2, vb[1] + 0.5)

# CVT, ABOVE THE SINK
cvt_y = trunk_top + 1.1
cvt, cvt_top = mim(CVT_SIDE, vt_line[1] + 3.0 - CVT_SIDE, cvt_y)
box("TopMetal1", vt_line[0], vt_pad[1], vt_line[1], cvt_top[1] + 2.0)
# CVT's plate to the array's VSSC strap, above the trunk
stack(-v_strap - 0.5, cvt[1] + 0.2, -v_strap + 0.5, ring_ys[-1] + 0.25, "Metal1", "Metal5")
box("Metal5", cvt[2] - 0.1, cvt[1] + 0.2, -v_strap + 0.5, ring_ys[-1] + 0.25)

drawing.write(OUTPUT)
