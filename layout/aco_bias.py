import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import Drawing  # noqa: E402

# PTAT ARRAY
# QA in every fifth column from the third, QB in the rest: each row is symmetric about the
# middle, so the two devices share one centroid. A ring of dummy cells surrounds the array.
COLUMNS, ROWS = 20, 8
QA_COLUMNS = (2, 7, 12, 17)
PITCH_X, PITCH_Y = 5.8, 6.21
RING_X, RING_Y = (-3.15, 3.15), (-3.13, 3.58)   # ring outer edge in the kit cell
RING_WIDTH = 0.5
STRAP = 1.5                     # VSS straps beside the array, Metal1 and Metal2

# bottom rails and buses, below the array
RAIL = (0.0, 2.0)               # VSS, Metal1 to Metal3
EC_BUS = (3.0, 4.2)             # QB emitters, Metal5
ER_BUS = (5.0, 6.2)             # QA emitters, Metal4
BASE_BUS = (7.0, 7.8)           # VBS, Metal2

# R0 AND R1
# unit segments 3 um wide: R0 two of 23.9 um, R1 five of 24.1 um, in series
SEGMENT_W = 3.0
SEGMENTS = ["D", "R1", "R1", "R0", "R1", "R0", "R1", "R1", "D"]
SEGMENT_L = {"R0": 23.9, "R1": 24.1, "D": 24.0}
SEGMENT_GAP = 1.2
SEGMENT_BOTTOM = 11.0

# RHE, RHC, RD1 AND RD2
# RHC is 1.335 um wide: the schematic's 1.333 um is off the 5 nm grid
RH_PITCH = 2.4
RHE = (1.0, 3.0)
RHC = (1.335, 1.6)
RH_BOTTOM = 42.0
RH_ROW_GAP = 2.4
RD = [("D", 24.0), ("RD1", 23.3), ("RD2", 24.0), ("D", 24.0)]
RD_W, RD_PITCH = 1.0, 2.2
RD_BOTTOM = 42.0

# single resistors, beside the rest of the bottom region: name, width, length, top net, bottom net
SINGLES = [("RG0", 0.5, 58.0, "EG", "VSS"), ("RBL", 0.5, 56.0, "VB", "VSS"),
           ("RRB", 2.0, 30.08, "ER2", "VSS"), ("RG", 0.5, 28.0, "GN", "VSS"),
           ("RBL2", 0.5, 28.34, "VBUF", "VSS"), ("RV", 0.5, 19.2, "VCAS", "VN")]
SINGLE_GAP = 2.1
SINGLE_BOTTOM = 4.0

# MOS ROWS
# name, width, length, fingers, gate, drain, source; the drain is on the channel side
NMOS = [("MCA", 80, 0.5, 8, "VGC", "XA", "CR"), ("MCB", 5, 0.5, 1, "VGC", "XB", "CC"),
        ("MG", 5, 0.5, 1, "VGC", "VGC", "G2"), ("MC2", 20, 0.5, 4, "VGC", "X2", "CR2"),
        ("MH2", 20, 0.5, 4, "X2", "VDD", "VBUF"), ("MH", 60, 0.5, 6, "GN", "VDD", "VB"),
        ("HBT", None, None, None, None, None, None),        # QG, QD and QRB stand here
        ("MIN", 20, 2, 2, "IREF", "IREF", "VSS"), ("MINC", 10, 2, 1, "IREF", "PI", "SNC"),
        ("MINS", 10, 0.5, 2, "EN", "SNC", "VSS"), ("MNV", 9, 0.45, 3, "VN", "VN", "VSS"),
        ("MSS", 0.5, 10, 1, "EN", "SU", "VSS"), ("MI2", 1, 0.5, 1, "EN", "ENB", "VSS"),
        ("MOB", 2, 0.5, 1, "ENB", "VB", "VSS"), ("MOB2", 1, 0.5, 1, "ENB", "VBUF", "VSS"),
        ("MOX2", 2, 0.5, 1, "ENB", "X2", "VSS"), ("MOC", 2, 0.5, 1, "ENB", "VCAS", "VSS"),
        ("MOI", 1, 0.5, 1, "ENB", "IBL", "VSS"), ("MOR", 2, 0.5, 1, "ENB", "VREF", "VSS")]
# QG twice, QD twice, QRB: collector, base, emitter
SMALL_HBTS = [("G2", "G2", "EG"), ("G2", "G2", "EG"), ("DD", "DD", "VSS"), ("DD", "DD", "VSS"),
              ("CR2", "VBUF", "ER2")]
