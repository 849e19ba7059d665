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
T {VBS: the reference bases, tied to VB at the top.
The loop-gain bench breaks the loop between VB and VBS.} -480 -200 0 0 0.22 0.22 {}
T {Core current: a PTAT reference (QA, QB, R1) whose QA units
set E(QA); the core's emitter sits one density term below it.
IQB = VT ln 64 / R1 (16 x IQB into QA, 16 units against 64).
Ic(core) = 48 x IQA = 48 x 16 x IQB at every temperature.
VREF = copy IQA/4 into 8 x (12 RE) + 8 x (12 RC) plus a
half-VCE from QD: VCC = 2 VREF holds VCE(core) near 0.95 V.} -480 -120 0 0 0.22 0.22 {}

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

C {devices/phv.sym} 720 -600 0 0 {name=MOP w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u spiceprefix=X}
N 740 -630 740 -650 {lab=PI}
C {devices/lab_pin.sym} 740 -650 3 0 {name=l_mop_d lab=PI}
N 700 -600 680 -600 {lab=EN}
C {devices/lab_pin.sym} 680 -600 0 0 {name=l_mop_g lab=EN}
N 740 -570 740 -550 {lab=VDD}
C {devices/lab_pin.sym} 740 -550 1 0 {name=l_mop_s lab=VDD}
N 740 -600 780 -600 {lab=VDD}
C {devices/lab_pin.sym} 780 -600 0 1 {name=l_mop_b lab=VDD}
T {off: IREF copies to VDD} 660 -538 0 0 0.22 0.22 {}

C {devices/phv.sym} 1080 -600 0 0 {name=MOH w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u spiceprefix=X}
N 1100 -630 1100 -650 {lab=XB}
C {devices/lab_pin.sym} 1100 -650 3 0 {name=l_moh_d lab=XB}
N 1060 -600 1040 -600 {lab=EN}
C {devices/lab_pin.sym} 1040 -600 0 0 {name=l_moh_g lab=EN}
N 1100 -570 1100 -550 {lab=VDD}
C {devices/lab_pin.sym} 1100 -550 1 0 {name=l_moh_s lab=VDD}
N 1100 -600 1140 -600 {lab=VDD}
C {devices/lab_pin.sym} 1140 -600 0 1 {name=l_moh_b lab=VDD}
T {off: helper driver off} 1020 -538 0 0 0.22 0.22 {}

C {devices/phv.sym} 1440 -600 0 0 {name=MOA w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u spiceprefix=X}
N 1460 -630 1460 -650 {lab=XA}
C {devices/lab_pin.sym} 1460 -650 3 0 {name=l_moa_d lab=XA}
N 1420 -600 1400 -600 {lab=EN}
C {devices/lab_pin.sym} 1400 -600 0 0 {name=l_moa_g lab=EN}
N 1460 -570 1460 -550 {lab=VDD}
C {devices/lab_pin.sym} 1460 -550 1 0 {name=l_moa_s lab=VDD}
N 1460 -600 1500 -600 {lab=VDD}
C {devices/lab_pin.sym} 1500 -600 0 1 {name=l_moa_b lab=VDD}
T {off: PTAT copies off} 1380 -538 0 0 0.22 0.22 {}

C {devices/nhv.sym} 1800 -600 0 0 {name=MOB w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u spiceprefix=X}
N 1820 -630 1820 -650 {lab=VB}
C {devices/lab_pin.sym} 1820 -650 3 0 {name=l_mob_d lab=VB}
N 1780 -600 1760 -600 {lab=ENB}
C {devices/lab_pin.sym} 1760 -600 0 0 {name=l_mob_g lab=ENB}
N 1820 -570 1820 -550 {lab=VSS}
C {devices/lab_pin.sym} 1820 -550 1 0 {name=l_mob_s lab=VSS}
N 1820 -600 1860 -600 {lab=VSS}
C {devices/lab_pin.sym} 1860 -600 0 1 {name=l_mob_b lab=VSS}
T {off: VB to 0} 1740 -538 0 0 0.22 0.22 {}

