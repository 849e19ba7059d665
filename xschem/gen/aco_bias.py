#!/usr/bin/env python3
"""Write xschem/aco_bias.sch and aco_bias.sym from the device table below."""
import os
import sys

OUT = sys.argv[1] if len(sys.argv) > 1 else os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
PORTS = [("VDD", "iopin"), ("VSS", "iopin"), ("EN", "ipin"), ("IREF", "ipin"),
         ("VB", "opin"), ("VBUF", "opin"), ("VCAS", "opin"), ("VREF", "opin"),
         ("IBL", "opin")]

# geometry of rppd: R = 70e-6/w + 260*l/(w+6n)
def rppd_l(r, w):
    return (r - 70e-6 / w) * (w + 6e-9) / 260.0

def um(x):
    return f"{x*1e6:.3g}u"

def mos(name, kind, d, g, s, b, w, l, ng, note):
    wf = w / ng
    # inner strips shared between two fingers: count them half
    a = wf * 0.34e-6 * (ng + 1) / 2
    p = 2 * (wf + 0.34e-6) * (ng + 1) / 2
    sym = "devices/nhv.sym" if kind == "n" else "devices/phv.sym"
    par = (f"name={name} w={um(w)} l={um(l)} ng={ng} as={a*1e12:.4g}p ad={a*1e12:.4g}p "
           f"ps={um(p)} pd={um(p)} spiceprefix=X")
    return (sym, par, [("d", d), ("g", g), ("s", s), ("b", b)], note)

def npn(name, c, b, e, note, nx=1):
    par = f"name={name} model=npn13G2 spiceprefix=X Nx={nx}"
    return ("sg13g2_pr/npn13G2.sym", par, [("C", c), ("B", b), ("E", e), ("S", "VSS")], note)

def res(name, p, m, r, w, note):
    l = rppd_l(r, w)
    par = f"name={name} w={w:.3g} l={l:.4g} model=rppd body=VSS spiceprefix=X b=0 m=1"
    return ("sg13g2_pr/rppd.sym", par, [("P", p), ("M", m)], note)

def cmim(name, p, m, w, l, note):
    par = f"name={name} model=cap_cmim w={w:.3g} l={l:.3g} m=1 spiceprefix=X"
    return ("sg13g2_pr/cap_cmim.sym", par, [("c0", p), ("c1", m)], note)

def cpara(name, p, c, note):
    par = f"name={name} model=cparasitic C={c} spiceprefix=X"
    return ("sg13g2_pr/cap_cpara.sym", par, [("c0", p), ("c1", "VSS")], note)

P = dict(
    rref=6.5e3,      # reference emitter resistor
    rbr=36e3,       # base-current copy for the core (500 ohm, 6 mA)
    rrb=3.934e3,     # buffer reference emitter resistor
    rbrb=90e3,      # base-current copy for the buffer (1 kohm, 7.5 mA)
    rbl=13.8e3,       # VB bleed
    rbl2=14.7e3,      # VBUF bleed
    rs=2.556e3,         # VREF / VCAS string halves
    cx=12e-6,       # IREF node cap side
    cx2=18e-6,      # X2 node cap side
    cref=10e-6,     # VREF cap side
)
for a in sys.argv[2:]:
    k, v = a.split("=")
    P[k] = float(v)