PMOS = [("MPSU", 40, 2, 2, "XA", "SU", "SU2"), ("PA", 160, 2, 8, "XA", "XA", "SA"),
        ("PB", 10, 2, 1, "XA", "XB", "SB"), ("MPR", 40, 2, 2, "XA", "VREF", "SR"),
        ("MP2", 80, 0.5, 8, "XB", "GN", "VDD"),
        ("MPD", 20, 1, 5, "PI", "DD", "VDD"), ("MPB", 40, 1, 10, "PI", "X2", "VDD"),
        ("MPL", 8, 1, 2, "PI", "IBL", "VDD"), ("MPI", 20, 1, 5, "PI", "PI", "VDD"),
        ("MPG", 8, 1, 2, "PI", "VGC", "VDD"), ("MPV", 60, 1, 15, "PI", "VCAS", "VDD"),
        ("MOA", 2, 0.5, 1, "EN", "XA", "VDD"), ("MOH", 2, 0.5, 1, "EN", "XB", "VDD"),
        ("MOP", 2, 0.5, 1, "EN", "PI", "VDD"), ("MSE", 1, 0.5, 1, "EN", "SU", "VDD"),
        ("MI1", 2, 0.5, 1, "EN", "ENB", "VDD"),
        ("MS", 1, 2, 1, "SU", "VSS", "XB"), ("MS2", 2, 1, 1, "SU", "VSS", "XA")]
DEVICE_GAP = 2.0
NMOS_START = 1.5                # offset from the PMOS row, so that no two pins of the rows meet
TIED_FINGER = 12               # PMOS fingers longer than this get a well tie beside them (LU.a: 20 um)
HBT_GAP = 3.0

# source degeneration above the PTAT PMOS, each over its own device, 1 um dummies at the ends
DEGENERATION = {"MPSU": ("RSU", 4.0), "PA": ("RSA", 16.0), "PB": ("RSB", 1.0), "MPR": ("RSR", 4.0)}
DEGENERATION_L = 45.0

# CAPACITORS
# name, side, top plate, bottom plate
CAPS = [("CX2", 36.0, "X2", "VSS"), ("CREF", 16.3, "VREF", "VSS"), ("CCX", 8.2, "XB", "VB")]
CAP_GAP = 3.0
MIM_MARGIN = 0.6

# CHANNELS
# one Metal3 track a net, stubs on Metal2 (Metal4 from the caps), links between channels on Metal4
TRACK_PITCH = 1.2
TRACK_W = 0.6
WIDE = {"VDD": 2, "VSS": 2}
STUB_W = 0.5
LINK_W = 0.6
CHANNEL_B = ["CR", "CC", "G2", "CR2", "VBUF", "EG", "ER2", "DD", "VB", "SNC", "GN", "VCAS", "VN",
             "VREF", "VSS"]
CHANNEL_A = ["VDD", "EN", "VN", "VGC", "XA", "GN", "XB", "X2", "VB", "VBUF", "IREF", "SNC", "PI", "ENB",
             "SU", "VCAS", "IBL", "VREF", "DD", "VSS"]
CHANNEL_T = ["VDD", "SU2", "SA", "SB", "SR", "VSS", "X2", "VREF", "XB", "VB"]
LINK_SHIFT = {"VBUF": -1.0}     # nudges of a link's x, where two would meet
PORT_CHANNEL = {"VDD": "T", "VSS": "B", "EN": "A", "IREF": "A", "VB": "B", "VBUF": "B",
                "VCAS": "A", "VREF": "B", "IBL": "A"}

OUTPUT = globals().get("output", "build/gds/aco_bias.gds")

drawing = Drawing("aco_bias")
layout, index = drawing.layout, drawing.index
box, cuts, stack, label, place = drawing.box, drawing.cuts, drawing.stack, drawing.label, drawing.place
npn = drawing.kit_cell("npn13G2")
index["NWell"] = layout.layer(31, 0)
index["ThickGateOx"] = layout.layer(44, 0)
pins = []                       # channel, net, x, y, layer: a stub from (x, y) to the net's track


def pin(channel, net, x, y, layer="Metal2"):
    pins.append((channel, net, round(x, 3), round(y, 3), layer))


def sorted_box(x1, y1, x2, y2):
    return min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)


def ntap(x1, y1, x2, y2):
    cell = layout.create_cell("ntap1", "SG13_dev", {"w": f"{x2 - x1:.2f}u", "l": f"{y2 - y1:.2f}u"})
    place(cell, x1, y1)
    box("Metal1", x1 + 0.08, y1 + 0.18, x2 - 0.08, y2 - 0.18)


