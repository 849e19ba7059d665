v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -560 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -520 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} -400 -480 0 0 {name=p4 lab=IREF}
C {devices/opin.sym} -400 -440 0 0 {name=p5 lab=VB}
C {devices/opin.sym} -400 -400 0 0 {name=p6 lab=VBUF}
C {devices/opin.sym} -400 -360 0 0 {name=p7 lab=VCAS}
C {devices/opin.sym} -400 -320 0 0 {name=p8 lab=VREF}
C {devices/opin.sym} -400 -280 0 0 {name=p9 lab=IBL}
C {devices/ipin.sym} -400 -240 0 0 {name=p10 lab=VBS}
T {VBS: the cell's collectors and base feed, tied to VB at the top.
The loop-gain bench breaks the loop between VB and VBS.} -480 -200 0 0 0.22 0.22 {}
T {Core current: QA (2 units) and QB (18 units) share the base BI,
their collectors on VBS. The amplifier holds EA = EB with RA = RB, so
IA = IB, IB R1 = VT ln 9 and EA = IA RA = (RA / R1) VT ln 9.
VB = EA + VBE(QA) feeds the core's sink reference through RREF, so the
core current follows EA / RREF, near PTAT.
VREF = 0.54 VB + 0.125 EA: 2 VREF less the core's RC drop and emitter
leaves VCE(core) at 0.92 to 0.98 V over the corners.} -480 -120 0 0 0.22 0.22 {}

C {devices/phv.sym} 0 -600 0 0 {name=MI1 w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u spiceprefix=X}
N 20 -630 20 -650 {lab=ENB}
C {devices/lab_pin.sym} 20 -650 3 0 {name=l_mi1_d lab=ENB}
N -20 -600 -40 -600 {lab=EN}
C {devices/lab_pin.sym} -40 -600 0 0 {name=l_mi1_g lab=EN}
N 20 -570 20 -550 {lab=VDD}
C {devices/lab_pin.sym} 20 -550 1 0 {name=l_mi1_s lab=VDD}
N 20 -600 60 -600 {lab=VDD}
C {devices/lab_pin.sym} 60 -600 0 1 {name=l_mi1_b lab=VDD}
T {EN inverter} -60 -538 0 0 0.22 0.22 {}

