v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -110 80 -110 {}
L 4 -80 110 80 110 {}
L 4 -80 -110 -80 110 {}
L 4 80 -110 80 110 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=VDD dir=inout}
L 4 -100 -80 -80 -80 {}
T {VDD} -75 -86 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=VSS dir=inout}
L 4 -100 -30 -80 -30 {}
T {VSS} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=EN dir=in}
L 4 -100 20 -80 20 {}
T {EN} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 67.5 -97.5 72.5 {name=IREF dir=in}
L 4 -100 70 -80 70 {}
T {IREF} -75 64 0 0 0.2 0.2 {}
B 5 97.5 -82.5 102.5 -77.5 {name=VB dir=out}
L 4 80 -80 100 -80 {}
T {VB} 75 -86 0 1 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=VBUF dir=out}
L 4 80 -40 100 -40 {}
T {VBUF} 75 -46 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=VCAS dir=out}
L 4 80 0 100 0 {}
T {VCAS} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=VREF dir=out}
L 4 80 40 100 40 {}
T {VREF} 75 34 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=IBL dir=out}
L 4 80 80 100 80 {}
T {IBL} 75 74 0 1 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=VBS dir=in}
L 4 -100 100 -80 100 {}
T {VBS} -75 94 0 0 0.2 0.2 {}
T {@symname} -40 -135 0 0 0.25 0.25 {}
T {@name} -40 115 0 0 0.2 0.2 {}