def mos(kind, width, length, fingers, left, edge, up, source_out=False):
    """A thick-oxide MOS PCell with vertical fingers. The source strips join in a Metal1 bar on
    the row's edge, the drain strips in a Metal2 bar beyond the gate bar on the channel side.
    up: the edge is above the device. source_out: the source is brought to the channel side
    too. Returns the pin points and the right end."""
    cell = layout.create_cell(kind, "SG13_dev", {"w": f"{width}u", "l": f"{length}u", "ng": str(fingers)})
    finger = width / fingers
    sign = 1 if up else -1
    place(cell, left, edge - finger if up else edge)

    def rect(layer, u1, v1, u2, v2):
        corners = sorted_box(left + u1, edge - sign * v1, left + u2, edge - sign * v2)
        box(layer, *corners)
        return corners

    strips = sorted((s.dbox.left + s.dbox.right) / 2 for s in cell.shapes(index["Metal1"]).each())
    gates = [s.dbox for s in cell.shapes(index["GatPoly"]).each()]
    gate_right = max(g.right for g in gates)
    right = cell.dbbox_per_layer(index["Activ"]).right
    sources, drains = strips[0::2], strips[1::2]

    # drains: widened for Via1, Metal2 down to the drain bar
    for c in drains:
        cuts("Via1", *rect("Metal1", c - 0.145, 0, c + 0.145, finger))
        rect("Metal2", c - 0.145, 0, c + 0.145, finger + 1.9)
    rect("Metal2", drains[0] - 0.145, finger + 1.3, drains[-1] + 0.145, finger + 1.9)

    # sources: Metal1 bar on the edge side
    for c in sources:
        rect("Metal1", c - 0.08, -0.3, c + 0.08, 0)
    middle = (sources[0] + sources[-1]) / 2
    bar = (min(sources[0] - 0.08, middle - 0.4), max(sources[-1] + 0.08, middle + 0.4))
    if source_out:
        bar = (bar[0], right + 1.1)
        cuts("Via1", *rect("Metal2", right + 0.3, -1.0, right + 1.1, -0.3))
        rect("Metal2", right + 0.45, -1.0, right + 0.95, finger + 1.9)
    else:
        cuts("Via1", *rect("Metal2", middle - 0.4, -1.0, middle + 0.4, -0.3))
    rect("Metal1", bar[0], -1.0, bar[1], -0.3)

    # gate bar: poly joins the finger ends, pad on its left end
    rect("GatPoly", -1.4, finger + 0.18, gate_right, finger + 1.0)
    cuts("Cont", *rect("Metal1", -1.4, finger + 0.26, gate_right, finger + 1.0))
    cuts("Via1", *rect("Metal2", -1.4, finger + 0.26, -0.6, finger + 1.0))

    far = edge - sign * (finger + 1.9)
    points = {"G": (left - 1.0, edge - sign * (finger + 1.0)),
              "D": (left + (drains[0] + drains[-1]) / 2, far),
              "S": (left + right + 0.7, far) if source_out else (left + middle, edge + sign * 1.0)}
    return points, left + right + (1.1 if source_out else 0)


def resistor(width, length, left, bottom):
    """A vertical rppd; returns its bottom and top contact pads."""
    drawing.place(drawing.rppd(width, length), left, bottom)
    return ((left + 0.02, bottom - 0.43, left + width - 0.02, bottom - 0.13),
            (left + 0.02, bottom + length + 0.13, left + width - 0.02, bottom + length + 0.43))


def hbt_taps(x, y):
    """Base pad left, collector pad right, both with Via1 to Metal2, and Via2 on the emitter."""
    box("Metal1", x - 2.0, y - 1.26, x - 0.965, y - 1.02)
    cuts("Via1", x - 2.0, y - 1.6, x - 1.2, y - 1.02)
    box("Metal1", x - 2.0, y - 1.6, x - 1.2, y - 1.02)
    box("Metal2", x - 2.0, y - 1.6, x - 1.2, y - 1.02)
    box("Metal1", x + 0.9, y + 1.01, x + 2.0, y + 1.25)
    box("Metal1", x + 1.2, y + 1.01, x + 2.0, y + 1.6)
    box("Metal2", x + 1.2, y + 1.01, x + 2.0, y + 1.6)
    cuts("Via1", x + 1.2, y + 1.01, x + 2.0, y + 1.6)


def ring_contacts(x1, x2, y):
    box("Metal1", x1, y - RING_WIDTH / 2, x2, y + RING_WIDTH / 2)
    cuts("Cont", x1, y - RING_WIDTH / 2, x2, y + RING_WIDTH / 2)