C {devices/nhv.sym} 360 -600 0 0 {name=MI2 w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
N 380 -630 380 -650 {lab=ENB}
C {devices/lab_pin.sym} 380 -650 3 0 {name=l_mi2_d lab=ENB}
N 340 -600 320 -600 {lab=EN}
C {devices/lab_pin.sym} 320 -600 0 0 {name=l_mi2_g lab=EN}
N 380 -570 380 -550 {lab=VSS}
C {devices/lab_pin.sym} 380 -550 1 0 {name=l_mi2_s lab=VSS}
N 380 -600 420 -600 {lab=VSS}
C {devices/lab_pin.sym} 420 -600 0 1 {name=l_mi2_b lab=VSS}
T {EN inverter} 300 -538 0 0 0.22 0.22 {}

C {devices/nhv.sym} 720 -600 0 0 {name=MIN w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u spiceprefix=X}
N 740 -630 740 -650 {lab=IREF}
C {devices/lab_pin.sym} 740 -650 3 0 {name=l_min_d lab=IREF}
N 700 -600 680 -600 {lab=IREF}
C {devices/lab_pin.sym} 680 -600 0 0 {name=l_min_g lab=IREF}
N 740 -570 740 -550 {lab=VSS}
C {devices/lab_pin.sym} 740 -550 1 0 {name=l_min_s lab=VSS}
N 740 -600 780 -600 {lab=VSS}
C {devices/lab_pin.sym} 780 -600 0 1 {name=l_min_b lab=VSS}
T {IREF pin at one VGS, 1.0 to 1.1 V} 660 -538 0 0 0.22 0.22 {}

C {devices/nhv.sym} 1080 -600 0 0 {name=MINC w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u spiceprefix=X}
N 1100 -630 1100 -650 {lab=PI}
C {devices/lab_pin.sym} 1100 -650 3 0 {name=l_minc_d lab=PI}
N 1060 -600 1040 -600 {lab=IREF}
C {devices/lab_pin.sym} 1040 -600 0 0 {name=l_minc_g lab=IREF}
N 1100 -570 1100 -550 {lab=SNC}
C {devices/lab_pin.sym} 1100 -550 1 0 {name=l_minc_s lab=SNC}
N 1100 -600 1140 -600 {lab=VSS}
C {devices/lab_pin.sym} 1140 -600 0 1 {name=l_minc_b lab=VSS}
T {IREF/2 to the PMOS line} 1020 -538 0 0 0.22 0.22 {}

C {devices/nhv.sym} 1440 -600 0 0 {name=MINS w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u spiceprefix=X}
N 1460 -630 1460 -650 {lab=SNC}
C {devices/lab_pin.sym} 1460 -650 3 0 {name=l_mins_d lab=SNC}
N 1420 -600 1400 -600 {lab=EN}
C {devices/lab_pin.sym} 1400 -600 0 0 {name=l_mins_g lab=EN}
N 1460 -570 1460 -550 {lab=VSS}
C {devices/lab_pin.sym} 1460 -550 1 0 {name=l_mins_s lab=VSS}
N 1460 -600 1500 -600 {lab=VSS}
C {devices/lab_pin.sym} 1500 -600 0 1 {name=l_mins_b lab=VSS}
T {off: no IREF copies} 1380 -538 0 0 0.22 0.22 {}

C {devices/phv.sym} 1800 -600 0 0 {name=MPI w=20u l=1u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u spiceprefix=X}
N 1820 -630 1820 -650 {lab=PI}
C {devices/lab_pin.sym} 1820 -650 3 0 {name=l_mpi_d lab=PI}
N 1780 -600 1760 -600 {lab=PI}
C {devices/lab_pin.sym} 1760 -600 0 0 {name=l_mpi_g lab=PI}
N 1820 -570 1820 -550 {lab=VDD}
C {devices/lab_pin.sym} 1820 -550 1 0 {name=l_mpi_s lab=VDD}
N 1820 -600 1860 -600 {lab=VDD}
C {devices/lab_pin.sym} 1860 -600 0 1 {name=l_mpi_b lab=VDD}
T {5 fingers: 48 uA, 10 uA a finger} 1740 -538 0 0 0.22 0.22 {}

C {devices/phv.sym} 2160 -600 0 0 {name=MOP w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u spiceprefix=X}
N 2180 -630 2180 -650 {lab=PI}
C {devices/lab_pin.sym} 2180 -650 3 0 {name=l_mop_d lab=PI}
N 2140 -600 2120 -600 {lab=EN}
C {devices/lab_pin.sym} 2120 -600 0 0 {name=l_mop_g lab=EN}
N 2180 -570 2180 -550 {lab=VDD}
C {devices/lab_pin.sym} 2180 -550 1 0 {name=l_mop_s lab=VDD}
N 2180 -600 2220 -600 {lab=VDD}
C {devices/lab_pin.sym} 2220 -600 0 1 {name=l_mop_b lab=VDD}
T {off: PMOS line to VDD} 2100 -538 0 0 0.22 0.22 {}

C {sg13g2_pr/cap_cmim.sym} 2520 -600 0 0 {name=CKP model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
N 2520 -630 2520 -650 {lab=PI}
C {devices/lab_pin.sym} 2520 -650 3 0 {name=l_ckp_0 lab=PI}
N 2520 -570 2520 -550 {lab=ENB}
C {devices/lab_pin.sym} 2520 -550 1 0 {name=l_ckp_1 lab=ENB}
T {0.3 pF kick: ENB falling
pulls PI down with EN} 2460 -538 0 0 0.22 0.22 {}

C {devices/phv.sym} 2880 -600 0 0 {name=MPB w=40u l=1u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u spiceprefix=X}
N 2900 -630 2900 -650 {lab=X2}
C {devices/lab_pin.sym} 2900 -650 3 0 {name=l_mpb_d lab=X2}
N 2860 -600 2840 -600 {lab=PI}
C {devices/lab_pin.sym} 2840 -600 0 0 {name=l_mpb_g lab=PI}
N 2900 -570 2900 -550 {lab=VDD}
C {devices/lab_pin.sym} 2900 -550 1 0 {name=l_mpb_s lab=VDD}
N 2900 -600 2940 -600 {lab=VDD}
C {devices/lab_pin.sym} 2940 -600 0 1 {name=l_mpb_b lab=VDD}
T {10 fingers: 100 uA to the buffer reference} 2820 -538 0 0 0.22 0.22 {}

C {devices/phv.sym} 3240 -600 0 0 {name=MPV w=60u l=1u ng=15 as=12p ad=12p ps=70u pd=70u spiceprefix=X}
N 3260 -630 3260 -650 {lab=VCAS}
C {devices/lab_pin.sym} 3260 -650 3 0 {name=l_mpv_d lab=VCAS}
N 3220 -600 3200 -600 {lab=PI}
C {devices/lab_pin.sym} 3200 -600 0 0 {name=l_mpv_g lab=PI}
N 3260 -570 3260 -550 {lab=VDD}
C {devices/lab_pin.sym} 3260 -550 1 0 {name=l_mpv_s lab=VDD}
N 3260 -600 3300 -600 {lab=VDD}
C {devices/lab_pin.sym} 3300 -600 0 1 {name=l_mpv_b lab=VDD}
T {15 fingers: 145 uA into RV and MNV} 3180 -538 0 0 0.22 0.22 {}

C {devices/phv.sym} 3600 -600 0 0 {name=MPL w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u spiceprefix=X}
N 3620 -630 3620 -650 {lab=IBL}
C {devices/lab_pin.sym} 3620 -650 3 0 {name=l_mpl_d lab=IBL}
N 3580 -600 3560 -600 {lab=PI}
C {devices/lab_pin.sym} 3560 -600 0 0 {name=l_mpl_g lab=PI}
N 3620 -570 3620 -550 {lab=VDD}
C {devices/lab_pin.sym} 3620 -550 1 0 {name=l_mpl_s lab=VDD}
N 3620 -600 3660 -600 {lab=VDD}
C {devices/lab_pin.sym} 3660 -600 0 1 {name=l_mpl_b lab=VDD}
T {2 fingers: 20 uA LDO bias} 3540 -538 0 0 0.22 0.22 {}

C {devices/phv.sym} 3960 -600 0 0 {name=MPT w=48u l=1u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u spiceprefix=X}
N 3980 -630 3980 -650 {lab=TP}
C {devices/lab_pin.sym} 3980 -650 3 0 {name=l_mpt_d lab=TP}
N 3940 -600 3920 -600 {lab=PI}
C {devices/lab_pin.sym} 3920 -600 0 0 {name=l_mpt_g lab=PI}
N 3980 -570 3980 -550 {lab=VDD}
C {devices/lab_pin.sym} 3980 -550 1 0 {name=l_mpt_s lab=VDD}
N 3980 -600 4020 -600 {lab=VDD}
C {devices/lab_pin.sym} 4020 -600 0 1 {name=l_mpt_b lab=VDD}
T {12 fingers: 116 uA amplifier tail} 3900 -538 0 0 0.22 0.22 {}

C {devices/phv.sym} 0 -300 0 0 {name=MOX w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u spiceprefix=X}
N 20 -330 20 -350 {lab=G2}
C {devices/lab_pin.sym} 20 -350 3 0 {name=l_mox_d lab=G2}
N -20 -300 -40 -300 {lab=EN}
C {devices/lab_pin.sym} -40 -300 0 0 {name=l_mox_g lab=EN}
N 20 -270 20 -250 {lab=VDD}
C {devices/lab_pin.sym} 20 -250 1 0 {name=l_mox_s lab=VDD}
N 20 -300 60 -300 {lab=VDD}
C {devices/lab_pin.sym} 60 -300 0 1 {name=l_mox_b lab=VDD}
T {off: helper driver off} -60 -238 0 0 0.22 0.22 {}

C {devices/nhv.sym} 360 -300 0 0 {name=MOB w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u spiceprefix=X}
N 380 -330 380 -350 {lab=VB}
C {devices/lab_pin.sym} 380 -350 3 0 {name=l_mob_d lab=VB}
N 340 -300 320 -300 {lab=ENB}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l_mob_g lab=ENB}
N 380 -270 380 -250 {lab=VSS}
C {devices/lab_pin.sym} 380 -250 1 0 {name=l_mob_s lab=VSS}
N 380 -300 420 -300 {lab=VSS}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l_mob_b lab=VSS}
T {off: VB to 0, and VREF with it} 300 -238 0 0 0.22 0.22 {}

