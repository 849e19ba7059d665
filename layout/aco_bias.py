import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import Drawing  # noqa: E402

# PTAT ROW
# one row of kit npn13G2 cells: QA at the 9th and 14th place, QB elsewhere, so both share the row's
# centre; a dummy at each end
ROW = "DBBBBBBBABBBBABBBBBBBD"
PITCH_X = 5.8
RING_X, RING_Y = (-3.15, 3.15), (-3.13, 3.58)   # ring outer edge in the kit cell
RING_WIDTH = 0.5
STRAP = 1.5                     # VSS straps beside the row, Metal1 and Metal2

# bottom rail and buses, below the row
RAIL = (0.0, 2.0)               # VSS, Metal1 to Metal3
EB_BUS = (3.0, 4.2)             # QB emitters, Metal5
EA_BUS = (5.0, 6.2)             # QA emitters, Metal4
BASE_BUS = (7.0, 7.8)           # BI, Metal2
RISER = 2.9                     # Metal4 risers of EB1, EA and BI sit this far right of a column
RISER_COLUMNS = {"EB1": 1, "EA": 8, "BI": 12}

# RESISTOR ROWS
# each unit: width, length, top net, bottom net; None is a dummy, shorted to VSS. Adjacent pads of
# one net are joined on Metal1; nets named here stay in their row.
# RB is turned over, so its EB pad meets R1's on the bottom edge.
CELL_UNITS = [(1.0, 24.0, None, None), (1.0, 24.0, "EA", "VSS"), (1.0, 24.0, "VSS", "EB"),
              (2.0, 4.6, "EB1", "EB"), (1.0, 24.0, None, None)]
CELL_GAP = 1.2
# VBS down to VREF, VREF up to EA, VREF down to VSS: top net, bottom net
DIVIDER = [("VBS", "NV1"), ("NV2", "NV1"), ("NV2", "VREF")]
DIVIDER += [(("NE%d" % k if k else "EA"), ("NE%d" % (k + 1) if k < 12 else "VREF")) if k % 2 == 0 else
            ("NE%d" % (k + 1), "NE%d" % k) for k in range(12, -1, -1)]
DIVIDER += [("VREF", "NZ1"), ("NZ2", "NZ1"), ("NZ2", "NZ3"), ("NZ4", "NZ3"), ("NZ4", "VSS")]
DIVIDER_L = [25.0] * 16 + [24.1] * 5
DIVIDER_W, DIVIDER_GAP = 0.5, 1.2
SINGLES = [(0.5, 10.0, "VBS", "BI"), (0.5, 45.0, "VB", "NL"), (0.5, 45.0, "VSS", "NL"),
           (0.5, 48.5, "GB2", "VBUF"), (2.0, 30.08, "ER2", "VSS"), (0.5, 28.34, "VBUF", "VSS"),
           (0.5, 19.2, "VCAS", "VN"), (0.5, 47.5, "EN", "ND"), (0.5, 47.5, "DL", "ND"),
           (2.0, 20.0, None, None), (2.0, 20.0, "SN3", "VSS"), (2.0, 20.0, "SDA", "VSS"),
           (2.0, 20.0, "SDB", "VSS"), (2.0, 20.0, "SN4", "VSS"), (2.0, 20.0, None, None)]
SINGLE_GAP = 1.6
LOCAL = ("ND", "NV", "NE", "NZ", "NL")
RES_BOTTOM = 6.2
# above the PMOS row: degeneration, every pad down to the top channel
TOP_UNITS = [(2.0, 16.0, "VDD", "SP4"), (2.0, 16.0, "VDD", "SP5"), (4.0, 1.5, "VDD", "S2"),
             (4.0, 3.2, "TP", "TPA"), (4.0, 3.2, "TP", "TPB")]
TOP_GAP = 2.0