C {devices/nhv.sym} 2160 -600 0 0 {name=MOB2 w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
N 2180 -630 2180 -650 {lab=VBUF}
C {devices/lab_pin.sym} 2180 -650 3 0 {name=l_mob2_d lab=VBUF}
N 2140 -600 2120 -600 {lab=ENB}
C {devices/lab_pin.sym} 2120 -600 0 0 {name=l_mob2_g lab=ENB}
N 2180 -570 2180 -550 {lab=VSS}
C {devices/lab_pin.sym} 2180 -550 1 0 {name=l_mob2_s lab=VSS}
N 2180 -600 2220 -600 {lab=VSS}
C {devices/lab_pin.sym} 2220 -600 0 1 {name=l_mob2_b lab=VSS}
T {off: VBUF to 0} 2100 -538 0 0 0.22 0.22 {}

C {devices/nhv.sym} 2520 -600 0 0 {name=MOX2 w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u spiceprefix=X}
N 2540 -630 2540 -650 {lab=X2}
C {devices/lab_pin.sym} 2540 -650 3 0 {name=l_mox2_d lab=X2}
N 2500 -600 2480 -600 {lab=ENB}
C {devices/lab_pin.sym} 2480 -600 0 0 {name=l_mox2_g lab=ENB}
N 2540 -570 2540 -550 {lab=VSS}
C {devices/lab_pin.sym} 2540 -550 1 0 {name=l_mox2_s lab=VSS}
N 2540 -600 2580 -600 {lab=VSS}
C {devices/lab_pin.sym} 2580 -600 0 1 {name=l_mox2_b lab=VSS}
T {off: X2 to 0} 2460 -538 0 0 0.22 0.22 {}

C {devices/nhv.sym} 2880 -600 0 0 {name=MOC w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u spiceprefix=X}
N 2900 -630 2900 -650 {lab=VCAS}
C {devices/lab_pin.sym} 2900 -650 3 0 {name=l_moc_d lab=VCAS}
N 2860 -600 2840 -600 {lab=ENB}
C {devices/lab_pin.sym} 2840 -600 0 0 {name=l_moc_g lab=ENB}
N 2900 -570 2900 -550 {lab=VSS}
C {devices/lab_pin.sym} 2900 -550 1 0 {name=l_moc_s lab=VSS}
N 2900 -600 2940 -600 {lab=VSS}
C {devices/lab_pin.sym} 2940 -600 0 1 {name=l_moc_b lab=VSS}
T {off: VCAS to 0} 2820 -538 0 0 0.22 0.22 {}

C {devices/nhv.sym} 3240 -600 0 0 {name=MOI w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
N 3260 -630 3260 -650 {lab=IBL}
C {devices/lab_pin.sym} 3260 -650 3 0 {name=l_moi_d lab=IBL}
N 3220 -600 3200 -600 {lab=ENB}
C {devices/lab_pin.sym} 3200 -600 0 0 {name=l_moi_g lab=ENB}
N 3260 -570 3260 -550 {lab=VSS}
C {devices/lab_pin.sym} 3260 -550 1 0 {name=l_moi_s lab=VSS}
N 3260 -600 3300 -600 {lab=VSS}
C {devices/lab_pin.sym} 3300 -600 0 1 {name=l_moi_b lab=VSS}
T {off: IBL to 0} 3180 -538 0 0 0.22 0.22 {}

C {devices/nhv.sym} 3600 -600 0 0 {name=MOR w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u spiceprefix=X}
N 3620 -630 3620 -650 {lab=VREF}
C {devices/lab_pin.sym} 3620 -650 3 0 {name=l_mor_d lab=VREF}
N 3580 -600 3560 -600 {lab=ENB}
C {devices/lab_pin.sym} 3560 -600 0 0 {name=l_mor_g lab=ENB}
N 3620 -570 3620 -550 {lab=VSS}
C {devices/lab_pin.sym} 3620 -550 1 0 {name=l_mor_s lab=VSS}
N 3620 -600 3660 -600 {lab=VSS}
C {devices/lab_pin.sym} 3660 -600 0 1 {name=l_mor_b lab=VSS}
T {off: VREF to 0} 3540 -538 0 0 0.22 0.22 {}

C {devices/nhv.sym} 0 -300 0 0 {name=MSS w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X}
N 20 -330 20 -350 {lab=SU}
C {devices/lab_pin.sym} 20 -350 3 0 {name=l_mss_d lab=SU}
N -20 -300 -40 -300 {lab=EN}
C {devices/lab_pin.sym} -40 -300 0 0 {name=l_mss_g lab=EN}
N 20 -270 20 -250 {lab=VSS}
C {devices/lab_pin.sym} 20 -250 1 0 {name=l_mss_s lab=VSS}
N 20 -300 60 -300 {lab=VSS}
C {devices/lab_pin.sym} 60 -300 0 1 {name=l_mss_b lab=VSS}
T {start-up: weak pull of SU, 15 uA} -60 -238 0 0 0.22 0.22 {}

C {devices/phv.sym} 360 -300 0 0 {name=MSE w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
N 380 -330 380 -350 {lab=SU}
C {devices/lab_pin.sym} 380 -350 3 0 {name=l_mse_d lab=SU}
N 340 -300 320 -300 {lab=EN}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l_mse_g lab=EN}
N 380 -270 380 -250 {lab=VDD}
C {devices/lab_pin.sym} 380 -250 1 0 {name=l_mse_s lab=VDD}
N 380 -300 420 -300 {lab=VDD}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l_mse_b lab=VDD}
T {off: start-up held off} 300 -238 0 0 0.22 0.22 {}

C {devices/phv.sym} 720 -300 0 0 {name=MPSU w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.4u pd=40.8u spiceprefix=X}
N 740 -330 740 -350 {lab=SU}
C {devices/lab_pin.sym} 740 -350 3 0 {name=l_mpsu_d lab=SU}
N 700 -300 680 -300 {lab=XA}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l_mpsu_g lab=XA}
N 740 -270 740 -250 {lab=SU2}
C {devices/lab_pin.sym} 740 -250 1 0 {name=l_mpsu_s lab=SU2}
N 740 -300 780 -300 {lab=VDD}
C {devices/lab_pin.sym} 780 -300 0 1 {name=l_mpsu_b lab=VDD}
T {2 PA units: releases start-up at ~40% of IQA} 660 -238 0 0 0.22 0.22 {}

