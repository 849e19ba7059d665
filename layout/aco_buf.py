import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import Drawing  # noqa: E402

# SIZES
CELLS = 10                      # npn13G2 cells in one row: five Nx=2 devices
PITCH = 5.8                     # cells abut so that neighbours share one substrate ring
RING_X, RING_Y = 3.15, (-3.13, 3.58)
RING_WIDTH = 0.5
CIN_SIDE = 16.0
CBYP_SIDE = 40.0
CCAS_SIDE = 32.0
COUT_W, COUT_L = 20.0, 60.0
CDEC_SIDE = 58.0
RE1_W, RE1_L = 20.0, 1.655
RE2_W, RE2_L = 20.0, 0.885
RL_W, RL_L = 15.0, 6.66
RB_W, RB_L = 1.0, 3.6
CASCODE_W, CASCODE_L, CASCODE_FINGERS = 440.0, 0.45, 44
PLATE_GAP = 0.8                 # between Metal5 plates of different nets (M5.f is 0.6)
MIM_MARGIN = 0.6                # Metal5 plate beyond the MIM in the kit cell
HALF_GAP = 0.8                  # between the cascode's source and drain sheets

OUTPUT = globals().get("output", "build/gds/aco_buf.gds")

drawing = Drawing("aco_buf")
layout = drawing.layout
box, cuts, stack, label, place = drawing.box, drawing.cuts, drawing.stack, drawing.label, drawing.place
rppd = drawing.rppd
npn = drawing.kit_cell("npn13G2")
thick_oxide = layout.layer(44, 0)


def mim(side_x, side_y, left, bottom):
    """A cap_cmim with its lower left MIM corner at (left, bottom); returns its Metal5 plate and
    the TopMetal1 of its top plate, whose inset the PCell varies with the size."""
    cell = layout.create_cell("cmim", "SG13_dev", {"w": f"{side_x}u", "l": f"{side_y}u"})
    place(cell, left, bottom)
    top = cell.dbbox_per_layer(drawing.index["TopMetal1"]).moved(left, bottom)
    plate = (left - MIM_MARGIN, bottom - MIM_MARGIN, left + side_x + MIM_MARGIN, bottom + side_y + MIM_MARGIN)
    return plate, (top.left, top.bottom, top.right, top.top)


def resistor(width, length, left, bottom):
    """An rppd along y; returns its lower and upper contact strips."""
    place(rppd(width, length), left, bottom)
    return ((left + 0.02, bottom - 0.43, left + width - 0.02, bottom - 0.13),
            (left + 0.02, bottom + length + 0.13, left + width - 0.02, bottom + length + 0.43))


# HBT ROW
xs = [(i - (CELLS - 1) / 2) * PITCH for i in range(CELLS)]
for x in xs:
    place(npn, x, 0)
ring_left, ring_right = xs[0] - RING_X, xs[-1] + RING_X

# substrate ring: contacts along both long edges and the right end, which no base wire crosses
ring_bottom = (RING_Y[0], RING_Y[0] + RING_WIDTH)
ring_top = (RING_Y[1] - RING_WIDTH, RING_Y[1])
for y1, y2 in (ring_bottom, ring_top):
    box("Metal1", ring_left, y1, ring_right, y2)
    cuts("Cont", ring_left, y1, ring_right, y2)
box("Metal1", ring_right - RING_WIDTH, ring_bottom[0], ring_right, ring_top[1])
cuts("Cont", ring_right - RING_WIDTH, ring_bottom[1], ring_right, ring_top[0])

# collectors: a Metal1 row over the cells' collector bars, Metal2 sheet up to the cascode
collector_x = (ring_left + 0.85, ring_right - 0.85)
box("Metal1", collector_x[0], 1.01, collector_x[1], 2.2)
cuts("Via1", collector_x[0], 1.3, collector_x[1], 2.2)

# bases: a tap below each cell, joined by a Metal1 and Metal2 row that leaves on the left
base_y = (-2.3, -1.5)
b_stack = (ring_left - 4.35, -2.9, ring_left - 2.35, -0.9)
for x in xs:
    box("Metal1", x - 0.4, base_y[0], x + 0.4, -1.01)
for metal in ("Metal1", "Metal2"):
    box(metal, b_stack[0], base_y[0], xs[-1] + 0.4, base_y[1])
cuts("Via1", b_stack[2], base_y[0], xs[-1] + 0.4, base_y[1])
stack(*b_stack, "Metal1", "Metal5")