# MOS ROWS
# name, width, length, fingers, gate, drain, source; the drain is on the channel side
NMOS = [("MN3", 16, 0.5, 2, "DA", "G2", "SN3"), ("MDA", 16, 0.5, 2, "DA", "DA", "SDA"),
        ("MDB", 16, 0.5, 2, "DB", "DB", "SDB"), ("MN4", 16, 0.5, 2, "DB", "DM", "SN4"),
        ("MSB", 16, 20, 1, "IREF", "BI", "SNC"), ("MIN", 20, 2, 2, "IREF", "IREF", "VSS"),
        ("MINC", 10, 2, 1, "IREF", "PI", "SNC"), ("MINS", 10, 0.5, 2, "EN", "SNC", "VSS"),
        ("MDF1", 2, 1, 1, "VF", "VF", "VF2"), ("MDF2", 2, 1, 1, "VF2", "VF2", "VSS"),
        ("MFL", 1, 1.5, 1, "VF", "G2", "VB"),
        ("HBT", None, None, None, None, None, None),        # QRB stands here
        ("MG2", 4, 0.5, 1, "VGB", "VGB", "GB2"), ("MC2", 20, 0.5, 4, "VGB", "X2", "CR2"),
        ("MH2", 20, 0.5, 4, "X2", "VDD", "VBUF"), ("MNV", 9, 0.45, 3, "VN", "VN", "VSS"),
        ("MI2", 1, 0.5, 1, "EN", "ENB", "VSS"), ("MOB", 2, 0.5, 1, "ENB", "VB", "VSS"),
        ("MOB2", 1, 0.5, 1, "ENB", "VBUF", "VSS"), ("MOX2", 2, 0.5, 1, "ENB", "X2", "VSS"),
        ("MOC", 2, 0.5, 1, "ENB", "VCAS", "VSS"), ("MOI", 1, 0.5, 1, "ENB", "IBL", "VSS")]
SMALL_HBTS = [("CR2", "VBUF", "ER2")]       # collector, base, emitter
PMOS = [("MEA", 120, 1, 12, "EA", "DA", "TPA"), ("MEB", 120, 1, 12, "EB", "DB", "TPB"),
        ("MP4", 8, 0.5, 1, "DM", "DM", "SP4"), ("MP5", 8, 0.5, 1, "DM", "G2", "SP5"),
        ("ML", 24, 0.5, 3, "DL", "G2", "PI"),
        ("MP2", 160, 0.5, 16, "G2", "VB", "S2"), ("MPT", 48, 1, 12, "PI", "TP", "VDD"),
        ("MPI", 20, 1, 5, "PI", "PI", "VDD"), ("MPB", 40, 1, 10, "PI", "X2", "VDD"),
        ("MPV", 60, 1, 15, "PI", "VCAS", "VDD"), ("MPL", 8, 1, 2, "PI", "IBL", "VDD"),
        ("MPFL", 4, 1, 1, "PI", "VF", "VDD"), ("MPG2", 4, 1, 1, "PI", "VGB", "VDD"),
        ("MI1", 2, 0.5, 1, "EN", "ENB", "VDD"), ("MOP", 2, 0.5, 1, "EN", "PI", "VDD"),
        ("MOX", 2, 0.5, 1, "EN", "G2", "VDD")]
DEVICE_GAP = 2.0
NMOS_START = 1.5
HBT_GAP = 3.0

# CAPACITORS
# name, side, top plate, bottom plate
CAPS = [("CKP", 14.0, "PI", "ENB"), ("CEA", 10.0, "EA", "VSS"), ("CC", 5.0, "G2", "VB"),
        ("CREF", 5.0, "VREF", "VSS"), ("CD", 14.0, "DL", "VSS"), ("CX2", 36.0, "X2", "VSS")]
CAP_GAP = 3.0
MIM_MARGIN = 0.6

# CHANNELS
# one Metal3 track a net (nets joined by "/" share one, their spans apart), stubs on Metal2 (Metal4
# from the row's buses and the caps), links between channels on Metal4
TRACK_PITCH = 1.2
TRACK_W = 0.6
WIDE = {"VDD": 2, "VSS": 2}
STUB_W = 0.5
LINK_W = 0.6
CHANNEL_R = ["VREF/BI/VBUF/VN", "EB"]
CHANNEL_B = ["VBS", "EB1", "EA", "BI", "EB", "VREF", "VB", "GB2", "ER2", "VBUF", "VCAS", "EN", "DL",
             "SN3", "SDA", "SDB", "SN4", "SNC", "VF2", "CR2", "VSS"]
