v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {T0, T1, T2: reactance trim code (0 or VDD, strapped on the board)} -200 -680 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -600 0 0 {name=p1 lab=B}
C {devices/iopin.sym} -200 -560 0 0 {name=p2 lab=C}
C {devices/iopin.sym} -200 -520 0 0 {name=p3 lab=VCC}
C {devices/ipin.sym} -200 -480 0 0 {name=p4 lab=VB}
C {devices/iopin.sym} -200 -440 0 0 {name=p5 lab=VSSC}
C {devices/ipin.sym} -200 -400 0 0 {name=p6 lab=T0}
C {devices/ipin.sym} -200 -360 0 0 {name=p7 lab=T1}
C {devices/ipin.sym} -200 -320 0 0 {name=p8 lab=T2}
T {CORE HBTS} -40 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=2}
N 20 -30 20 -50 {lab=C}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l1 sig_type=std_logic lab=C}
N -20 0 -40 0 {lab=B}
C {devices/lab_pin.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=B}
N 20 30 20 50 {lab=E}
C {devices/lab_pin.sym} 20 50 0 0 {name=l3 sig_type=std_logic lab=E}
N 20 0 40 0 {lab=VSSC}
C {devices/lab_pin.sym} 40 0 2 0 {name=l4 sig_type=std_logic lab=VSSC}
T {1 mA an emitter: fewer, denser emitters give the most -R} -40 60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 160 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=2}
N 180 -30 180 -50 {lab=C}
C {devices/lab_pin.sym} 180 -50 0 0 {name=l5 sig_type=std_logic lab=C}
N 140 0 120 0 {lab=B}
C {devices/lab_pin.sym} 120 0 0 0 {name=l6 sig_type=std_logic lab=B}
N 180 30 180 50 {lab=E}
C {devices/lab_pin.sym} 180 50 0 0 {name=l7 sig_type=std_logic lab=E}
N 180 0 200 0 {lab=VSSC}
C {devices/lab_pin.sym} 200 0 2 0 {name=l8 sig_type=std_logic lab=VSSC}
C {sg13g2_pr/npn13G2.sym} 320 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=2}
N 340 -30 340 -50 {lab=C}
C {devices/lab_pin.sym} 340 -50 0 0 {name=l9 sig_type=std_logic lab=C}
N 300 0 280 0 {lab=B}
C {devices/lab_pin.sym} 280 0 0 0 {name=l10 sig_type=std_logic lab=B}
N 340 30 340 50 {lab=E}
C {devices/lab_pin.sym} 340 50 0 0 {name=l11 sig_type=std_logic lab=E}
N 340 0 360 0 {lab=VSSC}
C {devices/lab_pin.sym} 360 0 2 0 {name=l12 sig_type=std_logic lab=VSSC}
C {sg13g2_pr/npn13G2.sym} 480 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=2}
N 500 -30 500 -50 {lab=C}
C {devices/lab_pin.sym} 500 -50 0 0 {name=l13 sig_type=std_logic lab=C}
N 460 0 440 0 {lab=B}
C {devices/lab_pin.sym} 440 0 0 0 {name=l14 sig_type=std_logic lab=B}
N 500 30 500 50 {lab=E}
C {devices/lab_pin.sym} 500 50 0 0 {name=l15 sig_type=std_logic lab=E}
N 500 0 520 0 {lab=VSSC}
C {devices/lab_pin.sym} 520 0 2 0 {name=l16 sig_type=std_logic lab=VSSC}
T {FEEDBACK AND BIAS} -40 180 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=CBE model=cap_cmim w=22u l=22u m=1 spiceprefix=X}
N 0 270 0 250 {lab=B}
C {devices/lab_pin.sym} 0 250 0 0 {name=l17 sig_type=std_logic lab=B}
N 0 330 0 350 {lab=E}
C {devices/lab_pin.sym} 0 350 0 0 {name=l18 sig_type=std_logic lab=E}
T {0.73 pF: its MIM corner sets half the reactance spread of 0.38 pF} -40 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 300 0 0 {name=CE model=cap_cmim w=21.3u l=21.3u m=1 spiceprefix=X}
N 200 270 200 250 {lab=E}
C {devices/lab_pin.sym} 200 250 0 0 {name=l19 sig_type=std_logic lab=E}
N 200 330 200 350 {lab=VSSC}
C {devices/lab_pin.sym} 200 350 0 0 {name=l20 sig_type=std_logic lab=VSSC}
T {0.68 pF fixed: code 0 with the bank off} 160 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 300 0 0 {name=RREF w=1u l=4.6u model=rppd body=VSSC spiceprefix=X b=0 m=1}
N 400 270 400 250 {lab=VB}
C {devices/lab_pin.sym} 400 250 0 0 {name=l21 sig_type=std_logic lab=VB}
N 400 330 400 350 {lab=VT}
C {devices/lab_pin.sym} 400 350 0 0 {name=l22 sig_type=std_logic lab=VT}
T {1.3 kohm: VB into the sink mirror, 0.35 mA} 360 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 300 0 0 {name=RB w=1u l=5.6u model=rppd body=VSSC spiceprefix=X b=0 m=1}
N 600 270 600 250 {lab=VB}
C {devices/lab_pin.sym} 600 250 0 0 {name=l23 sig_type=std_logic lab=VB}
N 600 330 600 350 {lab=B}
C {devices/lab_pin.sym} 600 350 0 0 {name=l24 sig_type=std_logic lab=B}
T {1.4 kohm: the board DC block charges in 7 ns} 560 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 300 0 0 {name=RC w=16u l=1.6u model=rppd body=VSSC spiceprefix=X b=0 m=1}
N 800 270 800 250 {lab=VCC}
C {devices/lab_pin.sym} 800 250 0 0 {name=l25 sig_type=std_logic lab=VCC}
N 800 330 800 350 {lab=C}
C {devices/lab_pin.sym} 800 350 0 0 {name=l26 sig_type=std_logic lab=C}
T {30 ohm: VCE swing within 0.4 to 1.5 V} 760 360 0 0 0.2 0.2 {}
T {EMITTER TRIM BANK} -40 480 0 0 0.3 0.3 {}
T {Thin-oxide switches: the hv NMOS junction loses Q 5 when off. Each gate sees a third of the strap through its divider.} -40 510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=CT0 model=cap_cmim w=11.3u l=11.3u m=1 spiceprefix=X}
N 0 570 0 550 {lab=E}
C {devices/lab_pin.sym} 0 550 0 0 {name=l27 sig_type=std_logic lab=E}
N 0 630 0 650 {lab=D0}
C {devices/lab_pin.sym} 0 650 0 0 {name=l28 sig_type=std_logic lab=D0}
T {bit 0: 0.19 pF step} -40 660 0 0 0.2 0.2 {}
C {devices/nlv.sym} 200 600 0 0 {name=MT0 w=100u l=0.13u ng=5 as=19.5p ad=18p ps=119u pd=108u spiceprefix=X}
N 220 570 220 550 {lab=D0}
C {devices/lab_pin.sym} 220 550 0 0 {name=l29 sig_type=std_logic lab=D0}
N 180 600 160 600 {lab=G0}
C {devices/lab_pin.sym} 160 600 0 0 {name=l30 sig_type=std_logic lab=G0}
N 220 630 220 650 {lab=VSSC}
C {devices/lab_pin.sym} 220 650 0 0 {name=l31 sig_type=std_logic lab=VSSC}
N 220 600 240 600 {lab=VSSC}
C {devices/lab_pin.sym} 240 600 2 0 {name=l32 sig_type=std_logic lab=VSSC}
T {540 um a pF: on-state Q near 25 at 6 GHz} 160 660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 600 0 0 {name=RT0A w=0.5u l=34u model=rppd body=VSSC spiceprefix=X b=0 m=1}
N 400 570 400 550 {lab=T0}
C {devices/lab_pin.sym} 400 550 0 0 {name=l33 sig_type=std_logic lab=T0}
N 400 630 400 650 {lab=G0}
C {devices/lab_pin.sym} 400 650 0 0 {name=l34 sig_type=std_logic lab=G0}
T {18 kohm} 360 660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 600 0 0 {name=RT0B w=0.5u l=19u model=rppd body=VSSC spiceprefix=X b=0 m=1}
N 600 570 600 550 {lab=G0}
C {devices/lab_pin.sym} 600 550 0 0 {name=l35 sig_type=std_logic lab=G0}
N 600 630 600 650 {lab=VSSC}
C {devices/lab_pin.sym} 600 650 0 0 {name=l36 sig_type=std_logic lab=VSSC}
T {10 kohm: gate 1.0 to 1.3 V} 560 660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 600 0 0 {name=CG0 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
N 800 570 800 550 {lab=G0}
C {devices/lab_pin.sym} 800 550 0 0 {name=l37 sig_type=std_logic lab=G0}
N 800 630 800 650 {lab=VSSC}
C {devices/lab_pin.sym} 800 650 0 0 {name=l38 sig_type=std_logic lab=VSSC}
T {gate held at RF ground} 760 660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=CT1 model=cap_cmim w=15.9u l=15.9u m=1 spiceprefix=X}
N 0 870 0 850 {lab=E}
C {devices/lab_pin.sym} 0 850 0 0 {name=l39 sig_type=std_logic lab=E}
N 0 930 0 950 {lab=D1}
C {devices/lab_pin.sym} 0 950 0 0 {name=l40 sig_type=std_logic lab=D1}
T {bit 1: twice bit 0} -40 960 0 0 0.2 0.2 {}
C {devices/nlv.sym} 200 900 0 0 {name=MT1 w=200u l=0.13u ng=10 as=39p ad=36p ps=238u pd=216u spiceprefix=X}
N 220 870 220 850 {lab=D1}
C {devices/lab_pin.sym} 220 850 0 0 {name=l41 sig_type=std_logic lab=D1}
N 180 900 160 900 {lab=G1}
C {devices/lab_pin.sym} 160 900 0 0 {name=l42 sig_type=std_logic lab=G1}
N 220 930 220 950 {lab=VSSC}
C {devices/lab_pin.sym} 220 950 0 0 {name=l43 sig_type=std_logic lab=VSSC}
N 220 900 240 900 {lab=VSSC}
C {devices/lab_pin.sym} 240 900 2 0 {name=l44 sig_type=std_logic lab=VSSC}
C {sg13g2_pr/rppd.sym} 400 900 0 0 {name=RT1A w=0.5u l=34u model=rppd body=VSSC spiceprefix=X b=0 m=1}
N 400 870 400 850 {lab=T1}
C {devices/lab_pin.sym} 400 850 0 0 {name=l45 sig_type=std_logic lab=T1}
N 400 930 400 950 {lab=G1}
C {devices/lab_pin.sym} 400 950 0 0 {name=l46 sig_type=std_logic lab=G1}
C {sg13g2_pr/rppd.sym} 600 900 0 0 {name=RT1B w=0.5u l=19u model=rppd body=VSSC spiceprefix=X b=0 m=1}
N 600 870 600 850 {lab=G1}
C {devices/lab_pin.sym} 600 850 0 0 {name=l47 sig_type=std_logic lab=G1}
N 600 930 600 950 {lab=VSSC}
C {devices/lab_pin.sym} 600 950 0 0 {name=l48 sig_type=std_logic lab=VSSC}
C {sg13g2_pr/cap_cmim.sym} 800 900 0 0 {name=CG1 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
N 800 870 800 850 {lab=G1}
C {devices/lab_pin.sym} 800 850 0 0 {name=l49 sig_type=std_logic lab=G1}
N 800 930 800 950 {lab=VSSC}
C {devices/lab_pin.sym} 800 950 0 0 {name=l50 sig_type=std_logic lab=VSSC}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=CT2 model=cap_cmim w=22.5u l=22.5u m=1 spiceprefix=X}
N 0 1170 0 1150 {lab=E}
C {devices/lab_pin.sym} 0 1150 0 0 {name=l51 sig_type=std_logic lab=E}
N 0 1230 0 1250 {lab=D2}
C {devices/lab_pin.sym} 0 1250 0 0 {name=l52 sig_type=std_logic lab=D2}
T {bit 2: twice bit 1} -40 1260 0 0 0.2 0.2 {}
C {devices/nlv.sym} 200 1200 0 0 {name=MT2 w=400u l=0.13u ng=20 as=78p ad=72p ps=476u pd=433u spiceprefix=X}
N 220 1170 220 1150 {lab=D2}
C {devices/lab_pin.sym} 220 1150 0 0 {name=l53 sig_type=std_logic lab=D2}
N 180 1200 160 1200 {lab=G2}
C {devices/lab_pin.sym} 160 1200 0 0 {name=l54 sig_type=std_logic lab=G2}
N 220 1230 220 1250 {lab=VSSC}
C {devices/lab_pin.sym} 220 1250 0 0 {name=l55 sig_type=std_logic lab=VSSC}
N 220 1200 240 1200 {lab=VSSC}
C {devices/lab_pin.sym} 240 1200 2 0 {name=l56 sig_type=std_logic lab=VSSC}
C {sg13g2_pr/rppd.sym} 400 1200 0 0 {name=RT2A w=0.5u l=34u model=rppd body=VSSC spiceprefix=X b=0 m=1}
N 400 1170 400 1150 {lab=T2}
C {devices/lab_pin.sym} 400 1150 0 0 {name=l57 sig_type=std_logic lab=T2}
N 400 1230 400 1250 {lab=G2}
C {devices/lab_pin.sym} 400 1250 0 0 {name=l58 sig_type=std_logic lab=G2}
C {sg13g2_pr/rppd.sym} 600 1200 0 0 {name=RT2B w=0.5u l=19u model=rppd body=VSSC spiceprefix=X b=0 m=1}
N 600 1170 600 1150 {lab=G2}
C {devices/lab_pin.sym} 600 1150 0 0 {name=l59 sig_type=std_logic lab=G2}
N 600 1230 600 1250 {lab=VSSC}
C {devices/lab_pin.sym} 600 1250 0 0 {name=l60 sig_type=std_logic lab=VSSC}
C {sg13g2_pr/cap_cmim.sym} 800 1200 0 0 {name=CG2 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
N 800 1170 800 1150 {lab=G2}
C {devices/lab_pin.sym} 800 1150 0 0 {name=l61 sig_type=std_logic lab=G2}
N 800 1230 800 1250 {lab=VSSC}
C {devices/lab_pin.sym} 800 1250 0 0 {name=l62 sig_type=std_logic lab=VSSC}
T {EMITTER CURRENT SINK} -40 1380 0 0 0.3 0.3 {}
T {A sink in place of an emitter resistor: RE's loss at 6 GHz gave the device line its AM-PM (w RE C_E near 1.3).} -40 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1500 0 0 {name=QT1 model=npn13G2 spiceprefix=X Nx=2}
N 20 1470 20 1450 {lab=E}
C {devices/lab_pin.sym} 20 1450 0 0 {name=l63 sig_type=std_logic lab=E}
N -20 1500 -40 1500 {lab=VT}
C {devices/lab_pin.sym} -40 1500 0 0 {name=l64 sig_type=std_logic lab=VT}
N 20 1530 20 1550 {lab=ET}
C {devices/lab_pin.sym} 20 1550 0 0 {name=l65 sig_type=std_logic lab=ET}
N 20 1500 40 1500 {lab=VSSC}
C {devices/lab_pin.sym} 40 1500 2 0 {name=l66 sig_type=std_logic lab=VSSC}
T {2 mA an emitter} -40 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 160 1500 0 0 {name=QT2 model=npn13G2 spiceprefix=X Nx=2}
N 180 1470 180 1450 {lab=E}
C {devices/lab_pin.sym} 180 1450 0 0 {name=l67 sig_type=std_logic lab=E}
N 140 1500 120 1500 {lab=VT}
C {devices/lab_pin.sym} 120 1500 0 0 {name=l68 sig_type=std_logic lab=VT}
N 180 1530 180 1550 {lab=ET}
C {devices/lab_pin.sym} 180 1550 0 0 {name=l69 sig_type=std_logic lab=ET}
N 180 1500 200 1500 {lab=VSSC}
C {devices/lab_pin.sym} 200 1500 2 0 {name=l70 sig_type=std_logic lab=VSSC}
C {sg13g2_pr/rppd.sym} 400 1500 0 0 {name=RT w=30u l=1u model=rppd body=VSSC spiceprefix=X b=0 m=1}
N 400 1470 400 1450 {lab=ET}
C {devices/lab_pin.sym} 400 1450 0 0 {name=l71 sig_type=std_logic lab=ET}
N 400 1530 400 1550 {lab=VSSC}
C {devices/lab_pin.sym} 400 1550 0 0 {name=l72 sig_type=std_logic lab=VSSC}
T {20 ohm: 0.16 V, sets the mirror ratio} 360 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 1500 0 0 {name=QR model=npn13G2 spiceprefix=X Nx=1}
N 620 1470 620 1450 {lab=VT}
C {devices/lab_pin.sym} 620 1450 0 0 {name=l73 sig_type=std_logic lab=VT}
N 580 1500 560 1500 {lab=VT}
C {devices/lab_pin.sym} 560 1500 0 0 {name=l74 sig_type=std_logic lab=VT}
N 620 1530 620 1550 {lab=ER}
C {devices/lab_pin.sym} 620 1550 0 0 {name=l75 sig_type=std_logic lab=ER}
N 620 1500 640 1500 {lab=VSSC}
C {devices/lab_pin.sym} 640 1500 2 0 {name=l76 sig_type=std_logic lab=VSSC}
T {mirror input, one emitter} 560 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 1500 0 0 {name=RR w=1u l=2u model=rppd body=VSSC spiceprefix=X b=0 m=1}
N 800 1470 800 1450 {lab=ER}
C {devices/lab_pin.sym} 800 1450 0 0 {name=l77 sig_type=std_logic lab=ER}
N 800 1530 800 1550 {lab=VSSC}
C {devices/lab_pin.sym} 800 1550 0 0 {name=l78 sig_type=std_logic lab=VSSC}
T {about 600 ohm: ratio near 22} 760 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 1500 0 0 {name=CVT model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
N 1000 1470 1000 1450 {lab=VT}
C {devices/lab_pin.sym} 1000 1450 0 0 {name=l79 sig_type=std_logic lab=VT}
N 1000 1530 1000 1550 {lab=VSSC}
C {devices/lab_pin.sym} 1000 1550 0 0 {name=l80 sig_type=std_logic lab=VSSC}
T {0.94 pF: the sink's base at RF ground} 960 1560 0 0 0.2 0.2 {}
