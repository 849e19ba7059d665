v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -560 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -520 0 0 {name=p3 lab=IN}
C {devices/ipin.sym} -200 -480 0 0 {name=p4 lab=VBUF}
C {devices/ipin.sym} -200 -440 0 0 {name=p5 lab=VCAS}
C {devices/opin.sym} -200 -400 0 0 {name=p6 lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CIN model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
N 0 -30 0 -50 {lab=IN}
C {devices/lab_pin.sym} 0 -50 0 0 {name=l1 sig_type=std_logic lab=IN}
N 0 30 0 50 {lab=B}
C {devices/lab_pin.sym} 0 50 0 0 {name=l2 sig_type=std_logic lab=B}
T {1 pF: 26 ohm at 6 GHz, blocks core DC} -40 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=RB w=1e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 200 -30 200 -50 {lab=VBUF}
C {devices/lab_pin.sym} 200 -50 0 0 {name=l3 sig_type=std_logic lab=VBUF}
N 200 30 200 50 {lab=B}
C {devices/lab_pin.sym} 200 50 0 0 {name=l4 sig_type=std_logic lab=B}
T {1 kohm bias feed} 160 60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=2}
N 420 -30 420 -50 {lab=XC}
C {devices/lab_pin.sym} 420 -50 0 0 {name=l5 sig_type=std_logic lab=XC}
N 380 0 360 0 {lab=B}
C {devices/lab_pin.sym} 360 0 0 0 {name=l6 sig_type=std_logic lab=B}
N 420 30 420 50 {lab=E}
C {devices/lab_pin.sym} 420 50 0 0 {name=l7 sig_type=std_logic lab=E}
N 420 0 440 0 {lab=VSS}
C {devices/lab_pin.sym} 440 0 2 0 {name=l8 sig_type=std_logic lab=VSS}
T {2 emitters: 0.75 mA each} 360 60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 560 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=2}
N 580 -30 580 -50 {lab=XC}
C {devices/lab_pin.sym} 580 -50 0 0 {name=l9 sig_type=std_logic lab=XC}
N 540 0 520 0 {lab=B}
C {devices/lab_pin.sym} 520 0 0 0 {name=l10 sig_type=std_logic lab=B}
N 580 30 580 50 {lab=E}
C {devices/lab_pin.sym} 580 50 0 0 {name=l11 sig_type=std_logic lab=E}
N 580 0 600 0 {lab=VSS}
C {devices/lab_pin.sym} 600 0 2 0 {name=l12 sig_type=std_logic lab=VSS}
T {2 emitters: 0.75 mA each} 520 60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 720 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=2}
N 740 -30 740 -50 {lab=XC}
C {devices/lab_pin.sym} 740 -50 0 0 {name=l13 sig_type=std_logic lab=XC}
N 700 0 680 0 {lab=B}
C {devices/lab_pin.sym} 680 0 0 0 {name=l14 sig_type=std_logic lab=B}
N 740 30 740 50 {lab=E}
C {devices/lab_pin.sym} 740 50 0 0 {name=l15 sig_type=std_logic lab=E}
N 740 0 760 0 {lab=VSS}
C {devices/lab_pin.sym} 760 0 2 0 {name=l16 sig_type=std_logic lab=VSS}
T {2 emitters: 0.75 mA each} 680 60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 880 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=2}
N 900 -30 900 -50 {lab=XC}
C {devices/lab_pin.sym} 900 -50 0 0 {name=l17 sig_type=std_logic lab=XC}
N 860 0 840 0 {lab=B}
C {devices/lab_pin.sym} 840 0 0 0 {name=l18 sig_type=std_logic lab=B}
N 900 30 900 50 {lab=E}
C {devices/lab_pin.sym} 900 50 0 0 {name=l19 sig_type=std_logic lab=E}
N 900 0 920 0 {lab=VSS}
C {devices/lab_pin.sym} 920 0 2 0 {name=l20 sig_type=std_logic lab=VSS}
T {2 emitters: 0.75 mA each} 840 60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1040 0 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=2}
N 1060 -30 1060 -50 {lab=XC}
C {devices/lab_pin.sym} 1060 -50 0 0 {name=l21 sig_type=std_logic lab=XC}
N 1020 0 1000 0 {lab=B}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l22 sig_type=std_logic lab=B}
N 1060 30 1060 50 {lab=E}
C {devices/lab_pin.sym} 1060 50 0 0 {name=l23 sig_type=std_logic lab=E}
N 1060 0 1080 0 {lab=VSS}
C {devices/lab_pin.sym} 1080 0 2 0 {name=l24 sig_type=std_logic lab=VSS}
T {2 emitters: 0.75 mA each} 1000 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=RE1 w=20e-6 l=1.655e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 270 0 250 {lab=E}
C {devices/lab_pin.sym} 0 250 0 0 {name=l25 sig_type=std_logic lab=E}
N 0 330 0 350 {lab=E2}
C {devices/lab_pin.sym} 0 350 0 0 {name=l26 sig_type=std_logic lab=E2}
T {25 ohm unbypassed: linearity} -40 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 300 0 0 {name=RE2 w=20e-6 l=0.885e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 200 270 200 250 {lab=E2}
C {devices/lab_pin.sym} 200 250 0 0 {name=l27 sig_type=std_logic lab=E2}
N 200 330 200 350 {lab=VSS}
C {devices/lab_pin.sym} 200 350 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {15 ohm bypassed: gain} 160 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 300 0 0 {name=CBYP model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
N 400 270 400 250 {lab=E2}
C {devices/lab_pin.sym} 400 250 0 0 {name=l29 sig_type=std_logic lab=E2}
N 400 330 400 350 {lab=VSS}
C {devices/lab_pin.sym} 400 350 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {2.4 pF: 11 ohm at 6 GHz} 360 360 0 0 0.2 0.2 {}
C {devices/nhv.sym} 600 300 0 0 {name=M1 w=440u l=0.45u ng=44 as=86.6p ad=83.6p ps=477.32u pd=456.72u spiceprefix=X}
N 620 270 620 250 {lab=D}
C {devices/lab_pin.sym} 620 250 0 0 {name=l31 sig_type=std_logic lab=D}
N 580 300 560 300 {lab=VCAS}
C {devices/lab_pin.sym} 560 300 0 0 {name=l32 sig_type=std_logic lab=VCAS}
N 620 330 620 350 {lab=XC}
C {devices/lab_pin.sym} 620 350 0 0 {name=l33 sig_type=std_logic lab=XC}
N 620 300 640 300 {lab=VSS}
C {devices/lab_pin.sym} 640 300 2 0 {name=l34 sig_type=std_logic lab=VSS}
T {44 x 10u: VGS 1.07 V; VCAS 2.35 V at tt holds the HBTs at VCE 1.0 V} 560 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 300 0 0 {name=CCAS model=cap_cmim w=32e-6 l=32e-6 m=1 spiceprefix=X}
N 800 270 800 250 {lab=VCAS}
C {devices/lab_pin.sym} 800 250 0 0 {name=l35 sig_type=std_logic lab=VCAS}
N 800 330 800 350 {lab=VSS}
C {devices/lab_pin.sym} 800 350 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {1.5 pF: gate AC ground, fast VCAS start} 760 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 300 0 0 {name=RL w=15e-6 l=6.66e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1000 270 1000 250 {lab=VDD}
C {devices/lab_pin.sym} 1000 250 0 0 {name=l37 sig_type=std_logic lab=VDD}
N 1000 330 1000 350 {lab=D}
C {devices/lab_pin.sym} 1000 350 0 0 {name=l38 sig_type=std_logic lab=D}
T {120 ohm: 0.9 V drop} 960 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 300 0 0 {name=COUT model=cap_cmim w=20e-6 l=60e-6 m=1 spiceprefix=X}
N 1200 270 1200 250 {lab=D}
C {devices/lab_pin.sym} 1200 250 0 0 {name=l39 sig_type=std_logic lab=D}
N 1200 330 1200 350 {lab=OUT}
C {devices/lab_pin.sym} 1200 350 0 0 {name=l40 sig_type=std_logic lab=OUT}
T {1.8 pF: offsets part of bond wire} 1160 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 300 0 0 {name=CDEC1 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
N 1400 270 1400 250 {lab=VDD}
C {devices/lab_pin.sym} 1400 250 0 0 {name=l41 sig_type=std_logic lab=VDD}
N 1400 330 1400 350 {lab=VSS}
C {devices/lab_pin.sym} 1400 350 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {5 pF: rail decoupling} 1360 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 300 0 0 {name=CDEC2 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
N 1600 270 1600 250 {lab=VDD}
C {devices/lab_pin.sym} 1600 250 0 0 {name=l43 sig_type=std_logic lab=VDD}
N 1600 330 1600 350 {lab=VSS}
C {devices/lab_pin.sym} 1600 350 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {5 pF: rail decoupling} 1560 360 0 0 0.2 0.2 {}