# nets pinned only from the NMOS row lowest, only from the PMOS row highest
CHANNEL_A = ["IREF", "BI", "SNC", "VF2", "VN", "VBUF", "VDD", "EN", "VF", "VGB", "ENB", "X2", "IBL", "PI",
             "VCAS", "VB", "DA", "DB", "DM", "G2", "DL", "EA", "EB", "TP"]
CHANNEL_T = ["VDD", "TPA", "TPB", "SP4", "SP5", "S2", "TP", "PI", "ENB", "EA", "G2", "VB", "VREF", "DL",
             "X2", "VSS"]
LINK_SHIFT = {"VDD": 1.0, "VN": 1.0, "ENB": 1.0, "EA": 1.0}                 # nudges of a link's x, where two would meet
PORT_CHANNEL = {"VDD": "T", "VSS": "B", "EN": "A", "IREF": "A", "VB": "B", "VBUF": "B",
                "VCAS": "A", "VREF": "B", "IBL": "A", "VBS": "B"}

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


def mos(kind, width, length, fingers, left, edge, up):
    """A thick-oxide MOS PCell with vertical fingers. The source strips join in a Metal1 bar on
    the row's edge, the drain strips in a Metal2 bar beyond the gate bar on the channel side.
    up: the edge is above the device. Returns the pin points and the right end."""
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
    cuts("Via1", *rect("Metal2", middle - 0.4, -1.0, middle + 0.4, -0.3))
    rect("Metal1", bar[0], -1.0, bar[1], -0.3)

    # gate bar: poly joins the finger ends, pad on its left end
    rect("GatPoly", -1.4, finger + 0.18, gate_right, finger + 1.0)
    cuts("Cont", *rect("Metal1", -1.4, finger + 0.26, gate_right, finger + 1.0))
    cuts("Via1", *rect("Metal2", -1.4, finger + 0.26, -0.6, finger + 1.0))

    far = edge - sign * (finger + 1.9)
    points = {"G": (left - 1.0, edge - sign * (finger + 1.0)),
              "D": (left + (drains[0] + drains[-1]) / 2, far),
              "S": (left + middle, edge + sign * 1.0)}
    return points, left + right


def resistor(width, length, left, bottom):
    """A vertical rppd; returns its bottom and top contact pads."""
    drawing.place(drawing.rppd(width, length), left, bottom)
    return ((left + 0.02, bottom - 0.43, left + width - 0.02, bottom - 0.13),
            (left + 0.02, bottom + length + 0.13, left + width - 0.02, bottom + length + 0.43))


def resistor_row(units, left, bottom, gap):
    """Units side by side from left: width, length, top net, bottom net (None for a dummy, shorted
    to VSS down to the rail). Adjacent pads of one net are joined; a net that has pads elsewhere
    gets a stub, up to the bottom channel from the top or down to channel R from the bottom, and
    VSS goes down to the rail. Returns the right end."""
    placed = []
    for width, length, top_net, bottom_net in units:
        pads = resistor(width, length, left, bottom)
        for pad in pads:
            box("Metal1", *pad)
        placed.append((pads, (bottom_net, top_net)))
        left += width + gap
    for side in (0, 1):
        k = 0
        while k < len(placed):
            net = placed[k][1][side]
            group = [k]
            while group[-1] + 1 < len(placed) and net is not None and placed[group[-1] + 1][1][side] == net:
                group.append(group[-1] + 1)
            first, last = placed[group[0]][0][side], placed[group[-1]][0][side]
            box("Metal1", first[0], first[1], last[2], first[3])
            k = group[-1] + 1
            if net is None:
                pads = placed[group[0]][0]
                outer = pads[0][0] - 0.8 if group[0] == 0 else pads[0][2] + 0.5
                box("Metal1", outer, RAIL[0], outer + 0.3, pads[1][3])
                for pad in pads:
                    box("Metal1", min(pad[0], outer), pad[1], max(pad[2], outer + 0.3), pad[3])
                continue
            if net.startswith(LOCAL):
                continue
            if net == "VSS" and side == 0:
                for j in group:
                    pad = placed[j][0][0]
                    x = (pad[0] + pad[2]) / 2
                    stack(*pad, "Metal1", "Metal2")
                    box("Metal2", x - 0.25, RAIL[0], x + 0.25, pad[3])
                continue
            stack(*first, "Metal1", "Metal2")
            x = (first[0] + first[2]) / 2
            if side == 1:
                pin("B", net, x, first[1])
            else:
                pin("R", net, x, first[3])
    return left - gap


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


