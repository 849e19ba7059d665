v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
L 4 80 -80 80 80 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VDD dir=inout sim_pinnumber=1}
L 4 -100 -60 -80 -60 {}
T {VDD} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=VSS dir=inout sim_pinnumber=2}
L 4 -100 -30 -80 -30 {}
T {VSS} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=EN dir=in sim_pinnumber=3}
L 4 -100 0 -80 0 {}
T {EN} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=VREF dir=in sim_pinnumber=4}
L 4 -100 30 -80 30 {}
T {VREF} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=IBL dir=inout sim_pinnumber=5}
L 4 -100 60 -80 60 {}
T {IBL} -75 54 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=VCC dir=out sim_pinnumber=6}
L 4 80 0 100 0 {}
T {VCC} 45 -6 0 0 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=VS dir=in sim_pinnumber=7}
L 4 80 30 100 30 {}
T {VS} 55 24 0 0 0.2 0.2 {}
T {@symname} -40 -100 0 0 0.25 0.25 {}
T {@name} -40 85 0 0 0.2 0.2 {}
