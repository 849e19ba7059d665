v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 0 -80 0 {}
L 4 -100 30 -80 30 {}
L 4 80 0 100 0 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 -102.5 -32.5 -97.5 -27.5 {name=IN dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=VBUF dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=VCAS dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=out}
T {VDD} 5 -55 0 0 0.2 0.2 {}
T {VSS} 5 40 0 0 0.2 0.2 {}
T {IN} -75 -37 0 0 0.2 0.2 {}
T {VBUF} -75 -7 0 0 0.2 0.2 {}
T {VCAS} -75 23 0 0 0.2 0.2 {}
T {OUT} 45 -7 0 0 0.2 0.2 {}
T {@symname} -40 -20 0 0 0.25 0.25 {}
T {@name} 85 -80 0 0 0.2 0.2 {}