# PTAT ROW
x0 = STRAP + 0.5 - RING_X[0]
y = BASE_BUS[1] + 0.8 - RING_Y[0]
xs = [x0 + i * PITCH_X for i in range(len(ROW))]
row_top = y + RING_Y[1]
row_right = xs[-1] + RING_X[1]
right_strap = (row_right + 0.5, row_right + 0.5 + STRAP)
for x, kind in zip(xs, ROW):
    place(npn, x, y)
    if kind == "D":
        # dummy: emitter, base and collector on the ring's VSS
        box("Metal1", x - 0.35, y + RING_Y[0] + RING_WIDTH / 2, x + 0.35, y + RING_Y[1] - RING_WIDTH / 2)
        continue
    hbt_taps(x, y)
    cuts("Via2", x - 0.45, y - 0.6, x + 0.45, y + 0.6)

    # collector up to the channel, base down to its bus, emitter down to its own
    box("Metal2", x + 1.2, y + 1.01, x + 2.0, row_top)
    pin("B", "VBS", x + 1.6, row_top)
    box("Metal2", x - 2.0, BASE_BUS[0], x - 1.2, y - 1.02)
    if kind == "A":
        box("Metal3", x - 0.45, EA_BUS[0], x + 0.45, y + 0.6)
        cuts("Via3", x - 0.45, EA_BUS[0], x + 0.45, EA_BUS[1])
    else:
        box("Metal3", x - 0.45, EB_BUS[0], x + 0.45, y + 0.6)
        stack(x - 0.45, EB_BUS[0], x + 0.45, EB_BUS[1], "Metal3", "Metal5")

for ring_y in (y + RING_Y[0] + RING_WIDTH / 2, row_top - RING_WIDTH / 2):
    ring_contacts(xs[0] + RING_X[0], row_right, ring_y)
    box("Metal1", 0, ring_y - RING_WIDTH / 2, right_strap[1], ring_y + RING_WIDTH / 2)
for x1, x2 in ((0, STRAP), right_strap):
    box("Metal1", x1, RAIL[0], x2, RAIL[1])
    box("Metal2", x1, RAIL[0], x2, RAIL[1])
    stack(x1, RAIL[1], x2, row_top, "Metal1", "Metal2")
    pin("B", "VSS", (x1 + x2) / 2, row_top)

a_columns = [x for x, kind in zip(xs, ROW) if kind == "A"]
box("Metal2", xs[1] - 2.0, BASE_BUS[0], xs[-2] - 1.2, BASE_BUS[1])
box("Metal4", a_columns[0] - 0.45, EA_BUS[0], a_columns[-1] + 0.45, EA_BUS[1])
box("Metal5", xs[1] - 0.45, EB_BUS[0], xs[-2] + 0.45, EB_BUS[1])

# EB1, EA and BI rise on Metal4 between columns; EB1 left of the EA bus
riser = {net: xs[column] + RISER for net, column in RISER_COLUMNS.items()}
stack(riser["EB1"] - 0.3, EB_BUS[0], riser["EB1"] + 0.3, EB_BUS[1], "Metal4", "Metal5")
pin("B", "EB1", riser["EB1"], EB_BUS[0], "Metal4")
box("Metal4", riser["EA"] - 0.3, EA_BUS[0], riser["EA"] + 0.3, EA_BUS[1])
pin("B", "EA", riser["EA"], EA_BUS[0], "Metal4")
stack(riser["BI"] - 0.3, BASE_BUS[0], riser["BI"] + 0.3, BASE_BUS[1], "Metal2", "Metal4")
pin("B", "BI", riser["BI"], BASE_BUS[0], "Metal4")