C {devices/nhv.sym} 720 -300 0 0 {name=MOB2 w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
N 740 -330 740 -350 {lab=VBUF}
C {devices/lab_pin.sym} 740 -350 3 0 {name=l_mob2_d lab=VBUF}
N 700 -300 680 -300 {lab=ENB}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l_mob2_g lab=ENB}
N 740 -270 740 -250 {lab=VSS}
C {devices/lab_pin.sym} 740 -250 1 0 {name=l_mob2_s lab=VSS}
N 740 -300 780 -300 {lab=VSS}
C {devices/lab_pin.sym} 780 -300 0 1 {name=l_mob2_b lab=VSS}
T {off: VBUF to 0} 660 -238 0 0 0.22 0.22 {}

C {devices/nhv.sym} 1080 -300 0 0 {name=MOX2 w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u spiceprefix=X}
N 1100 -330 1100 -350 {lab=X2}
C {devices/lab_pin.sym} 1100 -350 3 0 {name=l_mox2_d lab=X2}
N 1060 -300 1040 -300 {lab=ENB}
C {devices/lab_pin.sym} 1040 -300 0 0 {name=l_mox2_g lab=ENB}
N 1100 -270 1100 -250 {lab=VSS}
C {devices/lab_pin.sym} 1100 -250 1 0 {name=l_mox2_s lab=VSS}
N 1100 -300 1140 -300 {lab=VSS}
C {devices/lab_pin.sym} 1140 -300 0 1 {name=l_mox2_b lab=VSS}
T {off: X2 to 0} 1020 -238 0 0 0.22 0.22 {}

C {devices/nhv.sym} 1440 -300 0 0 {name=MOC w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u spiceprefix=X}
N 1460 -330 1460 -350 {lab=VCAS}
C {devices/lab_pin.sym} 1460 -350 3 0 {name=l_moc_d lab=VCAS}
N 1420 -300 1400 -300 {lab=ENB}
C {devices/lab_pin.sym} 1400 -300 0 0 {name=l_moc_g lab=ENB}
N 1460 -270 1460 -250 {lab=VSS}
C {devices/lab_pin.sym} 1460 -250 1 0 {name=l_moc_s lab=VSS}
N 1460 -300 1500 -300 {lab=VSS}
C {devices/lab_pin.sym} 1500 -300 0 1 {name=l_moc_b lab=VSS}
T {off: VCAS to 0} 1380 -238 0 0 0.22 0.22 {}

