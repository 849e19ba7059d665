AreaCoreOscillator bias block alone: the core current that VB sets in a replica of the core's DC path
.include $ROOT/benches/wires.inc
* the core's rail held at the macro's typical LDO output, the buffer's collectors near their VCE
.param vcc_core=2.0 vc_buf=1.1

* SUPPLY, REFERENCE AND ENABLE
* ramped as in bias_mm: Newton from zero can find the block's zero-current state
vsup vs 0 pwl(0 0 50n {vdd})
rsup vs vs1 0.1
lvdd vs1 vddp {lvdd*bondwire}
ven ens 0 pwl(0 0 100n 0 101.3n {vdd})
ren ens en 50
cen en 0 0.5p
biref 0 iref i = 100u*min(1, max(0, (v(vs)-v(iref))/0.2))
riref iref 0 1meg
ciref iref 0 1p

* BIAS, VBS TIED TO VB AS IN ACO_TOP
vbias vddp vddb 0
xbias vddb 0 en iref vb vbuf vcas vref ibl vb aco_bias

* CORE REPLICA
* aco_core's DC path: RB, four Nx=2 devices, RE and RC, with the trim bank and caps left out
vcc vccs 0 dc {vcc_core}
xrc vccs cc 0 rppd w=16u l=1.6u m=1 b=0
xrb vb bc 0 rppd w=1u l=8u m=1 b=0
xq1 cc bc ec 0 npn13G2 Nx=2
xq2 cc bc ec 0 npn13G2 Nx=2
xq3 cc bc ec 0 npn13G2 Nx=2
xq4 cc bc ec 0 npn13G2 Nx=2
xre ec ecg 0 rppd w=12u l=3u m=1 b=0
* ammeter in the replica's ground
vsc ecg 0 0

* NEXT STAGES
* buffer input (aco_buf's base resistor, five Nx=2 devices and emitter resistors), its cascode
* gate capacitor, and the LDO's bias diode
vcb vcbs 0 dc {vc_buf}
xrbb vbuf bb 0 rppd w=1u l=3.6u m=1 b=0
xqb1 vcbs bb eb 0 npn13G2 Nx=2
xqb2 vcbs bb eb 0 npn13G2 Nx=2
xqb3 vcbs bb eb 0 npn13G2 Nx=2
xqb4 vcbs bb eb 0 npn13G2 Nx=2
xqb5 vcbs bb eb 0 npn13G2 Nx=2
xre1 eb eb2 0 rppd w=20u l=1.655u m=1 b=0
xre2 eb2 0 0 rppd w=20u l=0.885u m=1 b=0
xccas vcas 0 cap_cmim w=32u l=32u m=1
xmb0 ibl ibl 0 0 sg13_hv_nmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* absolute temperature as a node, for the current at constant gm
btk tk 0 v = temper + 273.15

.save v(vb) v(vref) v(vbuf) v(vcas) v(tk) i(vsc) i(vbias)

.control
set num_threads=1
tran 0.5n 400n
let icore = 1e3*i(vsc)
let inorm = icore*300.15/v(tk)
let ibias = 1e3*i(vbias)
* a failed meas leaves these sentinels, which print as failures
let ic_m = -1
let in_m = -1
let vref_m = -1
let vb_m = -1
let ib_m = -1
meas tran ic_m avg icore from=300n to=400n
meas tran in_m avg inorm from=300n to=400n
meas tran vref_m avg v(vref) from=300n to=400n
meas tran vb_m avg v(vb) from=300n to=400n
meas tran ib_m avg ibias from=300n to=400n
if in_m > 0
  echo "icore_27c_ma = $&in_m"
else
  echo "icore_27c_ma = failed"
end
if ic_m > 0
  echo "icore_ma = $&ic_m"
else
  echo "icore_ma = failed"
end
if vref_m > 0
  echo "vref_v = $&vref_m"
else
  echo "vref_v = failed"
end
if vb_m > 0
  echo "vb_v = $&vb_m"
else
  echo "vb_v = failed"
end
if ib_m > 0
  echo "ibias_ma = $&ib_m"
else
  echo "ibias_ma = failed"
end
.endc
.end