D = []
# enable
D.append(mos("MI1", "p", "ENB", "EN", "VDD", "VDD", 2e-6, 0.5e-6, 1, "EN inverter, small"))
D.append(mos("MI2", "n", "ENB", "EN", "VSS", "VSS", 1e-6, 0.5e-6, 1, "EN inverter, small"))
D.append(mos("MOX", "n", "IREF", "ENB", "VSS", "VSS", 2e-6, 0.5e-6, 1, "off: takes IREF at 0.1 V"))
D.append(mos("MOX2", "n", "X2", "ENB", "VSS", "VSS", 2e-6, 0.5e-6, 1, "off: X2 to 0"))
D.append(mos("MOP", "p", "PG", "EN", "VDD", "VDD", 2e-6, 0.5e-6, 1, "off: mirror gate to VDD"))
D.append(mos("MOB", "n", "VB", "ENB", "VSS", "VSS", 1e-6, 0.5e-6, 1, "off: VB to 0"))
D.append(mos("MOB2", "n", "VBUF", "ENB", "VSS", "VSS", 1e-6, 0.5e-6, 1, "off: VBUF to 0"))
# core reference loop
D.append(mos("MC", "n", "IREF", "IREF", "CR", "VSS", 20e-6, 0.5e-6, 4, "gate on drain: VCE(QR) 0.76 V"))
D.append(npn("QR", "CR", "VB", "ER", "1 emitter at IREF, like a core unit"))
D.append(res("RR", "ER", "VSS", P["rref"], 2e-6, "0.65 V: 7.9 mA in core"))
D.append(mos("MH", "n", "VDD", "IREF", "VB", "VSS", 20e-6, 0.5e-6, 4, "wide: 1/gm ~1k at 90 uA"))
D.append(res("RBL", "VB", "VSS", P["rbl"], 0.5e-6, "80 uA bleed: sinks 20 uA"))
D.append(cmim("CX", "IREF", "VSS", P["cx"], P["cx"], "0.2 pF + pin: dominant pole"))
D.append(cpara("CPB", "VB", "20f", "VB wire estimate"))
# copy branch
D.append(mos("MCC", "n", "PG", "IREF", "CC", "VSS", 20e-6, 0.5e-6, 4, "as MC: VCE(QCP) = VCE(QR)"))
D.append(npn("QCP", "CC", "VB", "EC", "IREF copy for the PMOS mirror"))
D.append(res("RCP", "EC", "VSS", P["rref"], 2e-6, "as RR: copy = IREF"))
# pmos mirror, 5 um fingers at 20 uA
D.append(mos("MPD", "p", "PG", "PG", "VDD", "VDD", 25e-6, 1e-6, 5, "5 fingers of 5u: 100 uA"))
D.append(mos("MPS", "p", "VCAS", "PG", "VDD", "VDD", 100e-6, 1e-6, 20, "20 fingers: 400 uA"))
D.append(mos("MPB", "p", "X2", "PG", "VDD", "VDD", 25e-6, 1e-6, 5, "5 fingers: 100 uA"))
D.append(mos("MPI", "p", "IBL", "PG", "VDD", "VDD", 5e-6, 1e-6, 1, "1 finger: 20 uA"))
# VREF / VCAS string
D.append(res("RS1", "VCAS", "VREF", P["rs"], 2e-6, "as RS2: VCAS = 2 VREF"))
D.append(res("RS2", "VREF", "VSS", P["rs"], 2e-6, "2.56k x 391 uA = 1.0 V"))
D.append(cmim("CREF", "VREF", "VSS", P["cref"], P["cref"], "0.15 pF: VREF filter"))
# buffer reference loop
D.append(mos("MC2", "n", "X2", "X2", "CR2", "VSS", 20e-6, 0.5e-6, 4, "as MC"))
D.append(npn("QRB", "CR2", "VBUF", "ER2", "1 emitter at 100 uA"))
D.append(res("RRB", "ER2", "VSS", P["rrb"], 2e-6, "0.38 V: 7.5 mA in buffer"))
D.append(mos("MH2", "n", "VDD", "X2", "VBUF", "VSS", 20e-6, 0.5e-6, 4, "as MH"))
D.append(res("RBL2", "VBUF", "VSS", P["rbl2"], 0.5e-6, "80 uA bleed"))
D.append(cmim("CX2", "X2", "VSS", P["cx2"], P["cx2"], "0.5 pF: dominant pole"))
D.append(cpara("CPBF", "VBUF", "20f", "VBUF wire estimate"))