# CELL RESISTORS
cell_units = CELL_UNITS
left = resistor_row(cell_units, right_strap[1] + 3.0, RES_BOTTOM, CELL_GAP) + 3.0

# VREF DIVIDER AND SINGLE RESISTORS
dummy = (DIVIDER_W, DIVIDER_L[0], None, None)
divider = [dummy] + [(DIVIDER_W, length) + nets for length, nets in zip(DIVIDER_L, DIVIDER)] + [dummy]
left = resistor_row(divider, left, RES_BOTTOM, DIVIDER_GAP) + 3.0
bottom_right = resistor_row(SINGLES, left, RES_BOTTOM, SINGLE_GAP) + 1.5
stack(0, RAIL[0], bottom_right, RAIL[1], "Metal1", "Metal3")
bottom_top = max(row_top, RES_BOTTOM + max(u[1] for u in SINGLES + divider + cell_units) + 0.43)

# NMOS ROW
channel_r = RAIL[1] + 0.6


def height(nets):
    return TRACK_PITCH * sum(WIDE.get(net, 1) for net in nets)


channel_b = bottom_top + 1.2
n_edge = channel_b + height(CHANNEL_B) + 1.2 + 3.2
n_finger = max(w / ng for _, w, _, ng, *_ in [d for d in NMOS if d[1]])
x = NMOS_START
n_groups = [[x, None]]
for name, width, length, fingers, gate, drain, source in NMOS:
    if name == "HBT":
        n_groups[-1][1] = x - DEVICE_GAP + 0.3
        # QRB in its own ring, pins down to the channel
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
        for ring_y in (hy + RING_Y[0] + RING_WIDTH / 2, hy + RING_Y[1] - RING_WIDTH / 2):
            ring_contacts(cells[0] + RING_X[0], cells[-1] + RING_X[1], ring_y)
        # the ring's lower strip sits 0.2 um above the row's VSS tap bar: Metal1 fills the gap over the
        # ring's length, as a notch that narrow beside lines wider than 0.3 um breaks M1.e
        box("Metal1", cells[0] + RING_X[0], hy + RING_Y[0], cells[-1] + RING_X[1], n_edge - 2.0)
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
p_finger = max(w / ng for _, w, _, ng, *_ in PMOS)
p_edge = channel_a + height(CHANNEL_A) + 1.0 + p_finger + 1.9
x = 1.0
for name, width, length, fingers, gate, drain, source in PMOS:
    x += 1.4
    points, right = mos("pmosHV", width, length, fingers, x, p_edge, True)
    pin("A", gate, *points["G"])
    pin("A", drain, *points["D"])
    if source == "VDD":
        box("Metal1", points["S"][0] - 0.4, p_edge + 1.0, points["S"][0] + 0.4, p_edge + 2.6)
    else:
        pin("T", source, *points["S"])
    x = right + DEVICE_GAP
pmos_right = x
box("ThickGateOx", 0.6 - 1.6, p_edge - p_finger - 2.0, pmos_right, p_edge + 0.62)
box("NWell", 0.6 - 1.6, p_edge - p_finger - 2.0, pmos_right, p_edge + 3.2)
ntap(-0.2, p_edge + 1.6, pmos_right - 1.0, p_edge + 2.6)
for x in (1.2, pmos_right - 1.6):
    stack(x - 0.25, p_edge + 1.8, x + 0.25, p_edge + 2.4, "Metal1", "Metal2")
    pin("T", "VDD", x, p_edge + 1.8)