# PTAT ARRAY
x0 = STRAP + 0.5 - RING_X[0]
y0 = BASE_BUS[1] + 0.8 - RING_Y[0]
xs = [x0 + i * PITCH_X for i in range(COLUMNS + 2)]
ys = [round(y0 + j * PITCH_Y, 3) for j in range(ROWS + 2)]
array_top = ys[-1] + RING_Y[1]
array_right = xs[-1] + RING_X[1]
right_strap = (array_right + 0.5, array_right + 0.5 + STRAP)
for x in xs:
    for y in ys:
        place(npn, x, y)

for i, x in enumerate(xs):
    for j, y in enumerate(ys):
        if 0 < i <= COLUMNS and 0 < j <= ROWS:
            hbt_taps(x, y)
            cuts("Via2", x - 0.45, y - 0.6, x + 0.45, y + 0.6)
        else:
            # dummy: emitter, base and collector on the ring's VSS
            box("Metal1", x - 0.35, y + RING_Y[0] + RING_WIDTH / 2, x + 0.35, y + RING_Y[1] - RING_WIDTH / 2)

ring_ys = [y + RING_Y[0] + RING_WIDTH / 2 for y in ys] + [array_top - RING_WIDTH / 2]
for y in ring_ys:
    ring_contacts(xs[0] + RING_X[0], array_right, y)
    box("Metal1", 0, y - RING_WIDTH / 2, right_strap[1], y + RING_WIDTH / 2)
for x1, x2 in ((0, STRAP), right_strap):
    box("Metal1", x1, RAIL[0], x2, RAIL[1])
    box("Metal2", x1, RAIL[0], x2, RAIL[1])
    stack(x1, RAIL[1], x2, array_top, "Metal1", "Metal2")
    pin("B", "VSS", (x1 + x2) / 2, array_top)

# columns: collectors up to the channel, bases down to their bus, emitters down to theirs
for k in range(COLUMNS):
    x = xs[k + 1]
    qa = k in QA_COLUMNS
    box("Metal2", x + 1.2, ys[1] + 1.01, x + 2.0, array_top)
    pin("B", "CR" if qa else "CC", x + 1.6, array_top)
    box("Metal2", x - 2.0, BASE_BUS[0], x - 1.2, ys[ROWS] - 1.02)
    if qa:
        box("Metal3", x - 0.45, ER_BUS[0], x + 0.45, ys[ROWS] + 0.6)
        cuts("Via3", x - 0.45, ER_BUS[0], x + 0.45, ER_BUS[1])
    else:
        box("Metal3", x - 0.45, EC_BUS[0], x + 0.45, ys[ROWS] + 0.6)
        stack(x - 0.45, EC_BUS[0], x + 0.45, EC_BUS[1], "Metal3", "Metal5")
box("Metal2", xs[1] - 2.0, BASE_BUS[0], xs[COLUMNS] - 1.2, BASE_BUS[1])
label("Metal2", "VBS", xs[1] - 1.6, (BASE_BUS[0] + BASE_BUS[1]) / 2)

# R0 AND R1
# R1 runs from EC at the first unit's top through five units to ER at the last one's bottom,
# R0 from ER at its first unit's bottom over the top to VSS. The links that pass over another
# unit's pad are lifted: R1's on Metal2 beside the pads, R0's on Metal3.
segment_x = [right_strap[1] + 3.0 + k * (SEGMENT_W + SEGMENT_GAP) for k in range(len(SEGMENTS))]
ends = [resistor(SEGMENT_W, SEGMENT_L[name], x, SEGMENT_BOTTOM) for name, x in zip(SEGMENTS, segment_x)]
units = {name: [k for k, n in enumerate(SEGMENTS) if n == name] for name in ("R0", "R1")}
r1, r0 = units["R1"], units["R0"]
for k in range(len(SEGMENTS)):
    for pad in ends[k]:
        box("Metal1", *pad)


def lifted(a, b, side, layer, offset):
    """Join two pads over the units between them on layer, offset away from the body."""
    pads = [ends[a][side], ends[b][side]]
    y = pads[0][3] + offset if side == 1 else pads[0][1] - offset
    for pad in pads:
        x = (pad[0] + pad[2]) / 2
        stack(x - 0.5, pad[1], x + 0.5, pad[3], "Metal1", layer)
        box(layer, x - 0.3, min(y, pad[1]), x + 0.3, max(y, pad[3]))
    xa, xb = (pads[0][0] + pads[0][2]) / 2, (pads[1][0] + pads[1][2]) / 2
    box(layer, xa - 0.3, y - 0.3, xb + 0.3, y + 0.3)


def adjacent(a, b, side):
    pa, pb = ends[a][side], ends[b][side]
    box("Metal1", pa[0], pa[1], pb[2], pa[3])


links = [(r1[0], r1[1], 0), (r1[1], r1[2], 1), (r1[2], r1[3], 0), (r1[3], r1[4], 1)]
for a, b, side in links:
    if b == a + 1:
        adjacent(a, b, side)
    else:
        lifted(a, b, side, "Metal2", 0.9)
