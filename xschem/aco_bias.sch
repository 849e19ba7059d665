v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -540 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -480 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} -400 -420 0 0 {name=p4 lab=IREF}
C {devices/opin.sym} -400 -360 0 0 {name=p5 lab=VB}
C {devices/opin.sym} -400 -300 0 0 {name=p6 lab=VBUF}
C {devices/opin.sym} -400 -240 0 0 {name=p7 lab=VCAS}
C {devices/opin.sym} -400 -180 0 0 {name=p8 lab=VREF}
C {devices/opin.sym} -400 -120 0 0 {name=p9 lab=IBL}
C {devices/phv.sym} 200 -600 0 0 {name=MI1 w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u spiceprefix=X}
N 220 -630 220 -650 {lab=ENB}
C {devices/lab_pin.sym} 220 -650 3 0 {name=l_0_d lab=ENB}
N 180 -600 160 -600 {lab=EN}
C {devices/lab_pin.sym} 160 -600 0 0 {name=l_0_g lab=EN}
N 220 -570 220 -550 {lab=VDD}
C {devices/lab_pin.sym} 220 -550 1 0 {name=l_0_s lab=VDD}
N 220 -600 260 -600 {lab=VDD}
C {devices/lab_pin.sym} 260 -600 0 1 {name=l_0_b lab=VDD}
T {EN inverter, small} 140 -538 0 0 0.22 0.22 {}
C {devices/nhv.sym} 560 -600 0 0 {name=MI2 w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
N 580 -630 580 -650 {lab=ENB}
C {devices/lab_pin.sym} 580 -650 3 0 {name=l_1_d lab=ENB}
N 540 -600 520 -600 {lab=EN}
C {devices/lab_pin.sym} 520 -600 0 0 {name=l_1_g lab=EN}
N 580 -570 580 -550 {lab=VSS}
C {devices/lab_pin.sym} 580 -550 1 0 {name=l_1_s lab=VSS}
N 580 -600 620 -600 {lab=VSS}
C {devices/lab_pin.sym} 620 -600 0 1 {name=l_1_b lab=VSS}
T {EN inverter, small} 500 -538 0 0 0.22 0.22 {}
C {devices/nhv.sym} 920 -600 0 0 {name=MOX w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u spiceprefix=X}
N 940 -630 940 -650 {lab=IREF}
C {devices/lab_pin.sym} 940 -650 3 0 {name=l_2_d lab=IREF}
N 900 -600 880 -600 {lab=ENB}
C {devices/lab_pin.sym} 880 -600 0 0 {name=l_2_g lab=ENB}
N 940 -570 940 -550 {lab=VSS}
C {devices/lab_pin.sym} 940 -550 1 0 {name=l_2_s lab=VSS}
N 940 -600 980 -600 {lab=VSS}
C {devices/lab_pin.sym} 980 -600 0 1 {name=l_2_b lab=VSS}
T {off: takes IREF at 0.1 V} 860 -538 0 0 0.22 0.22 {}
C {devices/nhv.sym} 1280 -600 0 0 {name=MOX2 w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u spiceprefix=X}
N 1300 -630 1300 -650 {lab=X2}
C {devices/lab_pin.sym} 1300 -650 3 0 {name=l_3_d lab=X2}
N 1260 -600 1240 -600 {lab=ENB}
C {devices/lab_pin.sym} 1240 -600 0 0 {name=l_3_g lab=ENB}
N 1300 -570 1300 -550 {lab=VSS}
C {devices/lab_pin.sym} 1300 -550 1 0 {name=l_3_s lab=VSS}
N 1300 -600 1340 -600 {lab=VSS}
C {devices/lab_pin.sym} 1340 -600 0 1 {name=l_3_b lab=VSS}
T {off: X2 to 0} 1220 -538 0 0 0.22 0.22 {}
C {devices/phv.sym} 1640 -600 0 0 {name=MOP w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u spiceprefix=X}
N 1660 -630 1660 -650 {lab=PG}
C {devices/lab_pin.sym} 1660 -650 3 0 {name=l_4_d lab=PG}
N 1620 -600 1600 -600 {lab=EN}
C {devices/lab_pin.sym} 1600 -600 0 0 {name=l_4_g lab=EN}
N 1660 -570 1660 -550 {lab=VDD}
C {devices/lab_pin.sym} 1660 -550 1 0 {name=l_4_s lab=VDD}
N 1660 -600 1700 -600 {lab=VDD}
C {devices/lab_pin.sym} 1700 -600 0 1 {name=l_4_b lab=VDD}
T {off: mirror gate to VDD} 1580 -538 0 0 0.22 0.22 {}
C {devices/nhv.sym} 2000 -600 0 0 {name=MOB w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
N 2020 -630 2020 -650 {lab=VB}
C {devices/lab_pin.sym} 2020 -650 3 0 {name=l_5_d lab=VB}
N 1980 -600 1960 -600 {lab=ENB}
C {devices/lab_pin.sym} 1960 -600 0 0 {name=l_5_g lab=ENB}
N 2020 -570 2020 -550 {lab=VSS}
C {devices/lab_pin.sym} 2020 -550 1 0 {name=l_5_s lab=VSS}
N 2020 -600 2060 -600 {lab=VSS}
C {devices/lab_pin.sym} 2060 -600 0 1 {name=l_5_b lab=VSS}
T {off: VB to 0} 1940 -538 0 0 0.22 0.22 {}
C {devices/nhv.sym} 200 -360 0 0 {name=MOB2 w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
N 220 -390 220 -410 {lab=VBUF}
C {devices/lab_pin.sym} 220 -410 3 0 {name=l_6_d lab=VBUF}
N 180 -360 160 -360 {lab=ENB}
C {devices/lab_pin.sym} 160 -360 0 0 {name=l_6_g lab=ENB}
N 220 -330 220 -310 {lab=VSS}
C {devices/lab_pin.sym} 220 -310 1 0 {name=l_6_s lab=VSS}
N 220 -360 260 -360 {lab=VSS}
C {devices/lab_pin.sym} 260 -360 0 1 {name=l_6_b lab=VSS}
T {off: VBUF to 0} 140 -298 0 0 0.22 0.22 {}
C {devices/nhv.sym} 560 -360 0 0 {name=MC w=20u l=0.5u ng=4 as=4.25p ad=4.25p ps=26.7u pd=26.7u spiceprefix=X}
N 580 -390 580 -410 {lab=IREF}
C {devices/lab_pin.sym} 580 -410 3 0 {name=l_7_d lab=IREF}
N 540 -360 520 -360 {lab=IREF}
C {devices/lab_pin.sym} 520 -360 0 0 {name=l_7_g lab=IREF}
N 580 -330 580 -310 {lab=CR}
C {devices/lab_pin.sym} 580 -310 1 0 {name=l_7_s lab=CR}
N 580 -360 620 -360 {lab=VSS}
C {devices/lab_pin.sym} 620 -360 0 1 {name=l_7_b lab=VSS}
T {gate on drain: VCE(QR) 0.76 V} 500 -298 0 0 0.22 0.22 {}
C {sg13g2_pr/npn13G2.sym} 920 -360 0 0 {name=QR model=npn13G2 spiceprefix=X Nx=1}
N 940 -390 940 -410 {lab=CR}
C {devices/lab_pin.sym} 940 -410 3 0 {name=l_8_C lab=CR}
N 900 -360 880 -360 {lab=VB}
C {devices/lab_pin.sym} 880 -360 0 0 {name=l_8_B lab=VB}
N 940 -330 940 -310 {lab=ER}
C {devices/lab_pin.sym} 940 -310 1 0 {name=l_8_E lab=ER}
N 940 -360 980 -360 {lab=VSS}
C {devices/lab_pin.sym} 980 -360 0 1 {name=l_8_S lab=VSS}
T {1 emitter at IREF, like a core unit} 860 -298 0 0 0.22 0.22 {}
C {sg13g2_pr/rppd.sym} 1280 -360 0 0 {name=RR w=2e-06 l=4.988e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1280 -390 1280 -410 {lab=ER}
C {devices/lab_pin.sym} 1280 -410 3 0 {name=l_9_P lab=ER}
N 1280 -330 1280 -310 {lab=VSS}
C {devices/lab_pin.sym} 1280 -310 1 0 {name=l_9_M lab=VSS}
T {0.65 V: 7.9 mA in core} 1220 -298 0 0 0.22 0.22 {}
C {devices/nhv.sym} 1640 -360 0 0 {name=MH w=20u l=0.5u ng=4 as=4.25p ad=4.25p ps=26.7u pd=26.7u spiceprefix=X}
N 1660 -390 1660 -410 {lab=VDD}
C {devices/lab_pin.sym} 1660 -410 3 0 {name=l_10_d lab=VDD}
N 1620 -360 1600 -360 {lab=IREF}
C {devices/lab_pin.sym} 1600 -360 0 0 {name=l_10_g lab=IREF}
N 1660 -330 1660 -310 {lab=VB}
C {devices/lab_pin.sym} 1660 -310 1 0 {name=l_10_s lab=VB}
N 1660 -360 1700 -360 {lab=VSS}
C {devices/lab_pin.sym} 1700 -360 0 1 {name=l_10_b lab=VSS}
T {wide: 1/gm ~1k at 90 uA} 1580 -298 0 0 0.22 0.22 {}
C {sg13g2_pr/rppd.sym} 2000 -360 0 0 {name=RBL w=5e-07 l=2.658e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 2000 -390 2000 -410 {lab=VB}
C {devices/lab_pin.sym} 2000 -410 3 0 {name=l_11_P lab=VB}
N 2000 -330 2000 -310 {lab=VSS}
C {devices/lab_pin.sym} 2000 -310 1 0 {name=l_11_M lab=VSS}
T {80 uA bleed: sinks 20 uA} 1940 -298 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 200 -120 0 0 {name=CX model=cap_cmim w=1.2e-05 l=1.2e-05 m=1 spiceprefix=X}
N 200 -150 200 -170 {lab=IREF}
C {devices/lab_pin.sym} 200 -170 3 0 {name=l_12_c0 lab=IREF}
N 200 -90 200 -70 {lab=VSS}
C {devices/lab_pin.sym} 200 -70 1 0 {name=l_12_c1 lab=VSS}
T {0.2 pF + pin: dominant pole} 140 -58 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cpara.sym} 560 -120 0 0 {name=CPB model=cparasitic C=20f spiceprefix=X}
N 560 -150 560 -170 {lab=VB}
C {devices/lab_pin.sym} 560 -170 3 0 {name=l_13_c0 lab=VB}
N 560 -90 560 -70 {lab=VSS}
C {devices/lab_pin.sym} 560 -70 1 0 {name=l_13_c1 lab=VSS}
T {VB wire estimate} 500 -58 0 0 0.22 0.22 {}
C {devices/nhv.sym} 920 -120 0 0 {name=MCC w=20u l=0.5u ng=4 as=4.25p ad=4.25p ps=26.7u pd=26.7u spiceprefix=X}
N 940 -150 940 -170 {lab=PG}
C {devices/lab_pin.sym} 940 -170 3 0 {name=l_14_d lab=PG}
N 900 -120 880 -120 {lab=IREF}
C {devices/lab_pin.sym} 880 -120 0 0 {name=l_14_g lab=IREF}
N 940 -90 940 -70 {lab=CC}
C {devices/lab_pin.sym} 940 -70 1 0 {name=l_14_s lab=CC}
N 940 -120 980 -120 {lab=VSS}
C {devices/lab_pin.sym} 980 -120 0 1 {name=l_14_b lab=VSS}
T {as MC: VCE(QCP) = VCE(QR)} 860 -58 0 0 0.22 0.22 {}
C {sg13g2_pr/npn13G2.sym} 1280 -120 0 0 {name=QCP model=npn13G2 spiceprefix=X Nx=1}
N 1300 -150 1300 -170 {lab=CC}
C {devices/lab_pin.sym} 1300 -170 3 0 {name=l_15_C lab=CC}
N 1260 -120 1240 -120 {lab=VB}
C {devices/lab_pin.sym} 1240 -120 0 0 {name=l_15_B lab=VB}
N 1300 -90 1300 -70 {lab=EC}
C {devices/lab_pin.sym} 1300 -70 1 0 {name=l_15_E lab=EC}
N 1300 -120 1340 -120 {lab=VSS}
C {devices/lab_pin.sym} 1340 -120 0 1 {name=l_15_S lab=VSS}
T {IREF copy for the PMOS mirror} 1220 -58 0 0 0.22 0.22 {}
C {sg13g2_pr/rppd.sym} 1640 -120 0 0 {name=RCP w=2e-06 l=4.988e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1640 -150 1640 -170 {lab=EC}
C {devices/lab_pin.sym} 1640 -170 3 0 {name=l_16_P lab=EC}
N 1640 -90 1640 -70 {lab=VSS}
C {devices/lab_pin.sym} 1640 -70 1 0 {name=l_16_M lab=VSS}
T {as RR: copy = IREF} 1580 -58 0 0 0.22 0.22 {}
C {devices/phv.sym} 2000 -120 0 0 {name=MPD w=25u l=1u ng=5 as=5.1p ad=5.1p ps=32u pd=32u spiceprefix=X}
N 2020 -150 2020 -170 {lab=PG}
C {devices/lab_pin.sym} 2020 -170 3 0 {name=l_17_d lab=PG}
N 1980 -120 1960 -120 {lab=PG}
C {devices/lab_pin.sym} 1960 -120 0 0 {name=l_17_g lab=PG}
N 2020 -90 2020 -70 {lab=VDD}
C {devices/lab_pin.sym} 2020 -70 1 0 {name=l_17_s lab=VDD}
N 2020 -120 2060 -120 {lab=VDD}
C {devices/lab_pin.sym} 2060 -120 0 1 {name=l_17_b lab=VDD}
T {5 fingers of 5u: 100 uA} 1940 -58 0 0 0.22 0.22 {}
C {devices/phv.sym} 200 120 0 0 {name=MPS w=100u l=1u ng=20 as=17.85p ad=17.85p ps=112u pd=112u spiceprefix=X}
N 220 90 220 70 {lab=VCAS}
C {devices/lab_pin.sym} 220 70 3 0 {name=l_18_d lab=VCAS}
N 180 120 160 120 {lab=PG}
C {devices/lab_pin.sym} 160 120 0 0 {name=l_18_g lab=PG}
N 220 150 220 170 {lab=VDD}
C {devices/lab_pin.sym} 220 170 1 0 {name=l_18_s lab=VDD}
N 220 120 260 120 {lab=VDD}
C {devices/lab_pin.sym} 260 120 0 1 {name=l_18_b lab=VDD}
T {20 fingers: 400 uA} 140 182 0 0 0.22 0.22 {}
C {devices/phv.sym} 560 120 0 0 {name=MPB w=25u l=1u ng=5 as=5.1p ad=5.1p ps=32u pd=32u spiceprefix=X}
N 580 90 580 70 {lab=X2}
C {devices/lab_pin.sym} 580 70 3 0 {name=l_19_d lab=X2}
N 540 120 520 120 {lab=PG}
C {devices/lab_pin.sym} 520 120 0 0 {name=l_19_g lab=PG}
N 580 150 580 170 {lab=VDD}
C {devices/lab_pin.sym} 580 170 1 0 {name=l_19_s lab=VDD}
N 580 120 620 120 {lab=VDD}
C {devices/lab_pin.sym} 620 120 0 1 {name=l_19_b lab=VDD}
T {5 fingers: 100 uA} 500 182 0 0 0.22 0.22 {}
C {devices/phv.sym} 920 120 0 0 {name=MPI w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u spiceprefix=X}
N 940 90 940 70 {lab=IBL}
C {devices/lab_pin.sym} 940 70 3 0 {name=l_20_d lab=IBL}
N 900 120 880 120 {lab=PG}
C {devices/lab_pin.sym} 880 120 0 0 {name=l_20_g lab=PG}
N 940 150 940 170 {lab=VDD}
C {devices/lab_pin.sym} 940 170 1 0 {name=l_20_s lab=VDD}
N 940 120 980 120 {lab=VDD}
C {devices/lab_pin.sym} 980 120 0 1 {name=l_20_b lab=VDD}
T {1 finger: 20 uA} 860 182 0 0 0.22 0.22 {}
C {sg13g2_pr/rppd.sym} 1280 120 0 0 {name=RS1 w=2e-06 l=1.945e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1280 90 1280 70 {lab=VCAS}
C {devices/lab_pin.sym} 1280 70 3 0 {name=l_21_P lab=VCAS}
N 1280 150 1280 170 {lab=VREF}
C {devices/lab_pin.sym} 1280 170 1 0 {name=l_21_M lab=VREF}
T {as RS2: VCAS = 2 VREF} 1220 182 0 0 0.22 0.22 {}
C {sg13g2_pr/rppd.sym} 1640 120 0 0 {name=RS2 w=2e-06 l=1.945e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1640 90 1640 70 {lab=VREF}
C {devices/lab_pin.sym} 1640 70 3 0 {name=l_22_P lab=VREF}
N 1640 150 1640 170 {lab=VSS}
C {devices/lab_pin.sym} 1640 170 1 0 {name=l_22_M lab=VSS}
T {2.56k x 391 uA = 1.0 V} 1580 182 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 2000 120 0 0 {name=CREF model=cap_cmim w=1e-05 l=1e-05 m=1 spiceprefix=X}
N 2000 90 2000 70 {lab=VREF}
C {devices/lab_pin.sym} 2000 70 3 0 {name=l_23_c0 lab=VREF}
N 2000 150 2000 170 {lab=VSS}
C {devices/lab_pin.sym} 2000 170 1 0 {name=l_23_c1 lab=VSS}
T {0.15 pF: VREF filter} 1940 182 0 0 0.22 0.22 {}
C {devices/nhv.sym} 200 360 0 0 {name=MC2 w=20u l=0.5u ng=4 as=4.25p ad=4.25p ps=26.7u pd=26.7u spiceprefix=X}
N 220 330 220 310 {lab=X2}
C {devices/lab_pin.sym} 220 310 3 0 {name=l_24_d lab=X2}
N 180 360 160 360 {lab=X2}
C {devices/lab_pin.sym} 160 360 0 0 {name=l_24_g lab=X2}
N 220 390 220 410 {lab=CR2}
C {devices/lab_pin.sym} 220 410 1 0 {name=l_24_s lab=CR2}
N 220 360 260 360 {lab=VSS}
C {devices/lab_pin.sym} 260 360 0 1 {name=l_24_b lab=VSS}
T {as MC} 140 422 0 0 0.22 0.22 {}
C {sg13g2_pr/npn13G2.sym} 560 360 0 0 {name=QRB model=npn13G2 spiceprefix=X Nx=1}
N 580 330 580 310 {lab=CR2}
C {devices/lab_pin.sym} 580 310 3 0 {name=l_25_C lab=CR2}
N 540 360 520 360 {lab=VBUF}
C {devices/lab_pin.sym} 520 360 0 0 {name=l_25_B lab=VBUF}
N 580 390 580 410 {lab=ER2}
C {devices/lab_pin.sym} 580 410 1 0 {name=l_25_E lab=ER2}
N 580 360 620 360 {lab=VSS}
C {devices/lab_pin.sym} 620 360 0 1 {name=l_25_S lab=VSS}
T {1 emitter at 100 uA} 500 422 0 0 0.22 0.22 {}
C {sg13g2_pr/rppd.sym} 920 360 0 0 {name=RRB w=2e-06 l=3.008e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 920 330 920 310 {lab=ER2}
C {devices/lab_pin.sym} 920 310 3 0 {name=l_26_P lab=ER2}
N 920 390 920 410 {lab=VSS}
C {devices/lab_pin.sym} 920 410 1 0 {name=l_26_M lab=VSS}
T {0.38 V: 7.5 mA in buffer} 860 422 0 0 0.22 0.22 {}
C {devices/nhv.sym} 1280 360 0 0 {name=MH2 w=20u l=0.5u ng=4 as=4.25p ad=4.25p ps=26.7u pd=26.7u spiceprefix=X}
N 1300 330 1300 310 {lab=VDD}
C {devices/lab_pin.sym} 1300 310 3 0 {name=l_27_d lab=VDD}
N 1260 360 1240 360 {lab=X2}
C {devices/lab_pin.sym} 1240 360 0 0 {name=l_27_g lab=X2}
N 1300 390 1300 410 {lab=VBUF}
C {devices/lab_pin.sym} 1300 410 1 0 {name=l_27_s lab=VBUF}
N 1300 360 1340 360 {lab=VSS}
C {devices/lab_pin.sym} 1340 360 0 1 {name=l_27_b lab=VSS}
T {as MH} 1220 422 0 0 0.22 0.22 {}
C {sg13g2_pr/rppd.sym} 1640 360 0 0 {name=RBL2 w=5e-07 l=2.834e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1640 330 1640 310 {lab=VBUF}
C {devices/lab_pin.sym} 1640 310 3 0 {name=l_28_P lab=VBUF}
N 1640 390 1640 410 {lab=VSS}
C {devices/lab_pin.sym} 1640 410 1 0 {name=l_28_M lab=VSS}
T {80 uA bleed} 1580 422 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 2000 360 0 0 {name=CX2 model=cap_cmim w=1.8e-05 l=1.8e-05 m=1 spiceprefix=X}
N 2000 330 2000 310 {lab=X2}
C {devices/lab_pin.sym} 2000 310 3 0 {name=l_29_c0 lab=X2}
N 2000 390 2000 410 {lab=VSS}
C {devices/lab_pin.sym} 2000 410 1 0 {name=l_29_c1 lab=VSS}
T {0.5 pF: dominant pole} 1940 422 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cpara.sym} 200 600 0 0 {name=CPBF model=cparasitic C=20f spiceprefix=X}
N 200 570 200 550 {lab=VBUF}
C {devices/lab_pin.sym} 200 550 3 0 {name=l_30_c0 lab=VBUF}
N 200 630 200 650 {lab=VSS}
C {devices/lab_pin.sym} 200 650 1 0 {name=l_30_c1 lab=VSS}
T {VBUF wire estimate} 140 662 0 0 0.22 0.22 {}
