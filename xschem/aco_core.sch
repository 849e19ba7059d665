v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {T0, T1: reactance trim code (0 or VDD, strapped on the board)} -200 -680 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -600 0 0 {name=p1 lab=B}
C {devices/iopin.sym} -200 -560 0 0 {name=p2 lab=C}
C {devices/iopin.sym} -200 -520 0 0 {name=p3 lab=VCC}
C {devices/ipin.sym} -200 -480 0 0 {name=p4 lab=VB}
C {devices/iopin.sym} -200 -440 0 0 {name=p5 lab=VSSC}
C {devices/ipin.sym} -200 -400 0 0 {name=p6 lab=T0}
C {devices/ipin.sym} -200 -360 0 0 {name=p7 lab=T1}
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
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=CBE model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
N 0 270 0 250 {lab=B}
C {devices/lab_pin.sym} 0 250 0 0 {name=l17 sig_type=std_logic lab=B}
N 0 330 0 350 {lab=E}
C {devices/lab_pin.sym} 0 350 0 0 {name=l18 sig_type=std_logic lab=E}
T {0.38 pF: best -R over the corners} -40 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 300 0 0 {name=CE model=cap_cmim w=18.9u l=18.9u m=1 spiceprefix=X}
N 200 270 200 250 {lab=E}
C {devices/lab_pin.sym} 200 250 0 0 {name=l19 sig_type=std_logic lab=E}
N 200 330 200 350 {lab=VSSC}
C {devices/lab_pin.sym} 200 350 0 0 {name=l20 sig_type=std_logic lab=VSSC}
T {0.54 pF fixed: code 0 with the bank off} 160 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 300 0 0 {name=RE w=12u l=3u model=rppd body=VSSC spiceprefix=X b=0 m=1}
N 400 270 400 250 {lab=E}
C {devices/lab_pin.sym} 400 250 0 0 {name=l21 sig_type=std_logic lab=E}
N 400 330 400 350 {lab=VSSC}
C {devices/lab_pin.sym} 400 350 0 0 {name=l22 sig_type=std_logic lab=VSSC}
T {73 ohm: 0.6 V, the DC path} 360 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 300 0 0 {name=RB w=1u l=8u model=rppd body=VSSC spiceprefix=X b=0 m=1}
N 600 270 600 250 {lab=VB}
C {devices/lab_pin.sym} 600 250 0 0 {name=l23 sig_type=std_logic lab=VB}
N 600 330 600 350 {lab=B}
C {devices/lab_pin.sym} 600 350 0 0 {name=l24 sig_type=std_logic lab=B}
T {2 kohm: light base loading} 560 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 300 0 0 {name=RC w=16u l=1.6u model=rppd body=VSSC spiceprefix=X b=0 m=1}
N 800 270 800 250 {lab=VCC}
C {devices/lab_pin.sym} 800 250 0 0 {name=l25 sig_type=std_logic lab=VCC}
N 800 330 800 350 {lab=C}
C {devices/lab_pin.sym} 800 350 0 0 {name=l26 sig_type=std_logic lab=C}
T {30 ohm: VCE swing within 0.4 to 1.5 V} 760 360 0 0 0.2 0.2 {}
T {EMITTER TRIM BANK} -40 480 0 0 0.3 0.3 {}
T {Thin-oxide switches: the hv NMOS junction loses Q 5 when off. Each gate sees a third of the strap through its divider.} -40 510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=CT0 model=cap_cmim w=16.1u l=16.1u m=1 spiceprefix=X}
N 0 570 0 550 {lab=E}
C {devices/lab_pin.sym} 0 550 0 0 {name=l27 sig_type=std_logic lab=E}
N 0 630 0 650 {lab=D0}
C {devices/lab_pin.sym} 0 650 0 0 {name=l28 sig_type=std_logic lab=D0}
T {bit 0: 0.39 pF, 0.31 pF step} -40 660 0 0 0.2 0.2 {}
C {devices/nlv.sym} 200 600 0 0 {name=MT0 w=210u l=0.13u ng=20 as=43.05p ad=39.9p ps=239.2u pd=217.6u spiceprefix=X}
N 220 570 220 550 {lab=D0}
C {devices/lab_pin.sym} 220 550 0 0 {name=l29 sig_type=std_logic lab=D0}
N 180 600 160 600 {lab=G0}
C {devices/lab_pin.sym} 160 600 0 0 {name=l30 sig_type=std_logic lab=G0}
N 220 630 220 650 {lab=VSSC}
C {devices/lab_pin.sym} 220 650 0 0 {name=l31 sig_type=std_logic lab=VSSC}
N 220 600 240 600 {lab=VSSC}
C {devices/lab_pin.sym} 240 600 2 0 {name=l32 sig_type=std_logic lab=VSSC}
T {5 ohm on; off 0.1 pF} 160 660 0 0 0.2 0.2 {}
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
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=CT1 model=cap_cmim w=22.8u l=22.8u m=1 spiceprefix=X}
N 0 870 0 850 {lab=E}
C {devices/lab_pin.sym} 0 850 0 0 {name=l39 sig_type=std_logic lab=E}
N 0 930 0 950 {lab=D1}
C {devices/lab_pin.sym} 0 950 0 0 {name=l40 sig_type=std_logic lab=D1}
T {bit 1: twice bit 0} -40 960 0 0 0.2 0.2 {}
C {devices/nlv.sym} 200 900 0 0 {name=MT1 w=420u l=0.13u ng=40 as=82.95p ad=79.8p ps=456.8u pd=435.2u spiceprefix=X}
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