lifted(r0[0], r0[1], 1, "Metal3", 0.2)

# ER at the bottom of R1's last unit and R0's first, EC over the left dummy to R1's first top
for k in (r1[-1], r0[0]):
    pad = ends[k][0]
    x = (pad[0] + pad[2]) / 2
    stack(x - 1.0, pad[1], x + 1.0, pad[3], "Metal1", "Metal4")
    box("Metal4", x - 1.0, ER_BUS[0], x + 1.0, pad[3])
box("Metal4", xs[1] - 0.45, ER_BUS[0], (ends[r1[-1]][0][0] + ends[r1[-1]][0][2]) / 2 + 1.0, ER_BUS[1])
ec_x = segment_x[0] + SEGMENT_W / 2
top = ends[r1[0]][1]
box("Metal5", xs[1] - 0.45, EC_BUS[0], ec_x + 1.0, EC_BUS[1])
box("Metal5", ec_x - 1.0, EC_BUS[0], ec_x + 1.0, top[3] + 1.5)
box("Metal5", ec_x - 1.0, top[3] + 0.5, (top[0] + top[2]) / 2 + 1.0, top[3] + 1.5)
stack((top[0] + top[2]) / 2 - 1.0, top[1], (top[0] + top[2]) / 2 + 1.0, top[3], "Metal1", "Metal5")
box("Metal5", (top[0] + top[2]) / 2 - 1.0, top[1], (top[0] + top[2]) / 2 + 1.0, top[3] + 1.5)

# VSS: R0's last bottom down on Metal3, the dummies' pads joined outside them and down on Metal1
pad = ends[r0[1]][0]
x = (pad[0] + pad[2]) / 2
stack(x - 0.5, pad[1], x + 0.5, pad[3], "Metal1", "Metal3")
box("Metal3", x - 0.5, RAIL[0], x + 0.5, pad[3])
for k, outside in ((0, -1), (len(SEGMENTS) - 1, 1)):
    bottom, top = ends[k]
    edge = bottom[0] - 0.6 if outside < 0 else bottom[2] + 0.6
    box("Metal1", min(edge, edge + outside * 0.6), RAIL[0], max(edge, edge + outside * 0.6), top[3])
    box("Metal1", min(bottom[0], edge), bottom[1], max(bottom[2], edge), bottom[3])
    box("Metal1", min(top[0], edge), top[1], max(top[2], edge), top[3])
segments_right = segment_x[-1] + SEGMENT_W

# RHE AND RHC
# RHE in the lower row from VREF at the right end, RHC in the upper row back to M at its right end
rh_left = segment_x[0]
rhe_bottom = RH_BOTTOM
rhc_bottom = RH_BOTTOM + RHE[1] + RH_ROW_GAP
rhe = [resistor(RHE[0], RHE[1], rh_left + k * RH_PITCH, rhe_bottom) for k in range(10)]
rhc = [resistor(RHC[0], RHC[1], rh_left + k * RH_PITCH, rhc_bottom) for k in range(10)]
for row in (rhe, rhc):
    for pads in row:
        for pad in pads:
            box("Metal1", *pad)


def chain(row, order, side):
    """Join the units in order, alternating ends, entering the first on the given side; returns
    the side where the last one leaves."""
    for a, b in zip(order, order[1:]):
        side = 1 - side
        pa, pb = row[a][side], row[b][side]
        box("Metal1", min(pa[0], pb[0]), pa[1], max(pa[2], pb[2]), pa[3])
    return 1 - side


def tie(row, dummy, unit, side):
    """A dummy's pads joined on its outer side and to a unit's pad: it is shorted."""
    bottom, top = row[dummy]
    outer = bottom[0] - 0.5 if dummy < unit else bottom[2] + 0.5
    box("Metal1", min(outer, outer + (-0.3 if dummy < unit else 0.3)), bottom[1],
        max(outer, outer + (-0.3 if dummy < unit else 0.3)), top[3])
    for pad in (bottom, top):
        box("Metal1", min(pad[0], outer), pad[1], max(pad[2], outer), pad[3])
    target = row[unit][side]
    near = row[dummy][side]
    box("Metal1", min(near[0], target[0]), target[1], max(near[2], target[2]), target[3])


h8_side = chain(rhe, list(range(8, 0, -1)), 1)      # VREF on top of unit 8
end_side = chain(rhc, list(range(1, 9)), 0)          # H8 at the bottom of unit 1
assert h8_side == 1 and end_side == 0
# H8 from RHE's first unit's top to RHC's, straight up
box("Metal1", rhe[1][1][0], rhe[1][1][1], rhe[1][1][2], rhc[1][0][3])
tie(rhe, 0, 1, 1)
tie(rhe, 9, 8, 1)
tie(rhc, 0, 1, 0)
tie(rhc, 9, 8, 0)

