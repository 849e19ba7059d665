AreaCoreOscillator bias block alone: the core current that VB sets in a replica of the core's DC path
.include $ROOT/benches/wires.inc
* the core's rail held near the macro's typical LDO output, the buffer's collectors near their VCE
.param vcc_core=1.8 vc_buf=1.1

* SUPPLY, REFERENCE AND ENABLE
* The DC values are the operating point's, solved by Newton from zero; the transient ramps the
* rail, then EN at 100 ns.
vsup vs 0 dc {vdd} pwl(0 0 50n {vdd})
rsup vs vs1 0.1
lvdd vs1 vddp {lvdd*bondwire}
ven ens 0 dc {vdd} pwl(0 0 100n 0 101.3n {vdd})
ren ens en 50
cen en 0 0.5p
biref 0 iref i = 100u*min(1, max(0, (v(vs)-v(iref))/0.2))
riref iref 0 1meg
ciref iref 0 1p

* BIAS, VBS TIED TO VB AS IN ACO_TOP
vbias vddp vddb 0
xbias vddb 0 en iref vb vbuf vcas vref ibl vb aco_bias

* CORE DC PATH
* aco_core's base feed and emitter current sink as drawn on its schematic: RB, Q1 to Q4 and RC, the
* sink QT1 and QT2 over RT, and its reference QR over RR fed from VB through RREF. The trim bank and
* the RF capacitors are left out; CVT stays, because it loads VB through RREF during start-up.
vcc vccs 0 dc {vcc_core}
xrc vccs cc 0 rppd w=16u l=1.6u m=1 b=0
xrb vb bc 0 rppd w=1u l=5.6u m=1 b=0
xq1 cc bc ec 0 npn13G2 Nx=2
xq2 cc bc ec 0 npn13G2 Nx=2
xq3 cc bc ec 0 npn13G2 Nx=2
xq4 cc bc ec 0 npn13G2 Nx=2
xqt1 ec vt et 0 npn13G2 Nx=2
xqt2 ec vt et 0 npn13G2 Nx=2
xrt et 0 0 rppd w=30u l=1u m=1 b=0
xrref vb vt 0 rppd w=1u l=4.6u m=1 b=0
xqr vt vt er 0 npn13G2 Nx=1
xrr er 0 0 rppd w=1u l=2u m=1 b=0
xcvt vt 0 cap_cmim w=25u l=25u m=1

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

.save v(vb) v(vref) v(vbuf) v(vcas) v(tk) i(vcc) i(vbias) v(xbias.bi) v(xbias.cr2) v(vt) v(ec) v(cc) v(vccs)

.control
set num_threads=1

* NEWTON FROM ZERO
op
let vb_dc = v(vb)
let vref_dc = v(vref)
* kept as variables: the vectors stay in the operating point's plot
set vb_op = "$&vb_dc"
set vref_op = "$&vref_dc"

* POWER-UP
tran 0.2n 400n
* core current: the collectors' current, drawn from the rail
let icore = -1e3*i(vcc)
let inorm = icore*300.15/v(tk)
let ibias = 1e3*i(vbias)
* a failed meas leaves these sentinels, which print as failures
let ic_m = -1
let in_m = -1
let vref_m = -1
let vb_m = -1
let ib_m = -1
let vbuf_m = -1
let vcas_m = -1
meas tran ic_m avg icore from=300n to=400n
meas tran in_m avg inorm from=300n to=400n
meas tran vref_m avg v(vref) from=300n to=400n
meas tran vb_m avg v(vb) from=300n to=400n
meas tran ib_m avg ibias from=300n to=400n
meas tran vbuf_m avg v(vbuf) from=300n to=400n
meas tran vcas_m avg v(vcas) from=300n to=400n

* worst base-collector bias: the cell's units (bases BI, collectors on VB) and QRB
let vbc_cell = v(xbias.bi) - v(vb)
let vbc_qrb = v(vbuf) - v(xbias.cr2)
let vbc_a = 1
let vbc_b = 1
meas tran vbc_a avg vbc_cell from=300n to=400n
meas tran vbc_b avg vbc_qrb from=300n to=400n
let vbc_w = vbc_a
if vbc_b > vbc_a
  let vbc_w = vbc_b
end

* the core's sink runs with its base-collector junction forward: printed for the record
let vbc_t = 1
let vbc_sink = v(vt) - v(ec)
meas tran vbc_t avg vbc_sink from=300n to=400n

* the core's VCE on a rail of 2 VREF, as the LDO sets it, with the RC drop taken from the held rail
let vce_m = -1
let vrc = v(vccs) - v(cc)
let vrc_m = -1
meas tran vce_m avg v(ec) from=300n to=400n
meas tran vrc_m avg vrc from=300n to=400n
let vce_core = 2*vref_m - vrc_m - vce_m

* time from EN's edge to the last exit from the 5% band, and the peak over the final value
let vbn = v(vb)/vb_m
let vrn = v(vref)/vref_m
let tb_lo = 100n
let tb_hi = 100n
let tr_lo = 100n
let tr_hi = 100n
let vb_pk = -1
let vr_pk = -1
meas tran tb_lo when vbn=0.95 cross=last
meas tran tb_hi when vbn=1.05 cross=last
meas tran tr_lo when vrn=0.95 cross=last
meas tran tr_hi when vrn=1.05 cross=last
meas tran vb_pk max vbn from=100n to=400n
meas tran vr_pk max vrn from=100n to=400n
let tb_5 = tb_lo
if tb_hi > tb_lo
  let tb_5 = tb_hi
end
let tr_5 = tr_lo
if tr_hi > tr_lo
  let tr_5 = tr_hi
end
let tb_ns = (tb_5 - 100n)*1e9
let tr_ns = (tr_5 - 100n)*1e9
let vb_os = 100*(vb_pk - 1)
let vr_os = 100*(vr_pk - 1)
let vb_op = $vb_op
let vref_op = $vref_op
let vb_dc_mv = 1e3*abs(vb_op - vb_m)
let vref_dc_mv = 1e3*abs(vref_op - vref_m)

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
  echo "vref_settle_ns = $&tr_ns"
  echo "vref_overshoot_pct = $&vr_os"
  echo "vref_op_v = $&vref_op"
  echo "vref_state_mv = $&vref_dc_mv"
else
  echo "vref_v = failed"
end
if vb_m > 0
  echo "vb_v = $&vb_m"
  echo "vb_settle_ns = $&tb_ns"
  echo "vb_overshoot_pct = $&vb_os"
  echo "vb_op_v = $&vb_op"
  echo "vb_state_mv = $&vb_dc_mv"
else
  echo "vb_v = failed"
end
if ib_m > 0
  echo "ibias_ma = $&ib_m"
else
  echo "ibias_ma = failed"
end
if vbuf_m > 0
  echo "vbuf_v = $&vbuf_m"
else
  echo "vbuf_v = failed"
end
if vcas_m > 0
  echo "vcas_v = $&vcas_m"
else
  echo "vcas_v = failed"
end
if vce_m > 0
  echo "vce_core_v = $&vce_core"
else
  echo "vce_core_v = failed"
end
if vbc_w < 0.5
  echo "vbc_worst_v = $&vbc_w"
else
  echo "vbc_worst_v = failed"
end
if vbc_t < 1
  echo "vbc_sink_v = $&vbc_t"
else
  echo "vbc_sink_v = failed"
end
.endc
.end
