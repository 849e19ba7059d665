v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1200 -400 0 0 {name=p1 lab=VDD}
N -1200 -400 -1160 -400 {lab=VDD}
C {iopin.sym} -1200 -360 0 0 {name=p2 lab=VSS}
N -1200 -360 -1160 -360 {lab=VSS}
C {ipin.sym} -1200 -320 0 0 {name=p3 lab=EN}
N -1200 -320 -1160 -320 {lab=EN}
C {ipin.sym} -1200 -280 0 0 {name=p4 lab=VREF}
N -1200 -280 -1160 -280 {lab=VREF}
C {iopin.sym} -1200 -240 0 0 {name=p5 lab=IBL}
N -1200 -240 -1160 -240 {lab=IBL}
C {opin.sym} -1200 -200 0 0 {name=p6 lab=VCC}
N -1200 -200 -1160 -200 {lab=VCC}
C {ipin.sym} -1200 -160 0 0 {name=p7 lab=VS}
N -1200 -160 -1160 -160 {lab=VS}
C {devices/phv.sym} -1000 -300 0 0 {name=MPI w=2u l=450n ng=1 as=680f ad=680f ps=4.68u pd=4.68u spiceprefix=X}
N -980 -330 -980 -350 {lab=ENB}
C {lab_pin.sym} -980 -350 3 0 {name=l1 sig_type=std_logic lab=ENB}
N -1020 -300 -1040 -300 {lab=EN}
C {lab_pin.sym} -1040 -300 0 0 {name=l2 sig_type=std_logic lab=EN}
N -980 -270 -980 -250 {lab=VDD}
C {lab_pin.sym} -980 -250 1 0 {name=l3 sig_type=std_logic lab=VDD}
N -980 -300 -960 -300 {lab=VDD}
C {lab_pin.sym} -960 -300 2 0 {name=l4 sig_type=std_logic lab=VDD}
T {enable inverter} -940 -340 0 0 0.2 0.2 {}
C {devices/nhv.sym} -1000 -140 0 0 {name=MNI w=1u l=450n ng=1 as=340f ad=340f ps=2.68u pd=2.68u spiceprefix=X}
N -980 -170 -980 -190 {lab=ENB}
C {lab_pin.sym} -980 -190 3 0 {name=l5 sig_type=std_logic lab=ENB}
N -1020 -140 -1040 -140 {lab=EN}
C {lab_pin.sym} -1040 -140 0 0 {name=l6 sig_type=std_logic lab=EN}
N -980 -110 -980 -90 {lab=VSS}
C {lab_pin.sym} -980 -90 1 0 {name=l7 sig_type=std_logic lab=VSS}
N -980 -140 -960 -140 {lab=VSS}
C {lab_pin.sym} -960 -140 2 0 {name=l8 sig_type=std_logic lab=VSS}
T {enable inverter} -940 -180 0 0 0.2 0.2 {}
C {devices/nhv.sym} -700 -140 0 0 {name=MB0 w=1u l=500n ng=1 as=340f ad=340f ps=2.68u pd=2.68u spiceprefix=X}
N -680 -170 -680 -190 {lab=IBL}
C {lab_pin.sym} -680 -190 3 0 {name=l9 sig_type=std_logic lab=IBL}
N -720 -140 -740 -140 {lab=IBL}
C {lab_pin.sym} -740 -140 0 0 {name=l10 sig_type=std_logic lab=IBL}
N -680 -110 -680 -90 {lab=VSS}
C {lab_pin.sym} -680 -90 1 0 {name=l11 sig_type=std_logic lab=VSS}
N -680 -140 -660 -140 {lab=VSS}
C {lab_pin.sym} -660 -140 2 0 {name=l12 sig_type=std_logic lab=VSS}
T {IBL diode: unit 20 uA, short and narrow so that the IBL line charges in 2 ns} -640 -180 0 0 0.2 0.2 {}
C {devices/nhv.sym} -700 -300 0 0 {name=MNOFFB w=2u l=450n ng=1 as=680f ad=680f ps=4.68u pd=4.68u spiceprefix=X}
N -680 -330 -680 -350 {lab=IBL}
C {lab_pin.sym} -680 -350 3 0 {name=l13 sig_type=std_logic lab=IBL}
N -720 -300 -740 -300 {lab=ENB}
C {lab_pin.sym} -740 -300 0 0 {name=l14 sig_type=std_logic lab=ENB}
N -680 -270 -680 -250 {lab=VSS}
C {lab_pin.sym} -680 -250 1 0 {name=l15 sig_type=std_logic lab=VSS}
N -680 -300 -660 -300 {lab=VSS}
C {lab_pin.sym} -660 -300 2 0 {name=l16 sig_type=std_logic lab=VSS}
T {off: bias line to VSS} -640 -340 0 0 0.2 0.2 {}
C {devices/nhv.sym} -400 -140 0 0 {name=MB1 w=1u l=500n ng=1 as=340f ad=340f ps=2.68u pd=2.68u spiceprefix=X}
N -380 -170 -380 -190 {lab=PB}
C {lab_pin.sym} -380 -190 3 0 {name=l17 sig_type=std_logic lab=PB}
N -420 -140 -440 -140 {lab=IBL}
C {lab_pin.sym} -440 -140 0 0 {name=l18 sig_type=std_logic lab=IBL}
N -380 -110 -380 -90 {lab=VSS}
C {lab_pin.sym} -380 -90 1 0 {name=l19 sig_type=std_logic lab=VSS}
N -380 -140 -360 -140 {lab=VSS}
C {lab_pin.sym} -360 -140 2 0 {name=l20 sig_type=std_logic lab=VSS}
T {1 unit: 20 uA to PMOS bias} -340 -180 0 0 0.2 0.2 {}
C {devices/phv.sym} -400 -300 0 0 {name=MPB0 w=5u l=500n ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u spiceprefix=X}
N -380 -330 -380 -350 {lab=PB}
C {lab_pin.sym} -380 -350 3 0 {name=l21 sig_type=std_logic lab=PB}
N -420 -300 -440 -300 {lab=PB}
C {lab_pin.sym} -440 -300 0 0 {name=l22 sig_type=std_logic lab=PB}
N -380 -270 -380 -250 {lab=VDD}
C {lab_pin.sym} -380 -250 1 0 {name=l23 sig_type=std_logic lab=VDD}
N -380 -300 -360 -300 {lab=VDD}
C {lab_pin.sym} -360 -300 2 0 {name=l24 sig_type=std_logic lab=VDD}
T {PMOS bias diode: 20 uA} -340 -340 0 0 0.2 0.2 {}
C {devices/phv.sym} -100 -300 0 0 {name=MPOFFB w=2u l=450n ng=1 as=680f ad=680f ps=4.68u pd=4.68u spiceprefix=X}
N -80 -330 -80 -350 {lab=PB}
C {lab_pin.sym} -80 -350 3 0 {name=l25 sig_type=std_logic lab=PB}
N -120 -300 -140 -300 {lab=EN}
C {lab_pin.sym} -140 -300 0 0 {name=l26 sig_type=std_logic lab=EN}
N -80 -270 -80 -250 {lab=VDD}
C {lab_pin.sym} -80 -250 1 0 {name=l27 sig_type=std_logic lab=VDD}
N -80 -300 -60 -300 {lab=VDD}
C {lab_pin.sym} -60 -300 2 0 {name=l28 sig_type=std_logic lab=VDD}
T {off: tail bias to VDD} -40 -340 0 0 0.2 0.2 {}
C {devices/phv.sym} -100 -140 0 0 {name=MPT w=25u l=500n ng=5 as=8.5p ad=8.5p ps=53.4u pd=53.4u spiceprefix=X}
N -80 -170 -80 -190 {lab=TAIL}
C {lab_pin.sym} -80 -190 3 0 {name=l29 sig_type=std_logic lab=TAIL}
N -120 -140 -140 -140 {lab=PB}
C {lab_pin.sym} -140 -140 0 0 {name=l30 sig_type=std_logic lab=PB}
N -80 -110 -80 -90 {lab=VDD}
C {lab_pin.sym} -80 -90 1 0 {name=l31 sig_type=std_logic lab=VDD}
N -80 -140 -60 -140 {lab=VDD}
C {lab_pin.sym} -60 -140 2 0 {name=l32 sig_type=std_logic lab=VDD}
T {5 units: 116 uA tail (short units run over the diode), 0.23 V/ns slew on CC} -40 -180 0 0 0.2 0.2 {}
C {devices/phv.sym} -1000 100 0 0 {name=MP1 w=20u l=500n ng=4 as=6.8p ad=6.8p ps=42.72u pd=42.72u spiceprefix=X}
N -980 70 -980 50 {lab=N1}
C {lab_pin.sym} -980 50 3 0 {name=l33 sig_type=std_logic lab=N1}
N -1020 100 -1040 100 {lab=FB}
C {lab_pin.sym} -1040 100 0 0 {name=l34 sig_type=std_logic lab=FB}
N -980 130 -980 150 {lab=TAIL}
C {lab_pin.sym} -980 150 1 0 {name=l35 sig_type=std_logic lab=TAIL}
N -980 100 -960 100 {lab=TAIL}
C {lab_pin.sym} -960 100 2 0 {name=l36 sig_type=std_logic lab=TAIL}
T {input (FB): FB up, A up} -940 60 0 0 0.2 0.2 {}
C {devices/phv.sym} -700 100 0 0 {name=MP2 w=20u l=500n ng=4 as=6.8p ad=6.8p ps=42.72u pd=42.72u spiceprefix=X}
N -680 70 -680 50 {lab=A}
C {lab_pin.sym} -680 50 3 0 {name=l37 sig_type=std_logic lab=A}
N -720 100 -740 100 {lab=VREF}
C {lab_pin.sym} -740 100 0 0 {name=l38 sig_type=std_logic lab=VREF}
N -680 130 -680 150 {lab=TAIL}
C {lab_pin.sym} -680 150 1 0 {name=l39 sig_type=std_logic lab=TAIL}
N -680 100 -660 100 {lab=TAIL}
C {lab_pin.sym} -660 100 2 0 {name=l40 sig_type=std_logic lab=TAIL}
T {input (VREF): own well, no body effect} -640 60 0 0 0.2 0.2 {}
C {devices/nhv.sym} -1000 260 0 0 {name=MN3 w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u spiceprefix=X}
N -980 230 -980 210 {lab=N1}
C {lab_pin.sym} -980 210 3 0 {name=l41 sig_type=std_logic lab=N1}
N -1020 260 -1040 260 {lab=N1}
C {lab_pin.sym} -1040 260 0 0 {name=l42 sig_type=std_logic lab=N1}
N -980 290 -980 310 {lab=VSS}
C {lab_pin.sym} -980 310 1 0 {name=l43 sig_type=std_logic lab=VSS}
N -980 260 -960 260 {lab=VSS}
C {lab_pin.sym} -960 260 2 0 {name=l44 sig_type=std_logic lab=VSS}
T {mirror load at MN5 density: no offset} -940 220 0 0 0.2 0.2 {}
C {devices/nhv.sym} -700 260 0 0 {name=MN4 w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u spiceprefix=X}
N -680 230 -680 210 {lab=A}
C {lab_pin.sym} -680 210 3 0 {name=l45 sig_type=std_logic lab=A}
N -720 260 -740 260 {lab=N1}
C {lab_pin.sym} -740 260 0 0 {name=l46 sig_type=std_logic lab=N1}
N -680 290 -680 310 {lab=VSS}
C {lab_pin.sym} -680 310 1 0 {name=l47 sig_type=std_logic lab=VSS}
N -680 260 -660 260 {lab=VSS}
C {lab_pin.sym} -660 260 2 0 {name=l48 sig_type=std_logic lab=VSS}
T {mirror load at MN5 density} -640 220 0 0 0.2 0.2 {}
C {devices/nhv.sym} -400 260 0 0 {name=MNOFFA w=1u l=450n ng=1 as=340f ad=340f ps=2.68u pd=2.68u spiceprefix=X}
N -380 230 -380 210 {lab=A}
C {lab_pin.sym} -380 210 3 0 {name=l49 sig_type=std_logic lab=A}
N -420 260 -440 260 {lab=ENB}
C {lab_pin.sym} -440 260 0 0 {name=l50 sig_type=std_logic lab=ENB}
N -380 290 -380 310 {lab=VSS}
C {lab_pin.sym} -380 310 1 0 {name=l51 sig_type=std_logic lab=VSS}
N -380 260 -360 260 {lab=VSS}
C {lab_pin.sym} -360 260 2 0 {name=l52 sig_type=std_logic lab=VSS}
T {off: A to VSS} -340 220 0 0 0.2 0.2 {}
C {devices/nhv.sym} -100 260 0 0 {name=MN5 w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u spiceprefix=X}
N -80 230 -80 210 {lab=N2}
C {lab_pin.sym} -80 210 3 0 {name=l53 sig_type=std_logic lab=N2}
N -120 260 -140 260 {lab=A}
C {lab_pin.sym} -140 260 0 0 {name=l54 sig_type=std_logic lab=A}
N -80 290 -80 310 {lab=VSS}
C {lab_pin.sym} -80 310 1 0 {name=l55 sig_type=std_logic lab=VSS}
N -80 260 -60 260 {lab=VSS}
C {lab_pin.sym} -60 260 2 0 {name=l56 sig_type=std_logic lab=VSS}
T {inverting: A up, N2 down; 0.12 mA} -40 220 0 0 0.2 0.2 {}
C {devices/phv.sym} -100 100 0 0 {name=MP3 w=6u l=450n ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u spiceprefix=X}
N -80 70 -80 50 {lab=N2}
C {lab_pin.sym} -80 50 3 0 {name=l57 sig_type=std_logic lab=N2}
N -120 100 -140 100 {lab=N2}
C {lab_pin.sym} -140 100 0 0 {name=l58 sig_type=std_logic lab=N2}
N -80 130 -80 150 {lab=VDD}
C {lab_pin.sym} -80 150 1 0 {name=l59 sig_type=std_logic lab=VDD}
N -80 100 -60 100 {lab=VDD}
C {lab_pin.sym} -60 100 2 0 {name=l60 sig_type=std_logic lab=VDD}
T {mirror diode, 3.3:1 into MP4} -40 60 0 0 0.2 0.2 {}
C {devices/phv.sym} 200 100 0 0 {name=MP4 w=20u l=450n ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u spiceprefix=X}
N 220 70 220 50 {lab=G}
C {lab_pin.sym} 220 50 3 0 {name=l61 sig_type=std_logic lab=G}
N 180 100 160 100 {lab=N2}
C {lab_pin.sym} 160 100 0 0 {name=l62 sig_type=std_logic lab=N2}
N 220 130 220 150 {lab=VDD}
C {lab_pin.sym} 220 150 1 0 {name=l63 sig_type=std_logic lab=VDD}
N 220 100 240 100 {lab=VDD}
C {lab_pin.sym} 240 100 2 0 {name=l64 sig_type=std_logic lab=VDD}
T {inverting: N2 down, G up} 260 60 0 0 0.2 0.2 {}
C {devices/phv.sym} 500 100 0 0 {name=MPD w=20u l=450n ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u spiceprefix=X}
N 520 70 520 50 {lab=G}
C {lab_pin.sym} 520 50 3 0 {name=l65 sig_type=std_logic lab=G}
N 480 100 460 100 {lab=G}
C {lab_pin.sym} 460 100 0 0 {name=l66 sig_type=std_logic lab=G}
N 520 130 520 150 {lab=VDD}
C {lab_pin.sym} 520 150 1 0 {name=l67 sig_type=std_logic lab=VDD}
N 520 100 540 100 {lab=VDD}
C {lab_pin.sym} 540 100 2 0 {name=l68 sig_type=std_logic lab=VDD}
T {G diode: pass/30, low-Z gate} 560 60 0 0 0.2 0.2 {}
C {devices/nhv.sym} 200 260 0 0 {name=MNB w=28u l=500n ng=28 as=9.52p ad=9.52p ps=75.04u pd=75.04u spiceprefix=X}
N 220 230 220 210 {lab=G}
C {lab_pin.sym} 220 210 3 0 {name=l69 sig_type=std_logic lab=G}
N 180 260 160 260 {lab=IBL}
C {lab_pin.sym} 160 260 0 0 {name=l70 sig_type=std_logic lab=IBL}
N 220 290 220 310 {lab=VSS}
C {lab_pin.sym} 220 310 1 0 {name=l71 sig_type=std_logic lab=VSS}
N 220 260 240 260 {lab=VSS}
C {lab_pin.sym} 240 260 2 0 {name=l72 sig_type=std_logic lab=VSS}
T {28 units, 0.62 mA: at G's VDS a short unit carries 11% over the diode; limit 18 mA at enable} 260 220 0 0 0.2 0.2 {}
C {devices/phv.sym} 500 -60 0 0 {name=MPOFFG w=10u l=450n ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u spiceprefix=X}
N 520 -90 520 -110 {lab=G}
C {lab_pin.sym} 520 -110 3 0 {name=l73 sig_type=std_logic lab=G}
N 480 -60 460 -60 {lab=EN}
C {lab_pin.sym} 460 -60 0 0 {name=l74 sig_type=std_logic lab=EN}
N 520 -30 520 -10 {lab=VDD}
C {lab_pin.sym} 520 -10 1 0 {name=l75 sig_type=std_logic lab=VDD}
N 520 -60 540 -60 {lab=VDD}
C {lab_pin.sym} 540 -60 2 0 {name=l76 sig_type=std_logic lab=VDD}
T {off: pass gate to VDD} 560 -100 0 0 0.2 0.2 {}
C {devices/phv.sym} 800 100 0 0 {name=MPP w=600u l=450n ng=60 as=204p ad=204p ps=1241u pd=1241u spiceprefix=X}
N 820 70 820 50 {lab=VCC}
C {lab_pin.sym} 820 50 3 0 {name=l77 sig_type=std_logic lab=VCC}
N 780 100 760 100 {lab=G}
C {lab_pin.sym} 760 100 0 0 {name=l78 sig_type=std_logic lab=G}
N 820 130 820 150 {lab=VDD}
C {lab_pin.sym} 820 150 1 0 {name=l79 sig_type=std_logic lab=VDD}
N 820 100 840 100 {lab=VDD}
C {lab_pin.sym} 840 100 2 0 {name=l80 sig_type=std_logic lab=VDD}
T {inverting: G up, VCC down; 27..33 mA at Vsd 0.5 V with G at 0.3 V (ss)} 860 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 300 0 0 {name=CPG model=cparasitic C=50f spiceprefix=X}
N 600 270 600 250 {lab=G}
C {lab_pin.sym} 600 250 3 0 {name=l81 sig_type=std_logic lab=G}
N 600 330 600 350 {lab=VSS}
C {lab_pin.sym} 600 350 1 0 {name=l82 sig_type=std_logic lab=VSS}
T {gate wire} 620 280 0 0 0.2 0.2 {}
C {devices/phv.sym} 800 -300 0 0 {name=MPCL w=2u l=450n ng=1 as=680f ad=680f ps=4.68u pd=4.68u spiceprefix=X}
N 820 -330 820 -350 {lab=VCLR}
C {lab_pin.sym} 820 -350 3 0 {name=l83 sig_type=std_logic lab=VCLR}
N 780 -300 760 -300 {lab=ENB}
C {lab_pin.sym} 760 -300 0 0 {name=l84 sig_type=std_logic lab=ENB}
N 820 -270 820 -250 {lab=VDD}
C {lab_pin.sym} 820 -250 1 0 {name=l85 sig_type=std_logic lab=VDD}
N 820 -300 840 -300 {lab=VDD}
C {lab_pin.sym} 840 -300 2 0 {name=l86 sig_type=std_logic lab=VDD}
T {on with EN: clamp bias} 860 -340 0 0 0.2 0.2 {}
C {devices/nhv.sym} 1400 -300 0 0 {name=MNOFFC w=1u l=450n ng=1 as=340f ad=340f ps=2.68u pd=2.68u spiceprefix=X}
N 1420 -330 1420 -350 {lab=VCL}
C {lab_pin.sym} 1420 -350 3 0 {name=l87 sig_type=std_logic lab=VCL}
N 1380 -300 1360 -300 {lab=ENB}
C {lab_pin.sym} 1360 -300 0 0 {name=l88 sig_type=std_logic lab=ENB}
N 1420 -270 1420 -250 {lab=VSS}
C {lab_pin.sym} 1420 -250 1 0 {name=l89 sig_type=std_logic lab=VSS}
N 1420 -300 1440 -300 {lab=VSS}
C {lab_pin.sym} 1440 -300 2 0 {name=l90 sig_type=std_logic lab=VSS}
T {off: clamp gate to VSS} 1460 -340 0 0 0.2 0.2 {}
C {devices/nhv.sym} 1100 -300 0 0 {name=MNC1 w=2u l=450n ng=1 as=680f ad=680f ps=4.68u pd=4.68u spiceprefix=X}
N 1120 -330 1120 -350 {lab=VCL}
C {lab_pin.sym} 1120 -350 3 0 {name=l91 sig_type=std_logic lab=VCL}
N 1080 -300 1060 -300 {lab=VCL}
C {lab_pin.sym} 1060 -300 0 0 {name=l92 sig_type=std_logic lab=VCL}
N 1120 -270 1120 -250 {lab=VX}
C {lab_pin.sym} 1120 -250 1 0 {name=l93 sig_type=std_logic lab=VX}
N 1120 -300 1140 -300 {lab=VSS}
C {lab_pin.sym} 1140 -300 2 0 {name=l94 sig_type=std_logic lab=VSS}
T {level shift, MNCL/5} 1160 -340 0 0 0.2 0.2 {}
C {devices/nhv.sym} 1100 20 0 0 {name=MNC2 w=8u l=500n ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u spiceprefix=X}
N 1120 -10 1120 -30 {lab=VX}
C {lab_pin.sym} 1120 -30 3 0 {name=l95 sig_type=std_logic lab=VX}
N 1080 20 1060 20 {lab=VX}
C {lab_pin.sym} 1060 20 0 0 {name=l96 sig_type=std_logic lab=VX}
N 1120 50 1120 70 {lab=VSS}
C {lab_pin.sym} 1120 70 1 0 {name=l97 sig_type=std_logic lab=VSS}
N 1120 20 1140 20 {lab=VSS}
C {lab_pin.sym} 1140 20 2 0 {name=l98 sig_type=std_logic lab=VSS}
T {MN5 near 10 uA at this VGS} 1160 -20 0 0 0.2 0.2 {}
C {devices/nhv.sym} 1100 260 0 0 {name=MNCL w=10u l=450n ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u spiceprefix=X}
N 1120 230 1120 210 {lab=VDD}
C {lab_pin.sym} 1120 210 3 0 {name=l99 sig_type=std_logic lab=VDD}
N 1080 260 1060 260 {lab=VCL}
C {lab_pin.sym} 1060 260 0 0 {name=l100 sig_type=std_logic lab=VCL}
N 1120 290 1120 310 {lab=A}
C {lab_pin.sym} 1120 310 1 0 {name=l101 sig_type=std_logic lab=A}
N 1120 260 1140 260 {lab=VSS}
C {lab_pin.sym} 1140 260 2 0 {name=l102 sig_type=std_logic lab=VSS}
T {clamp: A stays near MN5 turn-on} 1160 220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -1000 500 0 0 {name=R1A w=1u l=38.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
N -1000 470 -1000 450 {lab=VS}
C {lab_pin.sym} -1000 450 3 0 {name=l103 sig_type=std_logic lab=VS}
N -1000 530 -1000 550 {lab=R1M}
C {lab_pin.sym} -1000 550 1 0 {name=l104 sig_type=std_logic lab=R1M}
T {10k unit} -980 480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -900 500 0 0 {name=R1B w=1u l=38.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
N -900 470 -900 450 {lab=R1M}
C {lab_pin.sym} -900 450 3 0 {name=l105 sig_type=std_logic lab=R1M}
N -900 530 -900 550 {lab=R1N}
C {lab_pin.sym} -900 550 1 0 {name=l106 sig_type=std_logic lab=R1N}
T {10k unit} -880 480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -800 500 0 0 {name=R1C w=1u l=38.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
N -800 470 -800 450 {lab=R1N}
C {lab_pin.sym} -800 450 3 0 {name=l107 sig_type=std_logic lab=R1N}
N -800 530 -800 550 {lab=FB}
C {lab_pin.sym} -800 550 1 0 {name=l108 sig_type=std_logic lab=FB}
T {10k unit} -780 480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -600 500 0 0 {name=R2A w=1u l=38.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
N -600 470 -600 450 {lab=FB}
C {lab_pin.sym} -600 450 3 0 {name=l109 sig_type=std_logic lab=FB}
N -600 530 -600 550 {lab=R2M1}
C {lab_pin.sym} -600 550 1 0 {name=l110 sig_type=std_logic lab=R2M1}
T {10k unit} -580 480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -500 500 0 0 {name=R2B w=1u l=38.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
N -500 470 -500 450 {lab=R2M1}
C {lab_pin.sym} -500 450 3 0 {name=l111 sig_type=std_logic lab=R2M1}
N -500 530 -500 550 {lab=R2M2}
C {lab_pin.sym} -500 550 1 0 {name=l112 sig_type=std_logic lab=R2M2}
T {10k unit} -480 480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -300 500 0 0 {name=R2C w=1u l=38.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
N -300 470 -300 450 {lab=R2M2}
C {lab_pin.sym} -300 450 3 0 {name=l113 sig_type=std_logic lab=R2M2}
N -300 530 -300 550 {lab=VSS}
C {lab_pin.sym} -300 550 1 0 {name=l114 sig_type=std_logic lab=VSS}
T {10k unit} -280 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -100 500 0 0 {name=CFF model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
N -100 470 -100 450 {lab=FB}
C {lab_pin.sym} -100 450 3 0 {name=l115 sig_type=std_logic lab=FB}
N -100 530 -100 550 {lab=VS}
C {lab_pin.sym} -100 550 1 0 {name=l116 sig_type=std_logic lab=VS}
T {45 fF, near the FB node's own: flat divider; bottom plate on VS} -80 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 500 0 0 {name=CC model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
N 200 470 200 450 {lab=CZ}
C {lab_pin.sym} 200 450 3 0 {name=l117 sig_type=std_logic lab=CZ}
N 200 530 200 550 {lab=VCC}
C {lab_pin.sym} 200 550 1 0 {name=l118 sig_type=std_logic lab=VCC}
T {Miller 0.5 pF: UGF 43..91 MHz; bottom plate on VCC} 220 480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 500 0 0 {name=RZ w=1u l=5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 300 470 300 450 {lab=CZ}
C {lab_pin.sym} 300 450 3 0 {name=l119 sig_type=std_logic lab=CZ}
N 300 530 300 550 {lab=A}
C {lab_pin.sym} 300 550 1 0 {name=l120 sig_type=std_logic lab=A}
T {1.4k: Miller zero} 320 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 700 0 0 {name=CD1 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
N 500 670 500 650 {lab=VCC}
C {lab_pin.sym} 500 650 3 0 {name=l121 sig_type=std_logic lab=VCC}
N 500 730 500 750 {lab=VSS}
C {lab_pin.sym} 500 750 1 0 {name=l122 sig_type=std_logic lab=VSS}
T {decap 5 pF} 520 680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 700 0 0 {name=CD2 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
N 600 670 600 650 {lab=VCC}
C {lab_pin.sym} 600 650 3 0 {name=l123 sig_type=std_logic lab=VCC}
N 600 730 600 750 {lab=VSS}
C {lab_pin.sym} 600 750 1 0 {name=l124 sig_type=std_logic lab=VSS}
T {decap 5 pF} 620 680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 700 0 0 {name=CD3 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
N 700 670 700 650 {lab=VCC}
C {lab_pin.sym} 700 650 3 0 {name=l125 sig_type=std_logic lab=VCC}
N 700 730 700 750 {lab=VSS}
C {lab_pin.sym} 700 750 1 0 {name=l126 sig_type=std_logic lab=VSS}
T {decap 5 pF} 720 680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 700 0 0 {name=CD4 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
N 800 670 800 650 {lab=VCC}
C {lab_pin.sym} 800 650 3 0 {name=l127 sig_type=std_logic lab=VCC}
N 800 730 800 750 {lab=VSS}
C {lab_pin.sym} 800 750 1 0 {name=l128 sig_type=std_logic lab=VSS}
T {decap 5 pF} 820 680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 700 0 0 {name=CD5 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
N 900 670 900 650 {lab=VCC}
C {lab_pin.sym} 900 650 3 0 {name=l129 sig_type=std_logic lab=VCC}
N 900 730 900 750 {lab=VSS}
C {lab_pin.sym} 900 750 1 0 {name=l130 sig_type=std_logic lab=VSS}
T {decap 5 pF} 920 680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 700 0 0 {name=CD6 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
N 1000 670 1000 650 {lab=VCC}
C {lab_pin.sym} 1000 650 3 0 {name=l131 sig_type=std_logic lab=VCC}
N 1000 730 1000 750 {lab=VSS}
C {lab_pin.sym} 1000 750 1 0 {name=l132 sig_type=std_logic lab=VSS}
T {decap 5 pF} 1020 680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 500 0 0 {name=CPV model=cparasitic C=100f spiceprefix=X}
N 500 470 500 450 {lab=VCC}
C {lab_pin.sym} 500 450 3 0 {name=l133 sig_type=std_logic lab=VCC}
N 500 530 500 550 {lab=VSS}
C {lab_pin.sym} 500 550 1 0 {name=l134 sig_type=std_logic lab=VSS}
T {rail wire} 520 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 700 0 0 {name=CDA1 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
N 1100 670 1100 650 {lab=VCC}
C {lab_pin.sym} 1100 650 3 0 {name=l135 sig_type=std_logic lab=VCC}
N 1100 730 1100 750 {lab=CDM}
C {lab_pin.sym} 1100 750 1 0 {name=l136 sig_type=std_logic lab=CDM}
T {damping arm 5 pF} 1120 680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 700 0 0 {name=CDA2 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
N 1200 670 1200 650 {lab=VCC}
C {lab_pin.sym} 1200 650 3 0 {name=l137 sig_type=std_logic lab=VCC}
N 1200 730 1200 750 {lab=CDM}
C {lab_pin.sym} 1200 750 1 0 {name=l138 sig_type=std_logic lab=CDM}
T {damping arm 5 pF} 1220 680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 700 0 0 {name=CDA3 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
N 1300 670 1300 650 {lab=VCC}
C {lab_pin.sym} 1300 650 3 0 {name=l139 sig_type=std_logic lab=VCC}
N 1300 730 1300 750 {lab=CDM}
C {lab_pin.sym} 1300 750 1 0 {name=l140 sig_type=std_logic lab=CDM}
T {damping arm 5 pF} 1320 680 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 700 0 0 {name=RDA w=10u l=2u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1400 670 1400 650 {lab=CDM}
C {lab_pin.sym} 1400 650 3 0 {name=l141 sig_type=std_logic lab=CDM}
N 1400 730 1400 750 {lab=VSS}
C {lab_pin.sym} 1400 750 1 0 {name=l142 sig_type=std_logic lab=VSS}
T {about 60 ohm: damps the rail near 170 MHz} 1420 680 0 0 0.2 0.2 {}
C {devices/phv.sym} -1000 900 0 0 {name=MPXR w=2u l=500n ng=1 as=680f ad=680f ps=4.68u pd=4.68u spiceprefix=X}
N -980 870 -980 850 {lab=XR}
C {lab_pin.sym} -980 850 3 0 {name=l143 sig_type=std_logic lab=XR}
N -1020 900 -1040 900 {lab=PB}
C {lab_pin.sym} -1040 900 0 0 {name=l144 sig_type=std_logic lab=PB}
N -980 930 -980 950 {lab=VDD}
C {lab_pin.sym} -980 950 1 0 {name=l145 sig_type=std_logic lab=VDD}
N -980 900 -960 900 {lab=VDD}
C {lab_pin.sym} -960 900 2 0 {name=l146 sig_type=std_logic lab=VDD}
T {2/5 unit: 9 uA, so that XR rises above the clamp's level of MN5 at every corner} -940 860 0 0 0.2 0.2 {}
C {devices/nhv.sym} -700 900 0 0 {name=MN5R w=2u l=1u ng=1 as=680f ad=680f ps=4.68u pd=4.68u spiceprefix=X}
N -680 870 -680 850 {lab=XR}
C {lab_pin.sym} -680 850 3 0 {name=l147 sig_type=std_logic lab=XR}
N -720 900 -740 900 {lab=A}
C {lab_pin.sym} -740 900 0 0 {name=l148 sig_type=std_logic lab=A}
N -680 930 -680 950 {lab=VSS}
C {lab_pin.sym} -680 950 1 0 {name=l149 sig_type=std_logic lab=VSS}
N -680 900 -660 900 {lab=VSS}
C {lab_pin.sym} -660 900 2 0 {name=l150 sig_type=std_logic lab=VSS}
T {MN5/5: XR high once MN5 is below 45 uA} -640 860 0 0 0.2 0.2 {}
C {devices/nhv.sym} -400 900 0 0 {name=MNOFFX w=1u l=450n ng=1 as=340f ad=340f ps=2.68u pd=2.68u spiceprefix=X}
N -380 870 -380 850 {lab=XR}
C {lab_pin.sym} -380 850 3 0 {name=l151 sig_type=std_logic lab=XR}
N -420 900 -440 900 {lab=ENB}
C {lab_pin.sym} -440 900 0 0 {name=l152 sig_type=std_logic lab=ENB}
N -380 930 -380 950 {lab=VSS}
C {lab_pin.sym} -380 950 1 0 {name=l153 sig_type=std_logic lab=VSS}
N -380 900 -360 900 {lab=VSS}
C {lab_pin.sym} -360 900 2 0 {name=l154 sig_type=std_logic lab=VSS}
T {off: XR to VSS} -340 860 0 0 0.2 0.2 {}
C {devices/nhv.sym} -100 900 0 0 {name=MNXE w=30u l=450n ng=3 as=10.2p ad=10.2p ps=62.04u pd=62.04u spiceprefix=X}
N -80 870 -80 850 {lab=G}
C {lab_pin.sym} -80 850 3 0 {name=l155 sig_type=std_logic lab=G}
N -120 900 -140 900 {lab=HB}
C {lab_pin.sym} -140 900 0 0 {name=l156 sig_type=std_logic lab=HB}
N -80 930 -80 950 {lab=GX}
C {lab_pin.sym} -80 950 1 0 {name=l157 sig_type=std_logic lab=GX}
N -80 900 -60 900 {lab=VSS}
C {lab_pin.sym} -60 900 2 0 {name=l158 sig_type=std_logic lab=VSS}
T {dropout: on at low headroom only} -40 860 0 0 0.2 0.2 {}
C {devices/nhv.sym} 200 900 0 0 {name=MNXB w=30u l=450n ng=3 as=10.2p ad=10.2p ps=62.04u pd=62.04u spiceprefix=X}
N 220 870 220 850 {lab=GX}
C {lab_pin.sym} 220 850 3 0 {name=l159 sig_type=std_logic lab=GX}
N 180 900 160 900 {lab=XR}
C {lab_pin.sym} 160 900 0 0 {name=l160 sig_type=std_logic lab=XR}
N 220 930 220 950 {lab=VSS}
C {lab_pin.sym} 220 950 1 0 {name=l161 sig_type=std_logic lab=VSS}
N 220 900 240 900 {lab=VSS}
C {lab_pin.sym} 240 900 2 0 {name=l162 sig_type=std_logic lab=VSS}
T {dropout: pulls G past MPD to 0.29 V at slow_cold} 260 860 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 900 0 0 {name=RLS w=1u l=96u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 500 870 500 850 {lab=VCC}
C {lab_pin.sym} 500 850 3 0 {name=l163 sig_type=std_logic lab=VCC}
N 500 930 500 950 {lab=VLS}
C {lab_pin.sym} 500 950 1 0 {name=l164 sig_type=std_logic lab=VLS}
T {25k: sense 0.5 V below VCC} 520 880 0 0 0.2 0.2 {}
C {devices/nhv.sym} 800 900 0 0 {name=MNLB w=1u l=500n ng=1 as=340f ad=340f ps=2.68u pd=2.68u spiceprefix=X}
N 820 870 820 850 {lab=VLS}
C {lab_pin.sym} 820 850 3 0 {name=l165 sig_type=std_logic lab=VLS}
N 780 900 760 900 {lab=IBL}
C {lab_pin.sym} 760 900 0 0 {name=l166 sig_type=std_logic lab=IBL}
N 820 930 820 950 {lab=VSS}
C {lab_pin.sym} 820 950 1 0 {name=l167 sig_type=std_logic lab=VSS}
N 820 900 840 900 {lab=VSS}
C {lab_pin.sym} 840 900 2 0 {name=l168 sig_type=std_logic lab=VSS}
T {1 unit: 20 uA through RLS} 860 860 0 0 0.2 0.2 {}
C {devices/phv.sym} 1100 900 0 0 {name=MPH w=4u l=450n ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u spiceprefix=X}
N 1120 870 1120 850 {lab=H}
C {lab_pin.sym} 1120 850 3 0 {name=l169 sig_type=std_logic lab=H}
N 1080 900 1060 900 {lab=VLS}
C {lab_pin.sym} 1060 900 0 0 {name=l170 sig_type=std_logic lab=VLS}
N 1120 930 1120 950 {lab=VDD}
C {lab_pin.sym} 1120 950 1 0 {name=l171 sig_type=std_logic lab=VDD}
N 1120 900 1140 900 {lab=VDD}
C {lab_pin.sym} 1140 900 2 0 {name=l172 sig_type=std_logic lab=VDD}
T {headroom: H high above 0.35..0.55 V} 1160 860 0 0 0.2 0.2 {}
C {devices/nhv.sym} 1400 900 0 0 {name=MNH w=0.5u l=500n ng=1 as=170f ad=170f ps=1.68u pd=1.68u spiceprefix=X}
N 1420 870 1420 850 {lab=H}
C {lab_pin.sym} 1420 850 3 0 {name=l173 sig_type=std_logic lab=H}
N 1380 900 1360 900 {lab=IBL}
C {lab_pin.sym} 1360 900 0 0 {name=l174 sig_type=std_logic lab=IBL}
N 1420 930 1420 950 {lab=VSS}
C {lab_pin.sym} 1420 950 1 0 {name=l175 sig_type=std_logic lab=VSS}
N 1420 900 1440 900 {lab=VSS}
C {lab_pin.sym} 1440 900 2 0 {name=l176 sig_type=std_logic lab=VSS}
T {half unit: 10 uA} 1460 860 0 0 0.2 0.2 {}
C {devices/phv.sym} -1000 1100 0 0 {name=MPHI w=2u l=450n ng=1 as=680f ad=680f ps=4.68u pd=4.68u spiceprefix=X}
N -980 1070 -980 1050 {lab=HB}
C {lab_pin.sym} -980 1050 3 0 {name=l177 sig_type=std_logic lab=HB}
N -1020 1100 -1040 1100 {lab=H}
C {lab_pin.sym} -1040 1100 0 0 {name=l178 sig_type=std_logic lab=H}
N -980 1130 -980 1150 {lab=VDD}
C {lab_pin.sym} -980 1150 1 0 {name=l179 sig_type=std_logic lab=VDD}
N -980 1100 -960 1100 {lab=VDD}
C {lab_pin.sym} -960 1100 2 0 {name=l180 sig_type=std_logic lab=VDD}
T {headroom inverter} -940 1060 0 0 0.2 0.2 {}
C {devices/nhv.sym} -700 1100 0 0 {name=MNHI w=1u l=450n ng=1 as=340f ad=340f ps=2.68u pd=2.68u spiceprefix=X}
N -680 1070 -680 1050 {lab=HB}
C {lab_pin.sym} -680 1050 3 0 {name=l181 sig_type=std_logic lab=HB}
N -720 1100 -740 1100 {lab=H}
C {lab_pin.sym} -740 1100 0 0 {name=l182 sig_type=std_logic lab=H}
N -680 1130 -680 1150 {lab=VSS}
C {lab_pin.sym} -680 1150 1 0 {name=l183 sig_type=std_logic lab=VSS}
N -680 1100 -660 1100 {lab=VSS}
C {lab_pin.sym} -660 1100 2 0 {name=l184 sig_type=std_logic lab=VSS}
T {headroom inverter} -640 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -400 1100 0 0 {name=RCL w=0.5u l=129u model=rppd body=VSS spiceprefix=X b=0 m=1}
N -400 1070 -400 1050 {lab=VCLR}
C {lab_pin.sym} -400 1050 3 0 {name=l185 sig_type=std_logic lab=VCLR}
N -400 1130 -400 1150 {lab=VCL}
C {lab_pin.sym} -400 1150 1 0 {name=l186 sig_type=std_logic lab=VCL}
T {67k from VDD, not from PB: the clamp holds A from EN on, before IBL arrives; 15..30 uA over the rail} -380 1080 0 0 0.2 0.2 {}
T {Polarity: FB to A non-inverting, A to G non-inverting (MN5 and the MP3:MP4 mirror each invert),
G to VCC inverting, so CC closes a negative loop around the second stage and the pass device.} -1200 -720 0 0 0.25 0.25 {}
T {MPD sets the gate's impedance and, at large headroom, the 18 mA limit (30 x MNB). Once the headroom
falls below about 0.4 V and MN5 has turned off, MNXE and MNXB pull G past MPD to within 0.3 V of VSS.
The limit therefore holds at enable, where the headroom is large, and does not return in dropout.} -1200 -640 0 0 0.25 0.25 {}
T {At enable the clamp, fed from VDD through RCL, holds A near MN5's turn-on before IBL arrives, and the
short bias units charge the IBL and PB lines within about 3 ns of IBL. The loop therefore follows VREF from
its first tens of millivolts, and the rail rises at the loop's slew (tail / CC), not at the 18 mA limit.
CFF only matches the FB node's own capacitance: a larger one lifts FB ahead of a rising rail and holds it back.} -1200 -540 0 0 0.25 0.25 {}