# RD1 AND RD2
# M along the bottom of all four, DD on RD1's top, VSS on RD2's top
rd_left = rh_left + 10 * RH_PITCH + 1.0
rd = [resistor(RD_W, length, rd_left + k * RD_PITCH, RD_BOTTOM) for k, (_, length) in enumerate(RD)]
for pads in rd:
    for pad in pads:
        box("Metal1", *pad)
box("Metal1", rd[0][0][0], rd[0][0][1], rd[-1][0][2], rd[0][0][3])
tie(rd, 0, 1, 0)
tie(rd, 3, 2, 0)

# M from RHC's last unit on Metal3, along the gap between the rows and down over RD's dummy
m_pad = rhc[8][0]
m_y = (rhe_bottom + RHE[1] + 0.43 + rhc_bottom - 0.43) / 2
rd_pad = rd[0][0]
stack(m_pad[0], m_pad[1], m_pad[2], m_pad[3], "Metal1", "Metal3")
box("Metal3", m_pad[0], m_y - 0.3, m_pad[2], m_pad[3])
box("Metal3", m_pad[0], m_y - 0.3, rd_pad[2], m_y + 0.3)
box("Metal3", rd_pad[0], rd_pad[1], rd_pad[2], m_y + 0.3)
stack(*rd_pad, "Metal1", "Metal3")

# risers to the channel: VREF from RHE's top right, DD and VSS from RD's tops
vref_pad = rhe[9][1]
vref_x = rd_left - 0.6
stack(vref_pad[0], vref_pad[1], vref_pad[2], vref_pad[3], "Metal1", "Metal2")
box("Metal2", vref_pad[0], vref_pad[1], vref_x + 0.25, vref_pad[3])
pin("B", "VREF", vref_x, vref_pad[1])
for k, net in ((1, "DD"), (2, "VSS")):
    pad = rd[k][1]
    x = (pad[0] + pad[2]) / 2
    stack(pad[0], pad[1], pad[2], pad[3], "Metal1", "Metal2")
    pin("B", net, x, pad[1])
region_right = rd[-1][1][2] + 1.5

# SINGLE RESISTORS
left = max(region_right, segments_right + 1.5)
for name, width, length, top_net, bottom_net in SINGLES:
    bottom, top = resistor(width, length, left, SINGLE_BOTTOM)
    x = left + width / 2
    for pad in (bottom, top):
        stack(pad[0], pad[1], pad[2], pad[3], "Metal1", "Metal2")
    pin("B", top_net, x, top[1])
    if bottom_net == "VSS":
        box("Metal2", x - 0.25, RAIL[0], x + 0.25, bottom[3])
    else:
        # VN turns up beside its resistor
        box("Metal2", x - 0.25, bottom[1] - 0.8, left + width + 1.0, bottom[3])
        pin("B", bottom_net, left + width + 0.75, bottom[1] - 0.8)
    left += width + SINGLE_GAP
bottom_right = left
stack(0, RAIL[0], bottom_right, RAIL[1], "Metal1", "Metal3")
bottom_top = array_top

# NMOS ROW
channel_b_height = TRACK_PITCH * sum(WIDE.get(net, 1) for net in CHANNEL_B)
channel_b = bottom_top + 1.2
n_edge = channel_b + channel_b_height + 1.2 + 3.2
n_finger = max(w / ng for _, w, _, ng, *_ in [d for d in NMOS if d[1]])
x = NMOS_START
n_groups = [[x, None]]
for name, width, length, fingers, gate, drain, source in NMOS:
    if name == "HBT":
        n_groups[-1][1] = x - DEVICE_GAP + 0.3
        # QG, QD and QRB in a row of abutting cells, pins down to the channel
        x += HBT_GAP + RING_X[1]
        hy = n_edge - 2.6 + 0.8 - RING_Y[0]
        cells = []
        for collector, base, emitter in SMALL_HBTS:
            place(npn, x, hy)
            hbt_taps(x, hy)
            box("Metal2", x - 0.25, hy - 0.785, x + 0.25, hy + 0.77)
            pin("B", base, x - 1.6, hy - 1.6)
            pin("B", emitter, x, hy - 0.785)
            pin("B", collector, x + 1.6, hy + 1.01)
            cells.append(x)
            x += PITCH_X
        for y in (hy + RING_Y[0] + RING_WIDTH / 2, hy + RING_Y[1] - RING_WIDTH / 2):
            ring_contacts(cells[0] + RING_X[0], cells[-1] + RING_X[1], y)
        box("Metal1", cells[0] + RING_X[0], hy + RING_Y[0], cells[0] + RING_X[0] + 0.5, n_edge - 2.0)
        x = cells[-1] + RING_X[1] + HBT_GAP
        n_groups.append([x, None])
        continue
    x += 1.4
    points, right = mos("nmosHV", width, length, fingers, x, n_edge, False)
    pin("A", gate, *points["G"])
    pin("A", drain, *points["D"])
    if source == "VSS":
        box("Metal1", points["S"][0] - 0.4, n_edge - 2.6, points["S"][0] + 0.4, n_edge - 1.0)
    else:
        pin("B", source, *points["S"])
    x = right + DEVICE_GAP