# emitters: each cell's own Metal3 column down to one bus over RE1, equal for every cell
bus_y = (-6.6, -3.6)
for x in xs:
    cuts("Via2", x - 0.7, -0.6, x + 0.7, 0.6)
    box("Metal3", x - 0.7, bus_y[0], x + 0.7, 0.6)
box("Metal3", collector_x[0], bus_y[0], collector_x[1], bus_y[1])

# EMITTER NETWORK, BELOW
re1_y = -9.0
re2_y = re1_y - 2.4 - RE2_L
e2_low, e_end = resistor(RE1_W, RE1_L, -RE1_W / 2, re1_y)
vss_end, e2_high = resistor(RE2_W, RE2_L, -RE2_W / 2, re2_y)
stack(e_end[0], e_end[1], e_end[2], bus_y[1], "Metal1", "Metal3")
stack(e2_high[0], e2_high[1], e2_low[2], e2_low[3], "Metal1", "TopMetal1")

cbyp_top = vss_end[1] - 1.485             # CBYP's plate meets the VSS strap
stack(vss_end[0], cbyp_top, vss_end[2], vss_end[3], "Metal1", "Metal5")
cbyp, _ = mim(CBYP_SIDE, CBYP_SIDE, -CBYP_SIDE / 2, cbyp_top - MIM_MARGIN - CBYP_SIDE)
# E2 on TopMetal1 over RE2 into the bypass cap's top plate
box("TopMetal1", e2_high[0], cbyp_top - 3.0, e2_high[2], e2_low[3])

# the ring's VSS down both ends to CBYP's plate
for side in (-1, 1):
    outer = side * ring_right
    inner = outer - side * 1.0
    box("Metal1", min(outer, inner), cbyp_top - 1.3, max(outer, inner), ring_bottom[1])
    stack(min(outer, inner), cbyp_top - 1.3, max(outer, inner), cbyp_top + 0.7, "Metal1", "Metal5")
    box("Metal5", min(outer, side * cbyp[2]), cbyp_top - 1.3, max(outer, side * cbyp[2]), cbyp_top)

# DECOUPLING, BOTTOM
# both plates merge with CBYP's into one VSS sheet under the emitter network
cdec_top = cbyp[1] - MIM_MARGIN
cdec1, cdec1_top = mim(CDEC_SIDE, CDEC_SIDE, -CDEC_SIDE - 0.6, cdec_top - CDEC_SIDE)
cdec2, cdec2_top = mim(CDEC_SIDE, CDEC_SIDE, 0.6, cdec_top - CDEC_SIDE)
# the top plates joined over their whole height: a shorter strip leaves two notches (TM1.b)
box("TopMetal1", cdec1_top[2] - 1.0, cdec1_top[1], cdec2_top[0] + 1.0, cdec1_top[3])
label("Metal5", "VSS", -CDEC_SIDE / 2, cdec_top - CDEC_SIDE / 2)

# CASCODE, ABOVE
cascode = layout.create_cell("nmosHV", "SG13_dev", {"w": f"{CASCODE_W}u", "l": f"{CASCODE_L}u",
                                                    "ng": str(CASCODE_FINGERS)})
active = cascode.dbbox_per_layer(drawing.index["Activ"])
nx = -active.width() / 2
ny = RING_Y[1] + 2.42
place(cascode, nx, ny)
n_right, n_top = nx + active.width(), ny + active.height()
middle = ny + active.height() / 2
source_y = (ny, middle - HALF_GAP / 2)
drain_y = (middle + HALF_GAP / 2, n_top)

# sources even and drains odd, each strip widened for Via1 over its own half only
strips = sorted((shape.dbox.moved(nx, ny) for shape in cascode.shapes(drawing.index["Metal1"]).each()),
                key=lambda b: b.left)
for k, strip in enumerate(strips):
    y1, y2 = source_y if k % 2 == 0 else drain_y
    x = strip.center().x
    box("Metal1", x - 0.145, y1, x + 0.145, y2)
    cuts("Via1", x - 0.145, y1, x + 0.145, y2)
box("Metal2", collector_x[0], 1.3, collector_x[1], ny)
box("Metal2", nx, ny, n_right, source_y[1])
box("Metal2", nx, drain_y[0], n_right, n_top)