PINS = {
    "devices/nhv.sym": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    "devices/phv.sym": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    "sg13g2_pr/npn13G2.sym": {"C": (20, -30), "B": (-20, 0), "E": (20, 30), "S": (20, 0)},
    "sg13g2_pr/rppd.sym": {"P": (0, -30), "M": (0, 30)},
    "sg13g2_pr/cap_cmim.sym": {"c0": (0, -30), "c1": (0, 30)},
    "sg13g2_pr/cap_cpara.sym": {"c0": (0, -30), "c1": (0, 30)},
}

def stub(px, py):
    if py < 0 and px != -20:
        return px, py - 20, 3      # up
    if py > 0:
        return px, py + 20, 1      # down
    if px < 0:
        return px - 20, py, 0      # left
    return px + 40, py, 2          # right

lines = ["v {xschem version=3.4.8RC file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
         "T {Generated by xschem/gen/aco_bias.py from its device table: edit the generator, not this file} -200 -700 0 0 0.3 0.3 {}"]
# ports
for i, (n, s) in enumerate(PORTS):
    x, y = -400, -600 + 60 * i
    lines.append(f"C {{devices/{s}.sym}} {x} {y} 0 0 {{name=p{i+1} lab={n}}}")
cols = 6
for i, (sym, par, pins, note) in enumerate(D):
    x = 200 + (i % cols) * 360
    y = -600 + (i // cols) * 240
    lines.append(f"C {{{sym}}} {x} {y} 0 0 {{{par}}}")
    for pn, net in pins:
        px, py = PINS[sym][pn]
        sx, sy, rot = stub(px, py)
        lines.append(f"N {x+px} {y+py} {x+sx} {y+sy} {{lab={net}}}")
        flip = 1 if rot in (2,) else 0
        r = 0 if rot in (0, 2) else (3 if rot == 3 else 1)
        lines.append(f"C {{devices/lab_pin.sym}} {x+sx} {y+sy} {r} {flip} {{name=l_{i}_{pn} lab={net}}}")
    lines.append(f"T {{{note}}} {x-60} {y+62} 0 0 0.22 0.22 {{}}")
open(f"{OUT}/aco_bias.sch", "w").write("\n".join(lines) + "\n")

sym = ["v {xschem version=3.4.8RC file_version=1.2}", "G {}",
       'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
       "V {}", "S {}", "E {}",
       "L 4 -80 -110 80 -110 {}", "L 4 -80 110 80 110 {}",
       "L 4 -80 -110 -80 110 {}", "L 4 80 -110 80 110 {}"]
left = ["VDD", "VSS", "EN", "IREF"]
right = ["VB", "VBUF", "VCAS", "VREF", "IBL"]
for n, s in PORTS:
    d = {"ipin": "in", "opin": "out", "iopin": "inout"}[s]
    if n in left:
        y = -80 + 50 * left.index(n)
        sym.append(f"B 5 -102.5 {y-2.5} -97.5 {y+2.5} {{name={n} dir={d}}}")
        sym.append(f"L 4 -100 {y} -80 {y} {{}}")
        sym.append(f"T {{{n}}} -75 {y-6} 0 0 0.2 0.2 {{}}")
    else:
        y = -80 + 40 * right.index(n)
        sym.append(f"B 5 97.5 {y-2.5} 102.5 {y+2.5} {{name={n} dir={d}}}")
        sym.append(f"L 4 80 {y} 100 {y} {{}}")
        sym.append(f"T {{{n}}} 75 {y-6} 0 1 0.2 0.2 {{}}")
sym.append("T {@symname} -40 -135 0 0 0.25 0.25 {}")
sym.append("T {@name} -40 115 0 0 0.2 0.2 {}")
open(f"{OUT}/aco_bias.sym", "w").write("\n".join(sym) + "\n")
print(f"wrote {len(D)} devices")