n_groups[-1][1] = x - DEVICE_GAP + 0.3
for left, right in n_groups:
    box("ThickGateOx", left - 1.6, n_edge - 0.52, right + 0.3, n_edge + n_finger + 1.1)
    drawing.ptap(left - 1.6, n_edge - 2.6, right + 0.3, n_edge - 2.0)
    for x in (left - 1.0, right - 0.3):
        stack(x - 0.25, n_edge - 2.5, x + 0.25, n_edge - 2.1, "Metal1", "Metal2")
        pin("B", "VSS", x, n_edge - 2.1)
box("Metal1", n_groups[0][1], n_edge - 2.6, n_groups[1][0] - 1.0, n_edge - 2.0)

# PMOS ROW
channel_a = n_edge + n_finger + 1.9 + 1.0
channel_a_height = TRACK_PITCH * sum(WIDE.get(net, 1) for net in CHANNEL_A)
p_finger = max(w / ng for _, w, _, ng, *_ in PMOS)
p_edge = channel_a + channel_a_height + 1.0 + p_finger + 1.9
x = 1.0
sources = {}
for name, width, length, fingers, gate, drain, source in PMOS:
    x += 1.4
    if width / fingers > TIED_FINGER:
        ntap(x - 2.6, p_edge - width / fingers, x - 1.6, p_edge - 0.6)
        box("Metal1", x - 2.5, p_edge - 1.0, x - 1.7, p_edge + 2.6)
    points, right = mos("pmosHV", width, length, fingers, x, p_edge, True, source_out=source in ("XA", "XB"))
    pin("A", gate, *points["G"])
    pin("A", drain, *points["D"])
    if source in ("XA", "XB"):
        pin("A", source, *points["S"])
    elif source == "VDD":
        box("Metal1", points["S"][0] - 0.4, p_edge + 1.0, points["S"][0] + 0.4, p_edge + 2.6)
    else:
        pin("T", source, *points["S"])
    sources[name] = (x, right)
    x = right + DEVICE_GAP
pmos_right = x
box("ThickGateOx", 0.6 - 1.6, p_edge - p_finger - 2.0, pmos_right, p_edge + 0.62)
box("NWell", 0.6 - 1.6, p_edge - p_finger - 2.0, pmos_right, p_edge + 3.2)
ntap(-0.2, p_edge + 1.6, pmos_right - 1.0, p_edge + 2.6)
for x in (1.2, pmos_right - 1.6):
    stack(x - 0.25, p_edge + 1.8, x + 0.25, p_edge + 2.4, "Metal1", "Metal2")
    pin("T", "VDD", x, p_edge + 1.8)

# DEGENERATION RESISTORS
channel_t = p_edge + 3.6
channel_t_height = TRACK_PITCH * sum(WIDE.get(net, 1) for net in CHANNEL_T)
rs_bottom = channel_t + channel_t_height + 1.6
rs_top = rs_bottom + DEGENERATION_L + 0.43
columns = []
for name, (resistor_name, width) in DEGENERATION.items():
    left, right = sources[name]
    columns.append(((left + right) / 2 - width / 2, width, resistor_name))
first, last = columns[0][0] - 2.2, columns[-1][0] + columns[-1][1] + 1.2
for left, width, resistor_name in columns + [(first, 1.0, "D"), (last, 1.0, "D")]:
    bottom, top = resistor(width, DEGENERATION_L, left, rs_bottom)
    box("Metal1", *bottom)
    box("Metal1", *top)
    if resistor_name == "D":
        # dummies shorted on VDD
        outer = left - 0.8 if left == first else left + width + 0.5
        box("Metal1", outer, bottom[1], outer + 0.3, top[3])
        box("Metal1", min(outer, bottom[0]), bottom[1], max(outer + 0.3, bottom[2]), bottom[3])
    else:
        net = {"RSU": "SU2", "RSA": "SA", "RSB": "SB", "RSR": "SR"}[resistor_name]
        stack(*bottom, "Metal1", "Metal2")
        pin("T", net, left + width / 2, bottom[1])