C {devices/nhv.sym} 1800 -300 0 0 {name=MOI w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
N 1820 -330 1820 -350 {lab=IBL}
C {devices/lab_pin.sym} 1820 -350 3 0 {name=l_moi_d lab=IBL}
N 1780 -300 1760 -300 {lab=ENB}
C {devices/lab_pin.sym} 1760 -300 0 0 {name=l_moi_g lab=ENB}
N 1820 -270 1820 -250 {lab=VSS}
C {devices/lab_pin.sym} 1820 -250 1 0 {name=l_moi_s lab=VSS}
N 1820 -300 1860 -300 {lab=VSS}
C {devices/lab_pin.sym} 1860 -300 0 1 {name=l_moi_b lab=VSS}
T {off: IBL to 0} 1740 -238 0 0 0.22 0.22 {}

C {devices/phv.sym} 2160 -300 0 0 {name=MPFL w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u spiceprefix=X}
N 2180 -330 2180 -350 {lab=VF}
C {devices/lab_pin.sym} 2180 -350 3 0 {name=l_mpfl_d lab=VF}
N 2140 -300 2120 -300 {lab=PI}
C {devices/lab_pin.sym} 2120 -300 0 0 {name=l_mpfl_g lab=PI}
N 2180 -270 2180 -250 {lab=VDD}
C {devices/lab_pin.sym} 2180 -250 1 0 {name=l_mpfl_s lab=VDD}
N 2180 -300 2220 -300 {lab=VDD}
C {devices/lab_pin.sym} 2220 -300 0 1 {name=l_mpfl_b lab=VDD}
T {start: 10 uA into the floor diodes} 2100 -238 0 0 0.22 0.22 {}

C {devices/nhv.sym} 2520 -300 0 0 {name=MDF1 w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u spiceprefix=X}
N 2540 -330 2540 -350 {lab=VF}
C {devices/lab_pin.sym} 2540 -350 3 0 {name=l_mdf1_d lab=VF}
N 2500 -300 2480 -300 {lab=VF}
C {devices/lab_pin.sym} 2480 -300 0 0 {name=l_mdf1_g lab=VF}
N 2540 -270 2540 -250 {lab=VF2}
C {devices/lab_pin.sym} 2540 -250 1 0 {name=l_mdf1_s lab=VF2}
N 2540 -300 2580 -300 {lab=VSS}
C {devices/lab_pin.sym} 2580 -300 0 1 {name=l_mdf1_b lab=VSS}
T {floor: two VGS, 2.0 V at tt} 2460 -238 0 0 0.22 0.22 {}

C {devices/nhv.sym} 2880 -300 0 0 {name=MDF2 w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u spiceprefix=X}
N 2900 -330 2900 -350 {lab=VF2}
C {devices/lab_pin.sym} 2900 -350 3 0 {name=l_mdf2_d lab=VF2}
N 2860 -300 2840 -300 {lab=VF2}
C {devices/lab_pin.sym} 2840 -300 0 0 {name=l_mdf2_g lab=VF2}
N 2900 -270 2900 -250 {lab=VSS}
C {devices/lab_pin.sym} 2900 -250 1 0 {name=l_mdf2_s lab=VSS}
N 2900 -300 2940 -300 {lab=VSS}
C {devices/lab_pin.sym} 2940 -300 0 1 {name=l_mdf2_b lab=VSS}
T {floor} 2820 -238 0 0 0.22 0.22 {}

C {devices/nhv.sym} 3240 -300 0 0 {name=MFL w=1u l=1.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
N 3260 -330 3260 -350 {lab=G2}
C {devices/lab_pin.sym} 3260 -350 3 0 {name=l_mfl_d lab=G2}
N 3220 -300 3200 -300 {lab=VF}
C {devices/lab_pin.sym} 3200 -300 0 0 {name=l_mfl_g lab=VF}
N 3260 -270 3260 -250 {lab=VB}
C {devices/lab_pin.sym} 3260 -250 1 0 {name=l_mfl_s lab=VB}
N 3260 -300 3300 -300 {lab=VSS}
C {devices/lab_pin.sym} 3300 -300 0 1 {name=l_mfl_b lab=VSS}
T {start: pulls G2 down while VB is under
the floor, so the helper lifts VB and the cell
has no zero-current state; off once the loop holds VB} 3180 -238 0 0 0.22 0.22 {}

C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QA[1:0] model=npn13G2 spiceprefix=X Nx=1}
N 20 -30 20 -50 {lab=VBS}
C {devices/lab_pin.sym} 20 -50 3 0 {name=l_qa_c lab=VBS}
N -20 0 -40 0 {lab=BI}
C {devices/lab_pin.sym} -40 0 0 0 {name=l_qa_b lab=BI}
N 20 30 20 50 {lab=EA}
C {devices/lab_pin.sym} 20 50 1 0 {name=l_qa_e lab=EA}
N 20 0 60 0 {lab=VSS}
C {devices/lab_pin.sym} 60 0 0 1 {name=l_qa_s lab=VSS}
T {2 units, 50 uA each} -60 62 0 0 0.22 0.22 {}

C {sg13g2_pr/npn13G2.sym} 360 0 0 0 {name=QB[17:0] model=npn13G2 spiceprefix=X Nx=1}
N 380 -30 380 -50 {lab=VBS}
C {devices/lab_pin.sym} 380 -50 3 0 {name=l_qb_c lab=VBS}
N 340 0 320 0 {lab=BI}
C {devices/lab_pin.sym} 320 0 0 0 {name=l_qb_b lab=BI}
N 380 30 380 50 {lab=EB1}
C {devices/lab_pin.sym} 380 50 1 0 {name=l_qb_e lab=EB1}
N 380 0 420 0 {lab=VSS}
C {devices/lab_pin.sym} 420 0 0 1 {name=l_qb_s lab=VSS}
T {18 units at 5.5 uA: density 1/9 of QA.
The two QA units sit in the middle of the row} 300 62 0 0 0.22 0.22 {}

C {sg13g2_pr/rppd.sym} 720 0 0 0 {name=RF w=0.5u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 720 -30 720 -50 {lab=VBS}
C {devices/lab_pin.sym} 720 -50 3 0 {name=l_rf_p lab=VBS}
N 720 30 720 50 {lab=BI}
C {devices/lab_pin.sym} 720 50 1 0 {name=l_rf_m lab=BI}
T {5.3 k: bases 40 to 55 mV under
the collectors at every corner} 660 62 0 0 0.22 0.22 {}

C {devices/nhv.sym} 1080 0 0 0 {name=MSB w=16u l=20u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u spiceprefix=X}
N 1100 -30 1100 -50 {lab=BI}
C {devices/lab_pin.sym} 1100 -50 3 0 {name=l_msb_d lab=BI}
N 1060 0 1040 0 {lab=IREF}
C {devices/lab_pin.sym} 1040 0 0 0 {name=l_msb_g lab=IREF}
N 1100 30 1100 50 {lab=SNC}
C {devices/lab_pin.sym} 1100 50 1 0 {name=l_msb_s lab=SNC}
N 1100 0 1140 0 {lab=VSS}
C {devices/lab_pin.sym} 1140 0 0 1 {name=l_msb_b lab=VSS}
T {8 uA through RF: reverse VBC also at
fast_cold, where the base current is small} 1020 62 0 0 0.22 0.22 {}

C {sg13g2_pr/rppd.sym} 1440 0 0 0 {name=R1 w=2u l=4.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1440 -30 1440 -50 {lab=EB1}
C {devices/lab_pin.sym} 1440 -50 3 0 {name=l_r1_p lab=EB1}
N 1440 30 1440 50 {lab=EB}
C {devices/lab_pin.sym} 1440 50 1 0 {name=l_r1_m lab=EB}
T {0.62 k: 62 mV at IB = 100 uA.
Its length sets the core current} 1380 62 0 0 0.22 0.22 {}

C {sg13g2_pr/rppd.sym} 2160 0 0 0 {name=RB w=1u l=24u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 2160 -30 2160 -50 {lab=EB}
C {devices/lab_pin.sym} 2160 -50 3 0 {name=l_rb_p lab=EB}
N 2160 30 2160 50 {lab=VSS}
C {devices/lab_pin.sym} 2160 50 1 0 {name=l_rb_m lab=VSS}
T {6.2 k: EB = IB RB = 0.62 V} 2100 62 0 0 0.22 0.22 {}

C {sg13g2_pr/rppd.sym} 2520 0 0 0 {name=RA w=1u l=24u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 2520 -30 2520 -50 {lab=EA}
C {devices/lab_pin.sym} 2520 -50 3 0 {name=l_ra_p lab=EA}
N 2520 30 2520 50 {lab=VSS}
C {devices/lab_pin.sym} 2520 50 1 0 {name=l_ra_m lab=VSS}
T {as RB, beside it: IA = IB} 2460 62 0 0 0.22 0.22 {}

C {sg13g2_pr/cap_cmim.sym} 2880 0 0 0 {name=CEA model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
N 2880 -30 2880 -50 {lab=EA}
C {devices/lab_pin.sym} 2880 -50 3 0 {name=l_cea_0 lab=EA}
N 2880 30 2880 50 {lab=VSS}
C {devices/lab_pin.sym} 2880 50 1 0 {name=l_cea_1 lab=VSS}
T {EA decoupling} 2820 62 0 0 0.22 0.22 {}

C {devices/phv.sym} 0 300 0 0 {name=MEA w=120u l=1u ng=12 as=24.3p ad=22.8p ps=134.86u pd=124.56u spiceprefix=X}
N 20 270 20 250 {lab=DA}
C {devices/lab_pin.sym} 20 250 3 0 {name=l_mea_d lab=DA}
N -20 300 -40 300 {lab=EA}
C {devices/lab_pin.sym} -40 300 0 0 {name=l_mea_g lab=EA}
N 20 330 20 350 {lab=TPA}
C {devices/lab_pin.sym} 20 350 1 0 {name=l_mea_s lab=TPA}
N 20 300 60 300 {lab=VDD}
C {devices/lab_pin.sym} 60 300 0 1 {name=l_mea_b lab=VDD}
T {pair on the emitters} -60 362 0 0 0.22 0.22 {}

C {devices/phv.sym} 360 300 0 0 {name=MEB w=120u l=1u ng=12 as=24.3p ad=22.8p ps=134.86u pd=124.56u spiceprefix=X}
N 380 270 380 250 {lab=DB}
C {devices/lab_pin.sym} 380 250 3 0 {name=l_meb_d lab=DB}
N 340 300 320 300 {lab=EB}
C {devices/lab_pin.sym} 320 300 0 0 {name=l_meb_g lab=EB}
N 380 330 380 350 {lab=TPB}
C {devices/lab_pin.sym} 380 350 1 0 {name=l_meb_s lab=TPB}
N 380 300 420 300 {lab=VDD}
C {devices/lab_pin.sym} 420 300 0 1 {name=l_meb_b lab=VDD}
T {pair} 300 362 0 0 0.22 0.22 {}

C {sg13g2_pr/rppd.sym} 720 300 0 0 {name=RPA w=4u l=3.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 720 270 720 250 {lab=TP}
C {devices/lab_pin.sym} 720 250 3 0 {name=l_rpa_p lab=TP}
N 720 330 720 350 {lab=TPA}
C {devices/lab_pin.sym} 720 350 1 0 {name=l_rpa_m lab=TPA}
T {225 ohm degeneration, 13 um2
to keep its share of offset small} 660 362 0 0 0.22 0.22 {}

C {sg13g2_pr/rppd.sym} 1080 300 0 0 {name=RPB w=4u l=3.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1080 270 1080 250 {lab=TP}
C {devices/lab_pin.sym} 1080 250 3 0 {name=l_rpb_p lab=TP}
N 1080 330 1080 350 {lab=TPB}
C {devices/lab_pin.sym} 1080 350 1 0 {name=l_rpb_m lab=TPB}
T {as RPA} 1020 362 0 0 0.22 0.22 {}

C {devices/nhv.sym} 1440 300 0 0 {name=MDA w=16u l=0.5u ng=2 as=4.24p ad=3.04p ps=25.06u pd=16.76u spiceprefix=X}
N 1460 270 1460 250 {lab=DA}
C {devices/lab_pin.sym} 1460 250 3 0 {name=l_mda_d lab=DA}
N 1420 300 1400 300 {lab=DA}
C {devices/lab_pin.sym} 1400 300 0 0 {name=l_mda_g lab=DA}
N 1460 330 1460 350 {lab=SDA}
C {devices/lab_pin.sym} 1460 350 1 0 {name=l_mda_s lab=SDA}
N 1460 300 1500 300 {lab=VSS}
C {devices/lab_pin.sym} 1500 300 0 1 {name=l_mda_b lab=VSS}
T {NMOS mirror A} 1380 362 0 0 0.22 0.22 {}

C {devices/nhv.sym} 1800 300 0 0 {name=MN3 w=16u l=0.5u ng=2 as=4.24p ad=3.04p ps=25.06u pd=16.76u spiceprefix=X}
N 1820 270 1820 250 {lab=G2}
C {devices/lab_pin.sym} 1820 250 3 0 {name=l_mn3_d lab=G2}
N 1780 300 1760 300 {lab=DA}
C {devices/lab_pin.sym} 1760 300 0 0 {name=l_mn3_g lab=DA}
N 1820 330 1820 350 {lab=SN3}
C {devices/lab_pin.sym} 1820 350 1 0 {name=l_mn3_s lab=SN3}
N 1820 300 1860 300 {lab=VSS}
C {devices/lab_pin.sym} 1860 300 0 1 {name=l_mn3_b lab=VSS}
T {NMOS mirror A: sinks from G2} 1740 362 0 0 0.22 0.22 {}

C {devices/nhv.sym} 2160 300 0 0 {name=MDB w=16u l=0.5u ng=2 as=4.24p ad=3.04p ps=25.06u pd=16.76u spiceprefix=X}
N 2180 270 2180 250 {lab=DB}
C {devices/lab_pin.sym} 2180 250 3 0 {name=l_mdb_d lab=DB}
N 2140 300 2120 300 {lab=DB}
C {devices/lab_pin.sym} 2120 300 0 0 {name=l_mdb_g lab=DB}
N 2180 330 2180 350 {lab=SDB}
C {devices/lab_pin.sym} 2180 350 1 0 {name=l_mdb_s lab=SDB}
N 2180 300 2220 300 {lab=VSS}
C {devices/lab_pin.sym} 2220 300 0 1 {name=l_mdb_b lab=VSS}
T {NMOS mirror B} 2100 362 0 0 0.22 0.22 {}

C {devices/nhv.sym} 2520 300 0 0 {name=MN4 w=16u l=0.5u ng=2 as=4.24p ad=3.04p ps=25.06u pd=16.76u spiceprefix=X}
N 2540 270 2540 250 {lab=DM}
C {devices/lab_pin.sym} 2540 250 3 0 {name=l_mn4_d lab=DM}
N 2500 300 2480 300 {lab=DB}
C {devices/lab_pin.sym} 2480 300 0 0 {name=l_mn4_g lab=DB}
N 2540 330 2540 350 {lab=SN4}
C {devices/lab_pin.sym} 2540 350 1 0 {name=l_mn4_s lab=SN4}
N 2540 300 2580 300 {lab=VSS}
C {devices/lab_pin.sym} 2580 300 0 1 {name=l_mn4_b lab=VSS}
T {NMOS mirror B} 2460 362 0 0 0.22 0.22 {}

C {sg13g2_pr/rppd.sym} 2880 300 0 0 {name=RDA w=2u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 2880 270 2880 250 {lab=SDA}
C {devices/lab_pin.sym} 2880 250 3 0 {name=l_rda_p lab=SDA}
N 2880 330 2880 350 {lab=VSS}
C {devices/lab_pin.sym} 2880 350 1 0 {name=l_rda_m lab=VSS}
T {2.6 k degeneration} 2820 362 0 0 0.22 0.22 {}

C {sg13g2_pr/rppd.sym} 3240 300 0 0 {name=RN3 w=2u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 3240 270 3240 250 {lab=SN3}
C {devices/lab_pin.sym} 3240 250 3 0 {name=l_rn3_p lab=SN3}
N 3240 330 3240 350 {lab=VSS}
C {devices/lab_pin.sym} 3240 350 1 0 {name=l_rn3_m lab=VSS}
T {as RDA} 3180 362 0 0 0.22 0.22 {}

C {sg13g2_pr/rppd.sym} 3600 300 0 0 {name=RDB w=2u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 3600 270 3600 250 {lab=SDB}
C {devices/lab_pin.sym} 3600 250 3 0 {name=l_rdb_p lab=SDB}
N 3600 330 3600 350 {lab=VSS}
C {devices/lab_pin.sym} 3600 350 1 0 {name=l_rdb_m lab=VSS}
T {as RDA} 3540 362 0 0 0.22 0.22 {}

C {sg13g2_pr/rppd.sym} 3960 300 0 0 {name=RN4 w=2u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 3960 270 3960 250 {lab=SN4}
C {devices/lab_pin.sym} 3960 250 3 0 {name=l_rn4_p lab=SN4}
N 3960 330 3960 350 {lab=VSS}
C {devices/lab_pin.sym} 3960 350 1 0 {name=l_rn4_m lab=VSS}
T {as RDA} 3900 362 0 0 0.22 0.22 {}

C {devices/phv.sym} 4320 300 0 0 {name=MP4 w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u spiceprefix=X}
N 4340 270 4340 250 {lab=DM}
C {devices/lab_pin.sym} 4340 250 3 0 {name=l_mp4_d lab=DM}
N 4300 300 4280 300 {lab=DM}
C {devices/lab_pin.sym} 4280 300 0 0 {name=l_mp4_g lab=DM}
N 4340 330 4340 350 {lab=SP4}
C {devices/lab_pin.sym} 4340 350 1 0 {name=l_mp4_s lab=SP4}
N 4340 300 4380 300 {lab=VDD}
C {devices/lab_pin.sym} 4380 300 0 1 {name=l_mp4_b lab=VDD}
T {PMOS mirror} 4260 362 0 0 0.22 0.22 {}

C {devices/phv.sym} 4680 300 0 0 {name=MP5 w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u spiceprefix=X}
N 4700 270 4700 250 {lab=G2}
C {devices/lab_pin.sym} 4700 250 3 0 {name=l_mp5_d lab=G2}
N 4660 300 4640 300 {lab=DM}
C {devices/lab_pin.sym} 4640 300 0 0 {name=l_mp5_g lab=DM}
N 4700 330 4700 350 {lab=SP5}
C {devices/lab_pin.sym} 4700 350 1 0 {name=l_mp5_s lab=SP5}
N 4700 300 4740 300 {lab=VDD}
C {devices/lab_pin.sym} 4740 300 0 1 {name=l_mp5_b lab=VDD}
T {PMOS mirror: sources into G2} 4620 362 0 0 0.22 0.22 {}

C {sg13g2_pr/rppd.sym} 5040 300 0 0 {name=RP4 w=2u l=16u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 5040 270 5040 250 {lab=VDD}
C {devices/lab_pin.sym} 5040 250 3 0 {name=l_rp4_p lab=VDD}
N 5040 330 5040 350 {lab=SP4}
C {devices/lab_pin.sym} 5040 350 1 0 {name=l_rp4_m lab=SP4}
T {2.1 k degeneration} 4980 362 0 0 0.22 0.22 {}

C {sg13g2_pr/rppd.sym} 5400 300 0 0 {name=RP5 w=2u l=16u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 5400 270 5400 250 {lab=VDD}
C {devices/lab_pin.sym} 5400 250 3 0 {name=l_rp5_p lab=VDD}
N 5400 330 5400 350 {lab=SP5}
C {devices/lab_pin.sym} 5400 350 1 0 {name=l_rp5_m lab=SP5}
T {as RP4} 5340 362 0 0 0.22 0.22 {}

C {devices/phv.sym} 0 600 0 0 {name=MP2 w=160u l=0.5u ng=16 as=33.4p ad=30.4p ps=186.68u pd=166.08u spiceprefix=X}
N 20 570 20 550 {lab=VB}
C {devices/lab_pin.sym} 20 550 3 0 {name=l_mp2_d lab=VB}
N -20 600 -40 600 {lab=G2}
C {devices/lab_pin.sym} -40 600 0 0 {name=l_mp2_g lab=G2}
N 20 630 20 650 {lab=S2}
C {devices/lab_pin.sym} 20 650 1 0 {name=l_mp2_s lab=S2}
N 20 600 60 600 {lab=VDD}
C {devices/lab_pin.sym} 60 600 0 1 {name=l_mp2_b lab=VDD}
T {helper: 0.48 mA into VB, the cell's
collectors and the core's base} -60 662 0 0 0.22 0.22 {}

C {sg13g2_pr/rppd.sym} 360 600 0 0 {name=RS2 w=4u l=1.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 360 570 360 550 {lab=VDD}
C {devices/lab_pin.sym} 360 550 3 0 {name=l_rs2_p lab=VDD}
N 360 630 360 650 {lab=S2}
C {devices/lab_pin.sym} 360 650 1 0 {name=l_rs2_m lab=S2}
T {115 ohm: limits the start-up surge} 300 662 0 0 0.22 0.22 {}

C {sg13g2_pr/cap_cmim.sym} 720 600 0 0 {name=CC model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
N 720 570 720 550 {lab=G2}
C {devices/lab_pin.sym} 720 550 3 0 {name=l_cc_0 lab=G2}
N 720 630 720 650 {lab=VB}
C {devices/lab_pin.sym} 720 650 1 0 {name=l_cc_1 lab=VB}
T {37 fF Miller around MP2} 660 662 0 0 0.22 0.22 {}

C {sg13g2_pr/rppd.sym} 1080 600 0 0 {name=RBL[1:0] w=0.5u l=45u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1080 570 1080 550 {lab=NL,VB}
C {devices/lab_pin.sym} 1080 550 3 0 {name=l_rbl_p lab=NL,VB}
N 1080 630 1080 650 {lab=VSS,NL}
C {devices/lab_pin.sym} 1080 650 1 0 {name=l_rbl_m lab=VSS,NL}
T {46 k bleed: VB sinks 30 uA} 1020 662 0 0 0.22 0.22 {}

C {sg13g2_pr/rppd.sym} 1440 600 0 0 {name=RVB[2:0] w=0.5u l=25u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1440 570 1440 550 {lab=NV[2:1],VBS}
C {devices/lab_pin.sym} 1440 550 3 0 {name=l_rvb_p lab=NV[2:1],VBS}
N 1440 630 1440 650 {lab=VREF,NV[2:1]}
C {devices/lab_pin.sym} 1440 650 1 0 {name=l_rvb_m lab=VREF,NV[2:1]}
T {VREF divider: 3 units from VBS} 1380 662 0 0 0.22 0.22 {}

C {sg13g2_pr/rppd.sym} 1800 600 0 0 {name=RVE[12:0] w=0.5u l=25u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1800 570 1800 550 {lab=NE[12:1],EA}
C {devices/lab_pin.sym} 1800 550 3 0 {name=l_rve_p lab=NE[12:1],EA}
N 1800 630 1800 650 {lab=VREF,NE[12:1]}
C {devices/lab_pin.sym} 1800 650 1 0 {name=l_rve_m lab=VREF,NE[12:1]}
T {13 units from EA} 1740 662 0 0 0.22 0.22 {}

C {sg13g2_pr/rppd.sym} 2160 600 0 0 {name=RV0[4:0] w=0.5u l=24.1u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 2160 570 2160 550 {lab=NZ[4:1],VREF}
C {devices/lab_pin.sym} 2160 550 3 0 {name=l_rv0_p lab=NZ[4:1],VREF}
N 2160 630 2160 650 {lab=VSS,NZ[4:1]}
C {devices/lab_pin.sym} 2160 650 1 0 {name=l_rv0_m lab=VSS,NZ[4:1]}
T {5 units to VSS, their length
centres VCE(core) on 0.95 V} 2100 662 0 0 0.22 0.22 {}

C {sg13g2_pr/cap_cmim.sym} 2520 600 0 0 {name=CREF model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
N 2520 570 2520 550 {lab=VREF}
C {devices/lab_pin.sym} 2520 550 3 0 {name=l_cref_0 lab=VREF}
N 2520 630 2520 650 {lab=VSS}
C {devices/lab_pin.sym} 2520 650 1 0 {name=l_cref_1 lab=VSS}
T {VREF decoupling} 2460 662 0 0 0.22 0.22 {}

C {devices/phv.sym} 0 900 0 0 {name=MPG2 w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u spiceprefix=X}
N 20 870 20 850 {lab=VGB}
C {devices/lab_pin.sym} 20 850 3 0 {name=l_mpg2_d lab=VGB}
N -20 900 -40 900 {lab=PI}
C {devices/lab_pin.sym} -40 900 0 0 {name=l_mpg2_g lab=PI}
N 20 930 20 950 {lab=VDD}
C {devices/lab_pin.sym} 20 950 1 0 {name=l_mpg2_s lab=VDD}
N 20 900 60 900 {lab=VDD}
C {devices/lab_pin.sym} 60 900 0 1 {name=l_mpg2_b lab=VDD}
T {10 uA: cascode gate stack} -60 962 0 0 0.22 0.22 {}

C {devices/nhv.sym} 360 900 0 0 {name=MG2 w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u spiceprefix=X}
N 380 870 380 850 {lab=VGB}
C {devices/lab_pin.sym} 380 850 3 0 {name=l_mg2_d lab=VGB}
N 340 900 320 900 {lab=VGB}
C {devices/lab_pin.sym} 320 900 0 0 {name=l_mg2_g lab=VGB}
N 380 930 380 950 {lab=GB2}
C {devices/lab_pin.sym} 380 950 1 0 {name=l_mg2_s lab=GB2}
N 380 900 420 900 {lab=VSS}
C {devices/lab_pin.sym} 420 900 0 1 {name=l_mg2_b lab=VSS}
T {cascode replica} 300 962 0 0 0.22 0.22 {}

C {sg13g2_pr/rppd.sym} 720 900 0 0 {name=RG2 w=0.5u l=48.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 720 870 720 850 {lab=GB2}
C {devices/lab_pin.sym} 720 850 3 0 {name=l_rg2_p lab=GB2}
N 720 930 720 950 {lab=VBUF}
C {devices/lab_pin.sym} 720 950 1 0 {name=l_rg2_m lab=VBUF}
T {25 k: VGB rides 1.24 V over VBUF} 660 962 0 0 0.22 0.22 {}

C {devices/nhv.sym} 1080 900 0 0 {name=MC2 w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u spiceprefix=X}
N 1100 870 1100 850 {lab=X2}
C {devices/lab_pin.sym} 1100 850 3 0 {name=l_mc2_d lab=X2}
N 1060 900 1040 900 {lab=VGB}
C {devices/lab_pin.sym} 1040 900 0 0 {name=l_mc2_g lab=VGB}
N 1100 930 1100 950 {lab=CR2}
C {devices/lab_pin.sym} 1100 950 1 0 {name=l_mc2_s lab=CR2}
N 1100 900 1140 900 {lab=VSS}
C {devices/lab_pin.sym} 1140 900 0 1 {name=l_mc2_b lab=VSS}
T {cascode on VGB: VCE(QRB) 0.9 V} 1020 962 0 0 0.22 0.22 {}

C {sg13g2_pr/npn13G2.sym} 1440 900 0 0 {name=QRB model=npn13G2 spiceprefix=X Nx=1}
N 1460 870 1460 850 {lab=CR2}
C {devices/lab_pin.sym} 1460 850 3 0 {name=l_qrb_c lab=CR2}
N 1420 900 1400 900 {lab=VBUF}
C {devices/lab_pin.sym} 1400 900 0 0 {name=l_qrb_b lab=VBUF}
N 1460 930 1460 950 {lab=ER2}
C {devices/lab_pin.sym} 1460 950 1 0 {name=l_qrb_e lab=ER2}
N 1460 900 1500 900 {lab=VSS}
C {devices/lab_pin.sym} 1500 900 0 1 {name=l_qrb_s lab=VSS}
T {buffer reference, 1 emitter at 100 uA} 1380 962 0 0 0.22 0.22 {}

C {sg13g2_pr/rppd.sym} 1800 900 0 0 {name=RRB w=2u l=30.08u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1800 870 1800 850 {lab=ER2}
C {devices/lab_pin.sym} 1800 850 3 0 {name=l_rrb_p lab=ER2}
N 1800 930 1800 950 {lab=VSS}
C {devices/lab_pin.sym} 1800 950 1 0 {name=l_rrb_m lab=VSS}
T {0.38 V: 7.5 mA in the buffer} 1740 962 0 0 0.22 0.22 {}

C {devices/nhv.sym} 2160 900 0 0 {name=MH2 w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u spiceprefix=X}
N 2180 870 2180 850 {lab=VDD}
C {devices/lab_pin.sym} 2180 850 3 0 {name=l_mh2_d lab=VDD}
N 2140 900 2120 900 {lab=X2}
C {devices/lab_pin.sym} 2120 900 0 0 {name=l_mh2_g lab=X2}
N 2180 930 2180 950 {lab=VBUF}
C {devices/lab_pin.sym} 2180 950 1 0 {name=l_mh2_s lab=VBUF}
N 2180 900 2220 900 {lab=VSS}
C {devices/lab_pin.sym} 2220 900 0 1 {name=l_mh2_b lab=VSS}
T {buffer helper follower} 2100 962 0 0 0.22 0.22 {}

C {sg13g2_pr/rppd.sym} 2520 900 0 0 {name=RBL2 w=0.5u l=28.34u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 2520 870 2520 850 {lab=VBUF}
C {devices/lab_pin.sym} 2520 850 3 0 {name=l_rbl2_p lab=VBUF}
N 2520 930 2520 950 {lab=VSS}
C {devices/lab_pin.sym} 2520 950 1 0 {name=l_rbl2_m lab=VSS}
T {80 uA bleed} 2460 962 0 0 0.22 0.22 {}

C {sg13g2_pr/cap_cmim.sym} 2880 900 0 0 {name=CX2 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
N 2880 870 2880 850 {lab=X2}
C {devices/lab_pin.sym} 2880 850 3 0 {name=l_cx2_0 lab=X2}
N 2880 930 2880 950 {lab=VSS}
C {devices/lab_pin.sym} 2880 950 1 0 {name=l_cx2_1 lab=VSS}
T {2 pF: buffer loop at 20 MHz} 2820 962 0 0 0.22 0.22 {}

C {sg13g2_pr/rppd.sym} 3240 900 0 0 {name=RV w=0.5u l=19.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 3240 870 3240 850 {lab=VCAS}
C {devices/lab_pin.sym} 3240 850 3 0 {name=l_rv_p lab=VCAS}
N 3240 930 3240 950 {lab=VN}
C {devices/lab_pin.sym} 3240 950 1 0 {name=l_rv_m lab=VN}
T {10 k x 145 uA: VCAS 2.34 V at tt,
2.13 V at fast_cold} 3180 962 0 0 0.22 0.22 {}

C {devices/nhv.sym} 3600 900 0 0 {name=MNV w=9u l=0.45u ng=3 as=2.16p ad=2.16p ps=13.44u pd=13.44u spiceprefix=X}
N 3620 870 3620 850 {lab=VN}
C {devices/lab_pin.sym} 3620 850 3 0 {name=l_mnv_d lab=VN}
N 3580 900 3560 900 {lab=VN}
C {devices/lab_pin.sym} 3560 900 0 0 {name=l_mnv_g lab=VN}
N 3620 930 3620 950 {lab=VSS}
C {devices/lab_pin.sym} 3620 950 1 0 {name=l_mnv_s lab=VSS}
N 3620 900 3660 900 {lab=VSS}
C {devices/lab_pin.sym} 3660 900 0 1 {name=l_mnv_b lab=VSS}
T {one VGS under VCAS} 3540 962 0 0 0.22 0.22 {}

C {devices/phv.sym} 0 1200 0 0 {name=ML w=24u l=0.5u ng=3 as=5.44p ad=5.44p ps=33.36u pd=33.36u spiceprefix=X}
N 20 1170 20 1150 {lab=G2}
C {devices/lab_pin.sym} 20 1150 3 0 {name=l_ml_d lab=G2}
N -20 1200 -40 1200 {lab=DL}
C {devices/lab_pin.sym} -40 1200 0 0 {name=l_ml_g lab=DL}
N 20 1230 20 1250 {lab=PI}
C {devices/lab_pin.sym} 20 1250 1 0 {name=l_ml_s lab=PI}
N 20 1200 60 1200 {lab=VDD}
C {devices/lab_pin.sym} 60 1200 0 1 {name=l_ml_b lab=VDD}
T {soft start: holds G2 near PI
and lets go as DL rises} -60 1262 0 0 0.22 0.22 {}

C {sg13g2_pr/rppd.sym} 360 1200 0 0 {name=RD[1:0] w=0.5u l=47.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 360 1170 360 1150 {lab=ND,EN}
C {devices/lab_pin.sym} 360 1150 3 0 {name=l_rd_p lab=ND,EN}
N 360 1230 360 1250 {lab=DL,ND}
C {devices/lab_pin.sym} 360 1250 1 0 {name=l_rd_m lab=DL,ND}
T {49 k in two units} 300 1262 0 0 0.22 0.22 {}

C {sg13g2_pr/cap_cmim.sym} 720 1200 0 0 {name=CD model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
N 720 1170 720 1150 {lab=DL}
C {devices/lab_pin.sym} 720 1150 3 0 {name=l_cd_0 lab=DL}
N 720 1230 720 1250 {lab=VSS}
C {devices/lab_pin.sym} 720 1250 1 0 {name=l_cd_1 lab=VSS}
T {0.3 pF: DL lags EN by 15 ns} 660 1262 0 0 0.22 0.22 {}
