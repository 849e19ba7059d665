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
L 4 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=B dir=inout}
T {B} -75 -37 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=C dir=inout}
T {C} 45 -7 0 0 0.2 0.2 {}
L 4 0 -80 0 -60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VCC dir=inout}
T {VCC} 5 -55 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VB dir=in}
T {VB} -75 -7 0 0 0.2 0.2 {}
L 4 0 60 0 80 {}
B 5 -2.5 77.5 2.5 82.5 {name=VSSC dir=inout}
T {VSSC} 5 40 0 0 0.2 0.2 {}
L 4 40 60 40 80 {}
B 5 37.5 77.5 42.5 82.5 {name=T0 dir=in}
T {T0} 45 40 0 0 0.2 0.2 {}
L 4 60 60 60 80 {}
B 5 57.5 77.5 62.5 82.5 {name=T1 dir=in}
T {T1} 65 40 0 0 0.2 0.2 {}
L 4 70 60 70 80 {}
B 5 67.5 77.5 72.5 82.5 {name=T2 dir=in}
T {T2} 65 25 0 0 0.2 0.2 {}
T {@symname} -40 -20 0 0 0.25 0.25 {}
T {@name} 85 -80 0 0 0.2 0.2 {}