box("Metal1", first - 0.8, rs_top - 0.3, last + 1.5, rs_top + 0.4)
stack(last + 0.3, rs_top - 0.3, last + 1.5, rs_top + 0.4, "Metal1", "Metal4")
pin("T", "VDD", last + 0.9, rs_top - 0.3, "Metal4")

# CAPACITORS
# bottom plate tab and top plate tab below each cap, down on Metal4 to the top channel
cap_x = last + 6.0
for name, side, top_net, bottom_net in CAPS:
    cap_y = rs_bottom + 4.0 + MIM_MARGIN
    place(drawing.cmim(side), cap_x, cap_y)
    tab = cap_x + side / 2
    box("TopMetal1", tab - 1.0, cap_y - 4.0, tab + 1.0, cap_y + 1.0)
    stack(tab - 1.0, cap_y - 4.0, tab + 1.0, cap_y - 2.0, "Metal4", "TopMetal1")
    pin("T", top_net, tab, cap_y - 4.0, "Metal4")
    plate = cap_x + 1.0
    box("Metal5", plate - 1.0, cap_y - 4.0, plate + 1.0, cap_y - MIM_MARGIN)
    stack(plate - 1.0, cap_y - 4.0, plate + 1.0, cap_y - 2.8, "Metal4", "Metal5")
    pin("T", bottom_net, plate, cap_y - 4.0, "Metal4")
    cap_x += side + 2 * MIM_MARGIN + CAP_GAP


# WIRING
def tracks(bottom, nets):
    y, out = bottom, {}
    for net in nets:
        slots = WIDE.get(net, 1)
        out[net] = (y + TRACK_PITCH * slots / 2, TRACK_PITCH * slots - TRACK_PITCH + TRACK_W)
        y += TRACK_PITCH * slots
    return out


channels = {"B": tracks(channel_b, CHANNEL_B), "A": tracks(channel_a, CHANNEL_A), "T": tracks(channel_t, CHANNEL_T)}
order = ["B", "A", "T"]
spans = {}
vias = {}
verticals = []                  # layer, net, x, y1, y2, width: checked for clashes
for channel, net, x, y, layer in pins:
    ty, width = channels[channel][net]
    verticals.append((layer, net, x, min(y, ty), max(y, ty), STUB_W))
    box(layer, x - STUB_W / 2, min(y, ty), x + STUB_W / 2, max(y, ty))
    low, high = ("Metal2", "Metal3") if layer == "Metal2" else ("Metal3", "Metal4")
    # a stub beside another of its net shares that one's via
    if all(abs(x - other) > 0.8 for other in vias.get((channel, net, layer), [])):
        stack(x - STUB_W / 2, ty - width / 2, x + STUB_W / 2, ty + width / 2, low, high)
        vias.setdefault((channel, net, layer), []).append(x)
    spans.setdefault((channel, net), []).append(x)

# links: a net in two or more channels rises on Metal4 at its leftmost pin in the lowest one
nets = {net for channel, net, *_ in pins}
for net in sorted(nets):
    held = [c for c in order if (c, net) in spans]
    if len(held) < 2:
        continue
    x = min(spans[(held[0], net)]) + LINK_SHIFT.get(net, 0.0)
    y1, y2 = channels[held[0]][net][0], channels[held[-1]][net][0]
    verticals.append(("Metal4", net, x, y1, y2, LINK_W))
    box("Metal4", x - LINK_W / 2, y1 - TRACK_W / 2, x + LINK_W / 2, y2 + TRACK_W / 2)
    for channel in held:
        ty, width = channels[channel][net]
        stack(x - LINK_W / 2, ty - width / 2, x + LINK_W / 2, ty + width / 2, "Metal3", "Metal4")
        spans[(channel, net)].append(x)

for (channel, net), xs_held in spans.items():
    ty, width = channels[channel][net]
    box("Metal3", min(xs_held) - 0.5, ty - width / 2, max(xs_held) + 0.5, ty + width / 2)

clashes = [(a[1], b[1], round(a[2], 2)) for k, a in enumerate(verticals) for b in verticals[k + 1:]
           if a[0] == b[0] and a[1] != b[1] and abs(a[2] - b[2]) < (a[5] + b[5]) / 2 + 0.3
           and a[3] < b[4] + 0.3 and b[3] < a[4] + 0.3]
assert not clashes, f"vertical wires of two nets meet: {clashes}"

# PORTS
for net, channel in PORT_CHANNEL.items():
    ty, _ = channels[channel][net]
    label("Metal3", net, min(spans[(channel, net)]), ty)

drawing.write(OUTPUT)
