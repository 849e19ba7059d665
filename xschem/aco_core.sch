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
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RD w=0.5u l=160u model=rppd body=VSSC spiceprefix=X b=0 m=1}
N 0 570 0 550 {lab=EN}
C {devices/lab_pin.sym} 0 550 0 0 {name=l43 sig_type=std_logic lab=EN}
N 0 630 0 650 {lab=D0}
C {devices/lab_pin.sym} 0 650 0 0 {name=l44 sig_type=std_logic lab=D0}
T {84 kohm delay} -40 660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 600 0 0 {name=CD model=cap_cmim w=46.90u l=46.90u m=1 spiceprefix=X}
N 200 570 200 550 {lab=D0}
C {devices/lab_pin.sym} 200 550 0 0 {name=l45 sig_type=std_logic lab=D0}
N 200 630 200 650 {lab=VSSC}
C {devices/lab_pin.sym} 200 650 0 0 {name=l46 sig_type=std_logic lab=VSSC}
T {3.3 pF: fires ~100 ns after EN} 160 660 0 0 0.2 0.2 {}
C {devices/nhv.sym} 400 600 0 0 {name=MN1 w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
N 420 570 420 550 {lab=D1}
C {devices/lab_pin.sym} 420 550 0 0 {name=l47 sig_type=std_logic lab=D1}
N 380 600 360 600 {lab=D0}
C {devices/lab_pin.sym} 360 600 0 0 {name=l48 sig_type=std_logic lab=D0}
N 420 630 420 650 {lab=VSSC}
C {devices/lab_pin.sym} 420 650 0 0 {name=l49 sig_type=std_logic lab=VSSC}
N 420 600 440 600 {lab=VSSC}
C {devices/lab_pin.sym} 440 600 2 0 {name=l50 sig_type=std_logic lab=VSSC}
T {taper x3} 360 660 0 0 0.2 0.2 {}
C {devices/phv.sym} 400 800 0 0 {name=MP1 w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u spiceprefix=X}
N 420 770 420 750 {lab=D1}
C {devices/lab_pin.sym} 420 750 0 0 {name=l51 sig_type=std_logic lab=D1}
N 380 800 360 800 {lab=D0}
C {devices/lab_pin.sym} 360 800 0 0 {name=l52 sig_type=std_logic lab=D0}
N 420 830 420 850 {lab=VCC}
C {devices/lab_pin.sym} 420 850 0 0 {name=l53 sig_type=std_logic lab=VCC}
N 420 800 440 800 {lab=VCC}
C {devices/lab_pin.sym} 440 800 2 0 {name=l54 sig_type=std_logic lab=VCC}
T {taper x3} 360 860 0 0 0.2 0.2 {}
C {devices/nhv.sym} 600 600 0 0 {name=MN2 w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u spiceprefix=X}
N 620 570 620 550 {lab=D2}
C {devices/lab_pin.sym} 620 550 0 0 {name=l55 sig_type=std_logic lab=D2}
N 580 600 560 600 {lab=D1}
C {devices/lab_pin.sym} 560 600 0 0 {name=l56 sig_type=std_logic lab=D1}
N 620 630 620 650 {lab=VSSC}
C {devices/lab_pin.sym} 620 650 0 0 {name=l57 sig_type=std_logic lab=VSSC}
N 620 600 640 600 {lab=VSSC}
C {devices/lab_pin.sym} 640 600 2 0 {name=l58 sig_type=std_logic lab=VSSC}
T {taper x3} 560 660 0 0 0.2 0.2 {}
C {devices/phv.sym} 600 800 0 0 {name=MP2 w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u spiceprefix=X}
N 620 770 620 750 {lab=D2}
C {devices/lab_pin.sym} 620 750 0 0 {name=l59 sig_type=std_logic lab=D2}
N 580 800 560 800 {lab=D1}
C {devices/lab_pin.sym} 560 800 0 0 {name=l60 sig_type=std_logic lab=D1}
N 620 830 620 850 {lab=VCC}
C {devices/lab_pin.sym} 620 850 0 0 {name=l61 sig_type=std_logic lab=VCC}
N 620 800 640 800 {lab=VCC}
C {devices/lab_pin.sym} 640 800 2 0 {name=l62 sig_type=std_logic lab=VCC}
T {taper x3} 560 860 0 0 0.2 0.2 {}
C {devices/nhv.sym} 800 600 0 0 {name=MN3 w=9u l=0.45u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u spiceprefix=X}
N 820 570 820 550 {lab=D3}
C {devices/lab_pin.sym} 820 550 0 0 {name=l63 sig_type=std_logic lab=D3}
N 780 600 760 600 {lab=D2}
C {devices/lab_pin.sym} 760 600 0 0 {name=l64 sig_type=std_logic lab=D2}
N 820 630 820 650 {lab=VSSC}
C {devices/lab_pin.sym} 820 650 0 0 {name=l65 sig_type=std_logic lab=VSSC}
N 820 600 840 600 {lab=VSSC}
C {devices/lab_pin.sym} 840 600 2 0 {name=l66 sig_type=std_logic lab=VSSC}
T {taper x3} 760 660 0 0 0.2 0.2 {}
C {devices/phv.sym} 800 800 0 0 {name=MP3 w=18u l=0.45u ng=2 as=6.12p ad=3.06p ps=37.36u pd=18.68u spiceprefix=X}
N 820 770 820 750 {lab=D3}
C {devices/lab_pin.sym} 820 750 0 0 {name=l67 sig_type=std_logic lab=D3}
N 780 800 760 800 {lab=D2}
C {devices/lab_pin.sym} 760 800 0 0 {name=l68 sig_type=std_logic lab=D2}
N 820 830 820 850 {lab=VCC}
C {devices/lab_pin.sym} 820 850 0 0 {name=l69 sig_type=std_logic lab=VCC}
N 820 800 840 800 {lab=VCC}
C {devices/lab_pin.sym} 840 800 2 0 {name=l70 sig_type=std_logic lab=VCC}
T {taper x3} 760 860 0 0 0.2 0.2 {}
C {devices/nhv.sym} 1000 600 0 0 {name=MN4 w=27u l=0.45u ng=3 as=6.12p ad=6.12p ps=37.36u pd=37.36u spiceprefix=X}
N 1020 570 1020 550 {lab=D4}
C {devices/lab_pin.sym} 1020 550 0 0 {name=l71 sig_type=std_logic lab=D4}
N 980 600 960 600 {lab=D3}
C {devices/lab_pin.sym} 960 600 0 0 {name=l72 sig_type=std_logic lab=D3}
N 1020 630 1020 650 {lab=VSSC}
C {devices/lab_pin.sym} 1020 650 0 0 {name=l73 sig_type=std_logic lab=VSSC}
N 1020 600 1040 600 {lab=VSSC}
C {devices/lab_pin.sym} 1040 600 2 0 {name=l74 sig_type=std_logic lab=VSSC}
T {edge near 170 ps} 960 660 0 0 0.2 0.2 {}
C {devices/phv.sym} 1000 800 0 0 {name=MP4 w=54u l=0.45u ng=6 as=12.24p ad=9.18p ps=74.72u pd=56.04u spiceprefix=X}
N 1020 770 1020 750 {lab=D4}
C {devices/lab_pin.sym} 1020 750 0 0 {name=l75 sig_type=std_logic lab=D4}
N 980 800 960 800 {lab=D3}
C {devices/lab_pin.sym} 960 800 0 0 {name=l76 sig_type=std_logic lab=D3}
N 1020 830 1020 850 {lab=VCC}
C {devices/lab_pin.sym} 1020 850 0 0 {name=l77 sig_type=std_logic lab=VCC}
N 1020 800 1040 800 {lab=VCC}
C {devices/lab_pin.sym} 1040 800 2 0 {name=l78 sig_type=std_logic lab=VCC}
T {edge near 170 ps} 960 860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 600 0 0 {name=CK model=cap_cmim w=14.14u l=14.14u m=1 spiceprefix=X}
N 1200 570 1200 550 {lab=D4}
C {devices/lab_pin.sym} 1200 550 0 0 {name=l79 sig_type=std_logic lab=D4}
N 1200 630 1200 650 {lab=KB}
C {devices/lab_pin.sym} 1200 650 0 0 {name=l80 sig_type=std_logic lab=KB}
T {0.3 pF: ~300 ps base pulse} 1160 660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 600 0 0 {name=RK w=1u l=4u model=rppd body=VSSC spiceprefix=X b=0 m=1}
N 1400 570 1400 550 {lab=KB}
C {devices/lab_pin.sym} 1400 550 0 0 {name=l81 sig_type=std_logic lab=KB}
N 1400 630 1400 650 {lab=VSSC}
C {devices/lab_pin.sym} 1400 650 0 0 {name=l82 sig_type=std_logic lab=VSSC}
T {1 kohm: holds QK off} 1360 660 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1600 600 0 0 {name=QK model=npn13G2 spiceprefix=X Nx=1}
N 1620 570 1620 550 {lab=B}
C {devices/lab_pin.sym} 1620 550 0 0 {name=l83 sig_type=std_logic lab=B}
N 1580 600 1560 600 {lab=KB}
C {devices/lab_pin.sym} 1560 600 0 0 {name=l84 sig_type=std_logic lab=KB}
N 1620 630 1620 650 {lab=VSSC}
C {devices/lab_pin.sym} 1620 650 0 0 {name=l85 sig_type=std_logic lab=VSSC}
N 1620 600 1640 600 {lab=VSSC}
C {devices/lab_pin.sym} 1640 600 2 0 {name=l86 sig_type=std_logic lab=VSSC}
T {one emitter: light load on B} 1560 660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 900 0 0 {name=CP1 model=cparasitic C=20f spiceprefix=X}
N 0 870 0 850 {lab=B}
C {devices/lab_pin.sym} 0 850 0 0 {name=l87 sig_type=std_logic lab=B}
N 0 930 0 950 {lab=VSSC}
C {devices/lab_pin.sym} 0 950 0 0 {name=l88 sig_type=std_logic lab=VSSC}
T {base bus to pad} -40 960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 900 0 0 {name=CP2 model=cparasitic C=20f spiceprefix=X}
N 200 870 200 850 {lab=E}
C {devices/lab_pin.sym} 200 850 0 0 {name=l89 sig_type=std_logic lab=E}
N 200 930 200 950 {lab=VSSC}
C {devices/lab_pin.sym} 200 950 0 0 {name=l90 sig_type=std_logic lab=VSSC}
T {emitter bus} 160 960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 900 0 0 {name=CP3 model=cparasitic C=30f spiceprefix=X}
N 400 870 400 850 {lab=C}
C {devices/lab_pin.sym} 400 850 0 0 {name=l91 sig_type=std_logic lab=C}
N 400 930 400 950 {lab=VSSC}
C {devices/lab_pin.sym} 400 950 0 0 {name=l92 sig_type=std_logic lab=VSSC}
T {collector bus to buffer} 360 960 0 0 0.2 0.2 {}