# gate bar along the top, under the drain sheet, out to the left for VCAS
gates = [shape.dbox.moved(nx, ny) for shape in cascode.shapes(drawing.index["GatPoly"]).each()]
g_left, g_right = min(g.left for g in gates), max(g.right for g in gates)
box("GatPoly", g_left, n_top + 0.18, g_right, n_top + 0.98)
cuts("Cont", g_left, n_top + 0.28, g_right, n_top + 0.88)
vcas = (nx - 2.5, n_top - 0.4, nx - 0.5, n_top + 1.6)
box("Metal1", vcas[0], n_top + 0.28, g_right, n_top + 0.98)
stack(*vcas, "Metal1", "TopMetal1")
# the bar's poly leaves the PCell's thick-oxide marker: the marker is widened over it
drawing.top.shapes(thick_oxide).insert(pya.DBox(nx - 0.27, ny - 0.52, n_right + 0.27, n_top + 1.5))

# LOAD AND OUTPUT CAP
rl_y = n_top + 4.5
d_end, vdd_end = resistor(RL_W, RL_L, -RL_W / 2, rl_y)
neck = (-RL_W / 2, n_top, RL_W / 2 + 6.5, d_end[3])
box("Metal2", *neck)
box("Metal1", d_end[0], d_end[1] - 1.6, d_end[2], d_end[3])
cuts("Via1", d_end[0], d_end[1] - 1.6, d_end[2], d_end[3])
d_tap = (neck[2] - 5.0, n_top + 1.3, neck[2], neck[3])
stack(*d_tap, "Metal2", "TopMetal1")

cout_x = ring_right + 3.75
cout, _ = mim(COUT_W, COUT_L, cout_x, d_end[3] + 8.0 - COUT_L)
box("TopMetal1", d_tap[0], d_tap[1], cout_x + 1.5, d_tap[3])
label("Metal5", "OUT", cout_x + COUT_W / 2, cout[1] + 2.0)

# VDD: RL's far end up, over the top and down the left edge to the decaps' top plates
vdd_strap = (vdd_end[0], vdd_end[1], vdd_end[2], vdd_end[3] + 1.41)
stack(*vdd_strap, "Metal1", "TopMetal1")

# VCAS, LEFT OF THE CASCODE
ccas, ccas_top = mim(CCAS_SIDE, CCAS_SIDE, vcas[0] - PLATE_GAP - MIM_MARGIN - CCAS_SIDE, RING_Y[1] + 1.4)
box("TopMetal1", ccas[2] - 1.5, vcas[1], vcas[2], vcas[3])
label("TopMetal1", "VCAS", (ccas[0] + ccas[2]) / 2, (ccas[1] + ccas[3]) / 2)

# VSS on Metal5 down the left edge, VDD on TopMetal1 above it
box("Metal5", cdec1[0], cdec1[3], ccas[0], ccas[3])
vdd_top = ccas_top[3] + 1.64 + 0.4       # TM1.b
box("TopMetal1", vdd_strap[0], vdd_strap[1], vdd_strap[2], vdd_top + 3.0)
box("TopMetal1", cdec1[0] - 2.8, vdd_top, vdd_strap[2], vdd_top + 3.0)
box("TopMetal1", cdec1[0] - 2.8, cdec_top - 20.0, cdec1[0] + 2.0, vdd_top + 3.0)
label("TopMetal1", "VDD", cdec1[0] - 0.8, 0)

# INPUT CAP AND BIAS FEED, LEFT OF THE ROW
# IN is CIN's top plate alone: the core's collector sees no other wiring of the buffer
cin, _ = mim(CIN_SIDE, CIN_SIDE, b_stack[2] - MIM_MARGIN - CIN_SIDE, ccas[1] - PLATE_GAP - MIM_MARGIN - CIN_SIDE)
label("TopMetal1", "IN", (cin[0] + cin[2]) / 2, (cin[1] + cin[3]) / 2)

rb_x = (cin[0] + cin[2]) / 2
rb_pad = (rb_x - 1.0, cin[1] - 2.0, rb_x + 1.0, cin[1])
vbuf_end, _ = resistor(RB_W, RB_L, rb_x - RB_W / 2, rb_pad[1] + 0.13 - RB_L)
stack(*rb_pad, "Metal1", "Metal5")
vbuf = (vbuf_end[0], vbuf_end[1] - 1.0, vbuf_end[2], vbuf_end[3])
for metal in ("Metal1", "Metal2"):
    box(metal, *vbuf)
cuts("Via1", *vbuf_end)
label("Metal2", "VBUF", rb_x, vbuf[1] + 0.5)

drawing.write(OUTPUT)