# DEGENERATION RESISTORS
# the top pad's stub passes the bottom pad on its left, clear of the bottom pad's via
channel_t = p_edge + 3.6
rs_bottom = channel_t + height(CHANNEL_T) + 1.6
left = 1.0
for width, length, top_net, bottom_net in TOP_UNITS:
    bottom, top = resistor(width, length, left, rs_bottom)
    box("Metal1", *bottom)
    box("Metal1", *top)
    stack(left + 0.02, top[1], left + 0.62, top[3], "Metal1", "Metal2")
    pin("T", top_net, left + 0.32, top[1])
    stack(left + width - 0.92, bottom[1], left + width - 0.02, bottom[3], "Metal1", "Metal2")
    pin("T", bottom_net, left + width - 0.47, bottom[1])
    left += width + TOP_GAP

# CAPACITORS
# bottom plate tab and top plate tab below each cap, down on Metal4 to the top channel
cap_x = left + 4.0
for name, side, top_net, bottom_net in CAPS:
    cap_y = rs_bottom + 4.0 + MIM_MARGIN
    place(drawing.cmim(side), cap_x, cap_y)
    # the top plate's tab clear of the bottom plate's, also on a small cap
    tab = cap_x + max(side / 2, 3.5)
    box("TopMetal1", tab - 1.0, cap_y - 4.0, tab + 1.0, cap_y + 1.0)
    stack(tab - 1.0, cap_y - 4.0, tab + 1.0, cap_y - 2.0, "Metal4", "TopMetal1")
    pin("T", top_net, tab, cap_y - 4.0, "Metal4")
    plate = cap_x + 1.0
    box("Metal5", plate - 1.0, cap_y - 4.0, plate + 1.0, cap_y - MIM_MARGIN)
    stack(plate - 1.0, cap_y - 4.0, plate + 1.0, cap_y - 2.8, "Metal4", "Metal5")
    pin("T", bottom_net, plate, cap_y - 4.0, "Metal4")
    cap_x += side + 2 * MIM_MARGIN + CAP_GAP


# WIRING
def tracks(bottom, entries):
    y, out = bottom, {}
    for entry in entries:
        slots = WIDE.get(entry, 1)
        for net in entry.split("/"):
            out[net] = (y + TRACK_PITCH * slots / 2, TRACK_PITCH * slots - TRACK_PITCH + TRACK_W)
        y += TRACK_PITCH * slots
    return out


channels = {"R": tracks(channel_r, CHANNEL_R), "B": tracks(channel_b, CHANNEL_B),
            "A": tracks(channel_a, CHANNEL_A), "T": tracks(channel_t, CHANNEL_T)}
order = ["R", "B", "A", "T"]
missing = {(c, n) for c, n, *_ in pins if n not in channels[c]}
assert not missing, f"nets with no track: {sorted(missing)}"
spans = {}
vias = {}
verticals = []                  # layer, net, x, y1, y2, width: checked for clashes
for channel, net, x, y, layer in pins:
    ty, width = channels[channel][net]
    verticals.append((layer, net, x, min(y, ty), max(y, ty), STUB_W))
    box(layer, x - STUB_W / 2, min(y, ty), x + STUB_W / 2, max(y, ty))
    low, high = ("Metal2", "Metal3") if layer == "Metal2" else ("Metal3", "Metal4")
    # a stub beside another of its net shares that one's via, bridged to it
    near = [other for other in vias.get((channel, net, layer), []) if abs(x - other) <= 0.8]
    if near:
        box(low, min(x, near[0]) - STUB_W / 2, ty - width / 2, max(x, near[0]) + STUB_W / 2, ty + width / 2)
    else:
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
shared = [(c, a, b) for c, entries in (("R", CHANNEL_R), ("B", CHANNEL_B)) for entry in entries
          for a in entry.split("/") for b in entry.split("/") if a < b and (c, a) in spans and (c, b) in spans
          and min(spans[(c, a)]) - 1.3 < max(spans[(c, b)]) and min(spans[(c, b)]) - 1.3 < max(spans[(c, a)])]
assert not shared, f"nets on one track meet: {shared}"

# PORTS
for net, channel in PORT_CHANNEL.items():
    ty, _ = channels[channel][net]
    label("Metal3", net, min(spans[(channel, net)]), ty)

drawing.write(OUTPUT)
