v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -600 0 0 {name=p1 lab=B}
C {devices/iopin.sym} -200 -560 0 0 {name=p2 lab=C}
C {devices/iopin.sym} -200 -520 0 0 {name=p3 lab=VCC}
C {devices/ipin.sym} -200 -480 0 0 {name=p4 lab=VB}
C {devices/iopin.sym} -200 -440 0 0 {name=p5 lab=VSSC}
C {devices/ipin.sym} -200 -400 0 0 {name=p6 lab=EN}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=2}
N 20 -30 20 -50 {lab=C}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l1 sig_type=std_logic lab=C}
N -20 0 -40 0 {lab=B}
C {devices/lab_pin.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=B}
N 20 30 20 50 {lab=E}
C {devices/lab_pin.sym} 20 50 0 0 {name=l3 sig_type=std_logic lab=E}
N 20 0 40 0 {lab=VSSC}
C {devices/lab_pin.sym} 40 0 2 0 {name=l4 sig_type=std_logic lab=VSSC}
T {2 emitters at 0.5 mA: low re} -40 60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 160 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=2}
N 180 -30 180 -50 {lab=C}
C {devices/lab_pin.sym} 180 -50 0 0 {name=l5 sig_type=std_logic lab=C}
N 140 0 120 0 {lab=B}
C {devices/lab_pin.sym} 120 0 0 0 {name=l6 sig_type=std_logic lab=B}
N 180 30 180 50 {lab=E}
C {devices/lab_pin.sym} 180 50 0 0 {name=l7 sig_type=std_logic lab=E}
N 180 0 200 0 {lab=VSSC}
C {devices/lab_pin.sym} 200 0 2 0 {name=l8 sig_type=std_logic lab=VSSC}
T {2 emitters at 0.5 mA: low re} 120 60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 320 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=2}
N 340 -30 340 -50 {lab=C}
C {devices/lab_pin.sym} 340 -50 0 0 {name=l9 sig_type=std_logic lab=C}
N 300 0 280 0 {lab=B}
C {devices/lab_pin.sym} 280 0 0 0 {name=l10 sig_type=std_logic lab=B}
N 340 30 340 50 {lab=E}
C {devices/lab_pin.sym} 340 50 0 0 {name=l11 sig_type=std_logic lab=E}
N 340 0 360 0 {lab=VSSC}
C {devices/lab_pin.sym} 360 0 2 0 {name=l12 sig_type=std_logic lab=VSSC}
T {2 emitters at 0.5 mA: low re} 280 60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 480 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=2}
N 500 -30 500 -50 {lab=C}
C {devices/lab_pin.sym} 500 -50 0 0 {name=l13 sig_type=std_logic lab=C}
N 460 0 440 0 {lab=B}
C {devices/lab_pin.sym} 440 0 0 0 {name=l14 sig_type=std_logic lab=B}
N 500 30 500 50 {lab=E}
C {devices/lab_pin.sym} 500 50 0 0 {name=l15 sig_type=std_logic lab=E}
N 500 0 520 0 {lab=VSSC}
C {devices/lab_pin.sym} 520 0 2 0 {name=l16 sig_type=std_logic lab=VSSC}
T {2 emitters at 0.5 mA: low re} 440 60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 640 0 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=2}
N 660 -30 660 -50 {lab=C}
C {devices/lab_pin.sym} 660 -50 0 0 {name=l17 sig_type=std_logic lab=C}
N 620 0 600 0 {lab=B}
C {devices/lab_pin.sym} 600 0 0 0 {name=l18 sig_type=std_logic lab=B}
N 660 30 660 50 {lab=E}
C {devices/lab_pin.sym} 660 50 0 0 {name=l19 sig_type=std_logic lab=E}
N 660 0 680 0 {lab=VSSC}
C {devices/lab_pin.sym} 680 0 2 0 {name=l20 sig_type=std_logic lab=VSSC}
T {2 emitters at 0.5 mA: low re} 600 60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=2}
N 820 -30 820 -50 {lab=C}
C {devices/lab_pin.sym} 820 -50 0 0 {name=l21 sig_type=std_logic lab=C}
N 780 0 760 0 {lab=B}
C {devices/lab_pin.sym} 760 0 0 0 {name=l22 sig_type=std_logic lab=B}
N 820 30 820 50 {lab=E}
C {devices/lab_pin.sym} 820 50 0 0 {name=l23 sig_type=std_logic lab=E}
N 820 0 840 0 {lab=VSSC}
C {devices/lab_pin.sym} 840 0 2 0 {name=l24 sig_type=std_logic lab=VSSC}
T {2 emitters at 0.5 mA: low re} 760 60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 960 0 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=2}
N 980 -30 980 -50 {lab=C}
C {devices/lab_pin.sym} 980 -50 0 0 {name=l25 sig_type=std_logic lab=C}
N 940 0 920 0 {lab=B}
C {devices/lab_pin.sym} 920 0 0 0 {name=l26 sig_type=std_logic lab=B}
N 980 30 980 50 {lab=E}
C {devices/lab_pin.sym} 980 50 0 0 {name=l27 sig_type=std_logic lab=E}
N 980 0 1000 0 {lab=VSSC}
C {devices/lab_pin.sym} 1000 0 2 0 {name=l28 sig_type=std_logic lab=VSSC}
T {2 emitters at 0.5 mA: low re} 920 60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1120 0 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=2}
N 1140 -30 1140 -50 {lab=C}
C {devices/lab_pin.sym} 1140 -50 0 0 {name=l29 sig_type=std_logic lab=C}
N 1100 0 1080 0 {lab=B}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l30 sig_type=std_logic lab=B}
N 1140 30 1140 50 {lab=E}
C {devices/lab_pin.sym} 1140 50 0 0 {name=l31 sig_type=std_logic lab=E}
N 1140 0 1160 0 {lab=VSSC}
C {devices/lab_pin.sym} 1160 0 2 0 {name=l32 sig_type=std_logic lab=VSSC}
T {2 emitters at 0.5 mA: low re} 1080 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=CBE model=cap_cmim w=20.00u l=20.00u m=1 spiceprefix=X}
N 0 270 0 250 {lab=B}
C {devices/lab_pin.sym} 0 250 0 0 {name=l33 sig_type=std_logic lab=B}
N 0 330 0 350 {lab=E}
C {devices/lab_pin.sym} 0 350 0 0 {name=l34 sig_type=std_logic lab=E}
T {0.6 pF swamps C_pi} -40 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 300 0 0 {name=CE model=cap_cmim w=28.05u l=28.05u m=1 spiceprefix=X}
N 200 270 200 250 {lab=E}
C {devices/lab_pin.sym} 200 250 0 0 {name=l35 sig_type=std_logic lab=E}
N 200 330 200 350 {lab=VSSC}
C {devices/lab_pin.sym} 200 350 0 0 {name=l36 sig_type=std_logic lab=VSSC}
T {1.18 pF: R_dev near -35 ohm} 160 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 300 0 0 {name=RE w=12u l=3u model=rppd body=VSSC spiceprefix=X b=0 m=1}
N 400 270 400 250 {lab=E}
C {devices/lab_pin.sym} 400 250 0 0 {name=l37 sig_type=std_logic lab=E}
N 400 330 400 350 {lab=VSSC}
C {devices/lab_pin.sym} 400 350 0 0 {name=l38 sig_type=std_logic lab=VSSC}
T {73 ohm: 0.6 V, light RF loss} 360 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 300 0 0 {name=RB w=1u l=8u model=rppd body=VSSC spiceprefix=X b=0 m=1}
N 600 270 600 250 {lab=VB}
C {devices/lab_pin.sym} 600 250 0 0 {name=l39 sig_type=std_logic lab=VB}
N 600 330 600 350 {lab=B}
C {devices/lab_pin.sym} 600 350 0 0 {name=l40 sig_type=std_logic lab=B}
T {2 kohm: light base loading} 560 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 300 0 0 {name=RC w=11u l=2u model=rppd body=VSSC spiceprefix=X b=0 m=1}
N 800 270 800 250 {lab=VCC}
C {devices/lab_pin.sym} 800 250 0 0 {name=l41 sig_type=std_logic lab=VCC}
N 800 330 800 350 {lab=C}
C {devices/lab_pin.sym} 800 350 0 0 {name=l42 sig_type=std_logic lab=C}
T {53 ohm: VCE 0.95 V} 760 360 0 0 0.2 0.2 {}