C {sg13g2_pr/rppd.sym} 1080 -300 0 0 {name=RSU w=4u l=45u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1080 -330 1080 -350 {lab=VDD}
C {devices/lab_pin.sym} 1080 -350 3 0 {name=l_rsu_p lab=VDD}
N 1080 -270 1080 -250 {lab=SU2}
C {devices/lab_pin.sym} 1080 -250 1 0 {name=l_rsu_m lab=SU2}
T {as RSA per unit} 1020 -238 0 0 0.22 0.22 {}

C {devices/phv.sym} 1440 -300 0 0 {name=MS w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
N 1460 -330 1460 -350 {lab=VSS}
C {devices/lab_pin.sym} 1460 -350 3 0 {name=l_ms_d lab=VSS}
N 1420 -300 1400 -300 {lab=SU}
C {devices/lab_pin.sym} 1400 -300 0 0 {name=l_ms_g lab=SU}
N 1460 -270 1460 -250 {lab=XB}
C {devices/lab_pin.sym} 1460 -250 1 0 {name=l_ms_s lab=XB}
N 1460 -300 1500 -300 {lab=VDD}
C {devices/lab_pin.sym} 1500 -300 0 1 {name=l_ms_b lab=VDD}
T {start-up: pulls XB, helper on} 1380 -238 0 0 0.22 0.22 {}

C {devices/phv.sym} 1800 -300 0 0 {name=MS2 w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u spiceprefix=X}
N 1820 -330 1820 -350 {lab=VSS}
C {devices/lab_pin.sym} 1820 -350 3 0 {name=l_ms2_d lab=VSS}
N 1780 -300 1760 -300 {lab=SU}
C {devices/lab_pin.sym} 1760 -300 0 0 {name=l_ms2_g lab=SU}
N 1820 -270 1820 -250 {lab=XA}
C {devices/lab_pin.sym} 1820 -250 1 0 {name=l_ms2_s lab=XA}
N 1820 -300 1860 -300 {lab=VDD}
C {devices/lab_pin.sym} 1860 -300 0 1 {name=l_ms2_b lab=VDD}
T {start-up: precharges XA (3 pF of PA gates),
else VB overshoots} 1740 -238 0 0 0.22 0.22 {}

C {devices/nhv.sym} 2160 -300 0 0 {name=MIN w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u spiceprefix=X}
N 2180 -330 2180 -350 {lab=IREF}
C {devices/lab_pin.sym} 2180 -350 3 0 {name=l_min_d lab=IREF}
N 2140 -300 2120 -300 {lab=IREF}
C {devices/lab_pin.sym} 2120 -300 0 0 {name=l_min_g lab=IREF}
N 2180 -270 2180 -250 {lab=VSS}
C {devices/lab_pin.sym} 2180 -250 1 0 {name=l_min_s lab=VSS}
N 2180 -300 2220 -300 {lab=VSS}
C {devices/lab_pin.sym} 2220 -300 0 1 {name=l_min_b lab=VSS}
T {IREF pin at one VGS, about 1.1 V.
Left on when off, so the pin needs no recharge at EN} 2100 -238 0 0 0.22 0.22 {}

C {devices/nhv.sym} 2520 -300 0 0 {name=MINC w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u spiceprefix=X}
N 2540 -330 2540 -350 {lab=PI}
C {devices/lab_pin.sym} 2540 -350 3 0 {name=l_minc_d lab=PI}
N 2500 -300 2480 -300 {lab=IREF}
C {devices/lab_pin.sym} 2480 -300 0 0 {name=l_minc_g lab=IREF}
N 2540 -270 2540 -250 {lab=SNC}
C {devices/lab_pin.sym} 2540 -250 1 0 {name=l_minc_s lab=SNC}
N 2540 -300 2580 -300 {lab=VSS}
C {devices/lab_pin.sym} 2580 -300 0 1 {name=l_minc_b lab=VSS}
T {IREF/2 to the PMOS line} 2460 -238 0 0 0.22 0.22 {}

C {devices/nhv.sym} 2880 -300 0 0 {name=MINS w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u spiceprefix=X}
N 2900 -330 2900 -350 {lab=SNC}
C {devices/lab_pin.sym} 2900 -350 3 0 {name=l_mins_d lab=SNC}
N 2860 -300 2840 -300 {lab=EN}
C {devices/lab_pin.sym} 2840 -300 0 0 {name=l_mins_g lab=EN}
N 2900 -270 2900 -250 {lab=VSS}
C {devices/lab_pin.sym} 2900 -250 1 0 {name=l_mins_s lab=VSS}
N 2900 -300 2940 -300 {lab=VSS}
C {devices/lab_pin.sym} 2940 -300 0 1 {name=l_mins_b lab=VSS}
T {off: no current from VDD} 2820 -238 0 0 0.22 0.22 {}

C {devices/phv.sym} 3240 -300 0 0 {name=MPI w=20u l=1u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u spiceprefix=X}
N 3260 -330 3260 -350 {lab=PI}
C {devices/lab_pin.sym} 3260 -350 3 0 {name=l_mpi_d lab=PI}
N 3220 -300 3200 -300 {lab=PI}
C {devices/lab_pin.sym} 3200 -300 0 0 {name=l_mpi_g lab=PI}
N 3260 -270 3260 -250 {lab=VDD}
C {devices/lab_pin.sym} 3260 -250 1 0 {name=l_mpi_s lab=VDD}
N 3260 -300 3300 -300 {lab=VDD}
C {devices/lab_pin.sym} 3300 -300 0 1 {name=l_mpi_b lab=VDD}
T {5 fingers: 50 uA, 10 uA a finger} 3180 -238 0 0 0.22 0.22 {}

C {devices/phv.sym} 0 0 0 0 {name=MPB w=40u l=1u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u spiceprefix=X}
N 20 -30 20 -50 {lab=X2}
C {devices/lab_pin.sym} 20 -50 3 0 {name=l_mpb_d lab=X2}
N -20 0 -40 0 {lab=PI}
C {devices/lab_pin.sym} -40 0 0 0 {name=l_mpb_g lab=PI}
N 20 30 20 50 {lab=VDD}
C {devices/lab_pin.sym} 20 50 1 0 {name=l_mpb_s lab=VDD}
N 20 0 60 0 {lab=VDD}
C {devices/lab_pin.sym} 60 0 0 1 {name=l_mpb_b lab=VDD}
T {10 fingers: 100 uA to the buffer reference} -60 62 0 0 0.22 0.22 {}

C {devices/phv.sym} 360 0 0 0 {name=MPV w=60u l=1u ng=15 as=12p ad=12p ps=70u pd=70u spiceprefix=X}
N 380 -30 380 -50 {lab=VCAS}
C {devices/lab_pin.sym} 380 -50 3 0 {name=l_mpv_d lab=VCAS}
N 340 0 320 0 {lab=PI}
C {devices/lab_pin.sym} 320 0 0 0 {name=l_mpv_g lab=PI}
N 380 30 380 50 {lab=VDD}
C {devices/lab_pin.sym} 380 50 1 0 {name=l_mpv_s lab=VDD}
N 380 0 420 0 {lab=VDD}
C {devices/lab_pin.sym} 420 0 0 1 {name=l_mpv_b lab=VDD}
T {15 fingers: 150 uA, VCAS up over CCAS in 20 ns:
a 50 uA feed left the buffer saturated for 60 ns} 300 62 0 0 0.22 0.22 {}

C {devices/phv.sym} 720 0 0 0 {name=MPL w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u spiceprefix=X}
N 740 -30 740 -50 {lab=IBL}
C {devices/lab_pin.sym} 740 -50 3 0 {name=l_mpl_d lab=IBL}
N 700 0 680 0 {lab=PI}
C {devices/lab_pin.sym} 680 0 0 0 {name=l_mpl_g lab=PI}
N 740 30 740 50 {lab=VDD}
C {devices/lab_pin.sym} 740 50 1 0 {name=l_mpl_s lab=VDD}
N 740 0 780 0 {lab=VDD}
C {devices/lab_pin.sym} 780 0 0 1 {name=l_mpl_b lab=VDD}
T {2 fingers: 20 uA LDO bias} 660 62 0 0 0.22 0.22 {}

C {devices/phv.sym} 1080 0 0 0 {name=MPG w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u spiceprefix=X}
N 1100 -30 1100 -50 {lab=VGC}
C {devices/lab_pin.sym} 1100 -50 3 0 {name=l_mpg_d lab=VGC}
N 1060 0 1040 0 {lab=PI}
C {devices/lab_pin.sym} 1040 0 0 0 {name=l_mpg_g lab=PI}
N 1100 30 1100 50 {lab=VDD}
C {devices/lab_pin.sym} 1100 50 1 0 {name=l_mpg_s lab=VDD}
N 1100 0 1140 0 {lab=VDD}
C {devices/lab_pin.sym} 1140 0 0 1 {name=l_mpg_b lab=VDD}
T {20 uA: cascode gate stack.
From IREF, not the PTAT node: a PTAT feed
coupled XA into the cascodes and cut the margin} 1020 62 0 0 0.22 0.22 {}

C {devices/phv.sym} 1440 0 0 0 {name=MPD w=20u l=1u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u spiceprefix=X}
N 1460 -30 1460 -50 {lab=DD}
C {devices/lab_pin.sym} 1460 -50 3 0 {name=l_mpd_d lab=DD}
N 1420 0 1400 0 {lab=PI}
C {devices/lab_pin.sym} 1400 0 0 0 {name=l_mpd_g lab=PI}
N 1460 30 1460 50 {lab=VDD}
C {devices/lab_pin.sym} 1460 50 1 0 {name=l_mpd_s lab=VDD}
N 1460 0 1500 0 {lab=VDD}
C {devices/lab_pin.sym} 1500 0 0 1 {name=l_mpd_b lab=VDD}
T {50 uA constant: a clean VBE in QD} 1380 62 0 0 0.22 0.22 {}

C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=RV w=0.5u l=19.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1800 -30 1800 -50 {lab=VCAS}
C {devices/lab_pin.sym} 1800 -50 3 0 {name=l_rv_p lab=VCAS}
N 1800 30 1800 50 {lab=VN}
C {devices/lab_pin.sym} 1800 50 1 0 {name=l_rv_m lab=VN}
T {10 k x 150 uA = 1.5 V: VCAS 2.35 V at tt, 2.06 V at fast_cold 2.7 V;
at 0.62 V they saturated on each 6 GHz peak} 1740 62 0 0 0.22 0.22 {}

C {devices/nhv.sym} 2160 0 0 0 {name=MNV w=9u l=0.45u ng=3 as=2.16p ad=2.16p ps=13.44u pd=13.44u spiceprefix=X}
N 2180 -30 2180 -50 {lab=VN}
C {devices/lab_pin.sym} 2180 -50 3 0 {name=l_mnv_d lab=VN}
N 2140 0 2120 0 {lab=VN}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l_mnv_g lab=VN}
N 2180 30 2180 50 {lab=VSS}
C {devices/lab_pin.sym} 2180 50 1 0 {name=l_mnv_s lab=VSS}
N 2180 0 2220 0 {lab=VSS}
C {devices/lab_pin.sym} 2220 0 0 1 {name=l_mnv_b lab=VSS}
T {replica of the buffer cascode
at its density (440u at 7.5 mA)} 2100 62 0 0 0.22 0.22 {}

C {devices/phv.sym} 0 300 0 0 {name=PA w=160u l=2u ng=8 as=36.4p ad=30.4p ps=204u pd=163u spiceprefix=X}
N 20 270 20 250 {lab=XA}
C {devices/lab_pin.sym} 20 250 3 0 {name=l_pa_d lab=XA}
N -20 300 -40 300 {lab=XA}
C {devices/lab_pin.sym} -40 300 0 0 {name=l_pa_g lab=XA}
N 20 330 20 350 {lab=SA}
C {devices/lab_pin.sym} 20 350 1 0 {name=l_pa_s lab=SA}
N 20 300 60 300 {lab=VDD}
C {devices/lab_pin.sym} 60 300 0 1 {name=l_pa_b lab=VDD}
T {8 units of 20u/2u: IQA = 16 x IQB} -60 362 0 0 0.22 0.22 {}

C {sg13g2_pr/rppd.sym} 360 300 0 0 {name=RSA w=16u l=45u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 360 270 360 250 {lab=VDD}
C {devices/lab_pin.sym} 360 250 3 0 {name=l_rsa_p lab=VDD}
N 360 330 360 350 {lab=SA}
C {devices/lab_pin.sym} 360 350 1 0 {name=l_rsa_m lab=SA}
T {0.1 V degeneration: mirror error 2.3 -> 0.7%} 300 362 0 0 0.22 0.22 {}

C {devices/phv.sym} 720 300 0 0 {name=PB w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u spiceprefix=X}
N 740 270 740 250 {lab=XB}
C {devices/lab_pin.sym} 740 250 3 0 {name=l_pb_d lab=XB}
N 700 300 680 300 {lab=XA}
C {devices/lab_pin.sym} 680 300 0 0 {name=l_pb_g lab=XA}
N 740 330 740 350 {lab=SB}
C {devices/lab_pin.sym} 740 350 1 0 {name=l_pb_s lab=SB}
N 740 300 780 300 {lab=VDD}
C {devices/lab_pin.sym} 780 300 0 1 {name=l_pb_b lab=VDD}
T {half unit: IQB} 660 362 0 0 0.22 0.22 {}

C {sg13g2_pr/rppd.sym} 1080 300 0 0 {name=RSB w=1u l=45u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1080 270 1080 250 {lab=VDD}
C {devices/lab_pin.sym} 1080 250 3 0 {name=l_rsb_p lab=VDD}
N 1080 330 1080 350 {lab=SB}
C {devices/lab_pin.sym} 1080 350 1 0 {name=l_rsb_m lab=SB}
T {1/16 of RSA width} 1020 362 0 0 0.22 0.22 {}

C {devices/phv.sym} 1440 300 0 0 {name=MPR w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.4u pd=40.8u spiceprefix=X}
N 1460 270 1460 250 {lab=VREF}
C {devices/lab_pin.sym} 1460 250 3 0 {name=l_mpr_d lab=VREF}
N 1420 300 1400 300 {lab=XA}
C {devices/lab_pin.sym} 1400 300 0 0 {name=l_mpr_g lab=XA}
N 1460 330 1460 350 {lab=SR}
C {devices/lab_pin.sym} 1460 350 1 0 {name=l_mpr_s lab=SR}
N 1460 300 1500 300 {lab=VDD}
C {devices/lab_pin.sym} 1500 300 0 1 {name=l_mpr_b lab=VDD}
T {2 PA units: IQA/4 = Ic/192 into RH} 1380 362 0 0 0.22 0.22 {}

C {sg13g2_pr/rppd.sym} 1800 300 0 0 {name=RSR w=4u l=45u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1800 270 1800 250 {lab=VDD}
C {devices/lab_pin.sym} 1800 250 3 0 {name=l_rsr_p lab=VDD}
N 1800 330 1800 350 {lab=SR}
C {devices/lab_pin.sym} 1800 350 1 0 {name=l_rsr_m lab=SR}
T {as RSA per unit} 1740 362 0 0 0.22 0.22 {}

C {devices/nhv.sym} 2160 300 0 0 {name=MCA w=80u l=0.5u ng=8 as=18.2p ad=15.2p ps=104u pd=83u spiceprefix=X}
N 2180 270 2180 250 {lab=XA}
C {devices/lab_pin.sym} 2180 250 3 0 {name=l_mca_d lab=XA}
N 2140 300 2120 300 {lab=VGC}
C {devices/lab_pin.sym} 2120 300 0 0 {name=l_mca_g lab=VGC}
N 2180 330 2180 350 {lab=CR}
C {devices/lab_pin.sym} 2180 350 1 0 {name=l_mca_s lab=CR}
N 2180 300 2220 300 {lab=VSS}
C {devices/lab_pin.sym} 2220 300 0 1 {name=l_mca_b lab=VSS}
T {cascode: VCE(QA) 0.5 to 0.9 V.
0.95 V does not fit under PA at 2.7 V} 2100 362 0 0 0.22 0.22 {}

C {devices/nhv.sym} 2520 300 0 0 {name=MCB w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u spiceprefix=X}
N 2540 270 2540 250 {lab=XB}
C {devices/lab_pin.sym} 2540 250 3 0 {name=l_mcb_d lab=XB}
N 2500 300 2480 300 {lab=VGC}
C {devices/lab_pin.sym} 2480 300 0 0 {name=l_mcb_g lab=VGC}
N 2540 330 2540 350 {lab=CC}
C {devices/lab_pin.sym} 2540 350 1 0 {name=l_mcb_s lab=CC}
N 2540 300 2580 300 {lab=VSS}
C {devices/lab_pin.sym} 2580 300 0 1 {name=l_mcb_b lab=VSS}
T {cascode at the density of MCA} 2460 362 0 0 0.22 0.22 {}

C {devices/nhv.sym} 2880 300 0 0 {name=MG w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u spiceprefix=X}
N 2900 270 2900 250 {lab=VGC}
C {devices/lab_pin.sym} 2900 250 3 0 {name=l_mg_d lab=VGC}
N 2860 300 2840 300 {lab=VGC}
C {devices/lab_pin.sym} 2840 300 0 0 {name=l_mg_g lab=VGC}
N 2900 330 2900 350 {lab=G2}
C {devices/lab_pin.sym} 2900 350 1 0 {name=l_mg_s lab=G2}
N 2900 300 2940 300 {lab=VSS}
C {devices/lab_pin.sym} 2940 300 0 1 {name=l_mg_b lab=VSS}
T {cascode replica} 2820 362 0 0 0.22 0.22 {}

C {sg13g2_pr/npn13G2.sym} 3240 300 0 0 {name=QG model=npn13G2 spiceprefix=X Nx=2}
N 3260 270 3260 250 {lab=G2}
C {devices/lab_pin.sym} 3260 250 3 0 {name=l_qg_c lab=G2}
N 3220 300 3200 300 {lab=G2}
C {devices/lab_pin.sym} 3200 300 0 0 {name=l_qg_b lab=G2}
N 3260 330 3260 350 {lab=EG}
C {devices/lab_pin.sym} 3260 350 1 0 {name=l_qg_e lab=EG}
N 3260 300 3300 300 {lab=VSS}
C {devices/lab_pin.sym} 3300 300 0 1 {name=l_qg_s lab=VSS}
T {VBE replica} 3180 362 0 0 0.22 0.22 {}

C {sg13g2_pr/rppd.sym} 3600 300 0 0 {name=RG0 w=0.5u l=58u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 3600 270 3600 250 {lab=EG}
C {devices/lab_pin.sym} 3600 250 3 0 {name=l_rg0_p lab=EG}
N 3600 330 3600 350 {lab=VSS}
C {devices/lab_pin.sym} 3600 350 1 0 {name=l_rg0_m lab=VSS}
T {0.6 V: VGC near VB + VGS} 3540 362 0 0 0.22 0.22 {}

C {sg13g2_pr/npn13G2.sym} 0 600 0 0 {name=QA[15:0] model=npn13G2 spiceprefix=X Nx=2}
N 20 570 20 550 {lab=CR}
C {devices/lab_pin.sym} 20 550 3 0 {name=l_qa_c lab=CR}
N -20 600 -40 600 {lab=VBS}
C {devices/lab_pin.sym} -40 600 0 0 {name=l_qa_b lab=VBS}
N 20 630 20 650 {lab=ER}
C {devices/lab_pin.sym} 20 650 1 0 {name=l_qa_e lab=ER}
N 20 600 60 600 {lab=VSS}
C {devices/lab_pin.sym} 60 600 0 1 {name=l_qa_s lab=VSS}
T {16 units like the core's, separate draws:
reference of the core mirror, 9 uA each} -60 662 0 0 0.22 0.22 {}

C {sg13g2_pr/npn13G2.sym} 360 600 0 0 {name=QB[63:0] model=npn13G2 spiceprefix=X Nx=2}
N 380 570 380 550 {lab=CC}
C {devices/lab_pin.sym} 380 550 3 0 {name=l_qb_c lab=CC}
N 340 600 320 600 {lab=VBS}
C {devices/lab_pin.sym} 320 600 0 0 {name=l_qb_b lab=VBS}
N 380 630 380 650 {lab=EC}
C {devices/lab_pin.sym} 380 650 1 0 {name=l_qb_e lab=EC}
N 380 600 420 600 {lab=VSS}
C {devices/lab_pin.sym} 420 600 0 1 {name=l_qb_s lab=VSS}
T {64 units at IQB/64: density 1/64 of QA.
Units set the PTAT mismatch (0.9% with 16 + 64)} 300 662 0 0 0.22 0.22 {}

C {sg13g2_pr/rppd.sym} 720 600 0 0 {name=R1 w=3u l=120.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 720 570 720 550 {lab=EC}
C {devices/lab_pin.sym} 720 550 3 0 {name=l_r1_p lab=EC}
N 720 630 720 650 {lab=ER}
C {devices/lab_pin.sym} 720 650 1 0 {name=l_r1_m lab=ER}
T {10.4 k: VT ln 64 / R1 = 10.3 uA at 27 C} 660 662 0 0 0.22 0.22 {}

C {sg13g2_pr/rppd.sym} 1080 600 0 0 {name=R0 w=3u l=47.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1080 570 1080 550 {lab=ER}
C {devices/lab_pin.sym} 1080 550 3 0 {name=l_r0_p lab=ER}
N 1080 630 1080 650 {lab=VSS}
C {devices/lab_pin.sym} 1080 650 1 0 {name=l_r0_m lab=VSS}
T {4.2 k: sets Ic = 48 x IQA (7.9 mA) with the core one density term below} 1020 662 0 0 0.22 0.22 {}

C {devices/phv.sym} 1440 600 0 0 {name=MP2 w=80u l=0.5u ng=8 as=18.2p ad=15.2p ps=104u pd=83u spiceprefix=X}
N 1460 570 1460 550 {lab=GN}
C {devices/lab_pin.sym} 1460 550 3 0 {name=l_mp2_d lab=GN}
N 1420 600 1400 600 {lab=XB}
C {devices/lab_pin.sym} 1400 600 0 0 {name=l_mp2_g lab=XB}
N 1460 630 1460 650 {lab=VDD}
C {devices/lab_pin.sym} 1460 650 1 0 {name=l_mp2_s lab=VDD}
N 1460 600 1500 600 {lab=VDD}
C {devices/lab_pin.sym} 1500 600 0 1 {name=l_mp2_b lab=VDD}
T {wide: drives GN to VDD - 0.3 V at 2.7 V} 1380 662 0 0 0.22 0.22 {}

C {sg13g2_pr/rppd.sym} 1800 600 0 0 {name=RG w=0.5u l=28u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1800 570 1800 550 {lab=GN}
C {devices/lab_pin.sym} 1800 550 3 0 {name=l_rg_p lab=GN}
N 1800 630 1800 650 {lab=VSS}
C {devices/lab_pin.sym} 1800 650 1 0 {name=l_rg_m lab=VSS}
T {15 k: GN pole near 35 MHz} 1740 662 0 0 0.22 0.22 {}

C {devices/nhv.sym} 2160 600 0 0 {name=MH w=60u l=0.5u ng=6 as=14.4p ad=11.4p ps=82.9u pd=62.3u spiceprefix=X}
N 2180 570 2180 550 {lab=VDD}
C {devices/lab_pin.sym} 2180 550 3 0 {name=l_mh_d lab=VDD}
N 2140 600 2120 600 {lab=GN}
C {devices/lab_pin.sym} 2120 600 0 0 {name=l_mh_g lab=GN}
N 2180 630 2180 650 {lab=VB}
C {devices/lab_pin.sym} 2180 650 1 0 {name=l_mh_s lab=VB}
N 2180 600 2220 600 {lab=VSS}
C {devices/lab_pin.sym} 2220 600 0 1 {name=l_mh_b lab=VSS}
T {helper follower: low-Z VB against RB and the line} 2100 662 0 0 0.22 0.22 {}

C {sg13g2_pr/rppd.sym} 2520 600 0 0 {name=RBL w=0.5u l=56u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 2520 570 2520 550 {lab=VB}
C {devices/lab_pin.sym} 2520 550 3 0 {name=l_rbl_p lab=VB}
N 2520 630 2520 650 {lab=VSS}
C {devices/lab_pin.sym} 2520 650 1 0 {name=l_rbl_m lab=VSS}
T {45 uA bleed: sinks 20 uA of reversed base current} 2460 662 0 0 0.22 0.22 {}

C {sg13g2_pr/cap_cmim.sym} 2880 600 0 0 {name=CCX model=cap_cmim w=8.2u l=8.2u m=1 spiceprefix=X}
N 2880 570 2880 550 {lab=XB}
C {devices/lab_pin.sym} 2880 550 3 0 {name=l_ccx_0 lab=XB}
N 2880 630 2880 650 {lab=VB}
C {devices/lab_pin.sym} 2880 650 1 0 {name=l_ccx_1 lab=VB}
T {0.1 pF Miller around MP2 and MH} 2820 662 0 0 0.22 0.22 {}

C {sg13g2_pr/rppd.sym} 0 900 0 0 {name=RHE[7:0] w=1u l=3u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 870 0 850 {lab=H[7:1],VREF}
C {devices/lab_pin.sym} 0 850 3 0 {name=l_rhe_p lab=H[7:1],VREF}
N 0 930 0 950 {lab=H[8:1]}
C {devices/lab_pin.sym} 0 950 1 0 {name=l_rhe_m lab=H[8:1]}
T {8 units of 12 RE (the core's RE at 1/12 width)} -60 962 0 0 0.22 0.22 {}

C {sg13g2_pr/rppd.sym} 360 900 0 0 {name=RHC[7:0] w=1.333u l=1.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 360 870 360 850 {lab=H[15:8]}
C {devices/lab_pin.sym} 360 850 3 0 {name=l_rhc_p lab=H[15:8]}
N 360 930 360 950 {lab=M,H[15:9]}
C {devices/lab_pin.sym} 360 950 1 0 {name=l_rhc_m lab=M,H[15:9]}
T {8 units of 12 RC: at Ic/192 they drop
half of Ic (RE + RC)} 300 962 0 0 0.22 0.22 {}

C {sg13g2_pr/rppd.sym} 720 900 0 0 {name=RD1 w=1u l=23.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 720 870 720 850 {lab=DD}
C {devices/lab_pin.sym} 720 850 3 0 {name=l_rd1_p lab=DD}
N 720 930 720 950 {lab=M}
C {devices/lab_pin.sym} 720 950 1 0 {name=l_rd1_m lab=M}
T {divider: M = 0.51 VBE(QD) + IQA/4 x 3.1 k} 660 962 0 0 0.22 0.22 {}

C {sg13g2_pr/rppd.sym} 1080 900 0 0 {name=RD2 w=1u l=24u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1080 870 1080 850 {lab=M}
C {devices/lab_pin.sym} 1080 850 3 0 {name=l_rd2_p lab=M}
N 1080 930 1080 950 {lab=VSS}
C {devices/lab_pin.sym} 1080 950 1 0 {name=l_rd2_m lab=VSS}
T {CTAT and PTAT halves cancel: VCE flat at 0.95 V} 1020 962 0 0 0.22 0.22 {}

C {sg13g2_pr/npn13G2.sym} 1440 900 0 0 {name=QD model=npn13G2 spiceprefix=X Nx=2}
N 1460 870 1460 850 {lab=DD}
C {devices/lab_pin.sym} 1460 850 3 0 {name=l_qd_c lab=DD}
N 1420 900 1400 900 {lab=DD}
C {devices/lab_pin.sym} 1400 900 0 0 {name=l_qd_b lab=DD}
N 1460 930 1460 950 {lab=VSS}
C {devices/lab_pin.sym} 1460 950 1 0 {name=l_qd_e lab=VSS}
N 1460 900 1500 900 {lab=VSS}
C {devices/lab_pin.sym} 1500 900 0 1 {name=l_qd_s lab=VSS}
T {VBE for the VCE target} 1380 962 0 0 0.22 0.22 {}

C {sg13g2_pr/cap_cmim.sym} 1800 900 0 0 {name=CREF model=cap_cmim w=16.3u l=16.3u m=1 spiceprefix=X}
N 1800 870 1800 850 {lab=VREF}
C {devices/lab_pin.sym} 1800 850 3 0 {name=l_cref_0 lab=VREF}
N 1800 930 1800 950 {lab=VSS}
C {devices/lab_pin.sym} 1800 950 1 0 {name=l_cref_1 lab=VSS}
T {0.4 pF x 12 k: VREF soft start, 20 to 30 ns} 1740 962 0 0 0.22 0.22 {}

C {devices/nhv.sym} 0 1200 0 0 {name=MC2 w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u spiceprefix=X}
N 20 1170 20 1150 {lab=X2}
C {devices/lab_pin.sym} 20 1150 3 0 {name=l_mc2_d lab=X2}
N -20 1200 -40 1200 {lab=VGC}
C {devices/lab_pin.sym} -40 1200 0 0 {name=l_mc2_g lab=VGC}
N 20 1230 20 1250 {lab=CR2}
C {devices/lab_pin.sym} 20 1250 1 0 {name=l_mc2_s lab=CR2}
N 20 1200 60 1200 {lab=VSS}
C {devices/lab_pin.sym} 60 1200 0 1 {name=l_mc2_b lab=VSS}
T {cascode on VGC: VCE(QRB) 0.9 V} -60 1262 0 0 0.22 0.22 {}

C {sg13g2_pr/npn13G2.sym} 360 1200 0 0 {name=QRB model=npn13G2 spiceprefix=X Nx=1}
N 380 1170 380 1150 {lab=CR2}
C {devices/lab_pin.sym} 380 1150 3 0 {name=l_qrb_c lab=CR2}
N 340 1200 320 1200 {lab=VBUF}
C {devices/lab_pin.sym} 320 1200 0 0 {name=l_qrb_b lab=VBUF}
N 380 1230 380 1250 {lab=ER2}
C {devices/lab_pin.sym} 380 1250 1 0 {name=l_qrb_e lab=ER2}
N 380 1200 420 1200 {lab=VSS}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l_qrb_s lab=VSS}
T {buffer reference, 1 emitter at 100 uA} 300 1262 0 0 0.22 0.22 {}

C {sg13g2_pr/rppd.sym} 720 1200 0 0 {name=RRB w=2u l=30.08u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 720 1170 720 1150 {lab=ER2}
C {devices/lab_pin.sym} 720 1150 3 0 {name=l_rrb_p lab=ER2}
N 720 1230 720 1250 {lab=VSS}
C {devices/lab_pin.sym} 720 1250 1 0 {name=l_rrb_m lab=VSS}
T {0.38 V: 7.5 mA in the buffer} 660 1262 0 0 0.22 0.22 {}

C {devices/nhv.sym} 1080 1200 0 0 {name=MH2 w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u spiceprefix=X}
N 1100 1170 1100 1150 {lab=VDD}
C {devices/lab_pin.sym} 1100 1150 3 0 {name=l_mh2_d lab=VDD}
N 1060 1200 1040 1200 {lab=X2}
C {devices/lab_pin.sym} 1040 1200 0 0 {name=l_mh2_g lab=X2}
N 1100 1230 1100 1250 {lab=VBUF}
C {devices/lab_pin.sym} 1100 1250 1 0 {name=l_mh2_s lab=VBUF}
N 1100 1200 1140 1200 {lab=VSS}
C {devices/lab_pin.sym} 1140 1200 0 1 {name=l_mh2_b lab=VSS}
T {buffer helper follower} 1020 1262 0 0 0.22 0.22 {}

C {sg13g2_pr/rppd.sym} 1440 1200 0 0 {name=RBL2 w=0.5u l=28.34u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1440 1170 1440 1150 {lab=VBUF}
C {devices/lab_pin.sym} 1440 1150 3 0 {name=l_rbl2_p lab=VBUF}
N 1440 1230 1440 1250 {lab=VSS}
C {devices/lab_pin.sym} 1440 1250 1 0 {name=l_rbl2_m lab=VSS}
T {80 uA bleed} 1380 1262 0 0 0.22 0.22 {}

C {sg13g2_pr/cap_cmim.sym} 1800 1200 0 0 {name=CX2 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
N 1800 1170 1800 1150 {lab=X2}
C {devices/lab_pin.sym} 1800 1150 3 0 {name=l_cx2_0 lab=X2}
N 1800 1230 1800 1250 {lab=VSS}
C {devices/lab_pin.sym} 1800 1250 1 0 {name=l_cx2_1 lab=VSS}
T {2 pF: buffer loop at 20 MHz. 0.5 pF stalled the
solver in QRB at 85 C (loop near 80 MHz)} 1740 1262 0 0 0.22 0.22 {}
