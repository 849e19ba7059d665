AreaCoreOscillator bias mirror: core current, IREF pin and core VCE, one mismatch sample a run
.include $ROOT/benches/wires.inc

* SUPPLY, REFERENCE AND ENABLE
* The rail ramps before EN: a cold start at full supply can stall the HBT self-heating.
vsup vs 0 pwl(0 0 50n {vdd})
rsup vs vs1 0.1
lvdd vs1 vddp {lvdd*bondwire}
ven ens 0 pwl(0 0 100n 0 101.3n {vdd})
ren ens en 50
cen en 0 0.5p
biref 0 iref i = 100u*min(1, max(0, (v(vs)-v(iref))/0.2))
riref iref 0 1meg
ciref iref 0 1p

* BIAS, LDO, CORE AND BUFFER
vbias vddp vddb 0
xbias vddb 0 en iref vb vbuf vcas vref ibl vb aco_bias
xldo vddp 0 en vref ibl vcc vcc aco_ldo
xcore resp c vcc vb vsscc t0 t1 t2 aco_core
* ammeter in the core's own ground
vsc vsscc 0 0
* trim code 1 strapped
rt0 vddb t0 1k
rt1 t1 0 1k
rt2 t2 0 1k
cpad resp 0 50f
xbuf vddp 0 c vbuf vcas outp aco_buf
rload outp 0 50

.save v(vb) v(vref) v(vcc) v(iref) v(c) v(xcore.e) i(vbias)
.save i(vsc) v(t0) v(vddb)

.control
set num_threads=1
tran 0.5n 600n
* core current: its ground current less the trim strap's divider current
let icore = 1e3*(i(vsc) - (v(vddb) - v(t0))/1k)
let vce = v(c) - v(xcore.e)
let ibias = 1e3*i(vbias)
* a failed meas leaves these sentinels, which print as failures
let ic_m = -1
let pin_m = -1
let vce_m = -1
let ib_m = -1
let vcc_m = -1
meas tran ic_m avg icore from=500n to=600n
meas tran pin_m avg v(iref) from=500n to=600n
meas tran vce_m avg vce from=500n to=600n
meas tran ib_m avg ibias from=500n to=600n
meas tran vcc_m avg v(vcc) from=500n to=600n
if ic_m > 0
  echo "icore_ma = $&ic_m"
else
  echo "icore_ma = failed"
end
if pin_m > 0
  echo "iref_pin_v = $&pin_m"
else
  echo "iref_pin_v = failed"
end
if vce_m > 0
  echo "vce_core_v = $&vce_m"
else
  echo "vce_core_v = failed"
end
if ib_m > 0
  echo "ibias_ma = $&ib_m"
else
  echo "ibias_ma = failed"
end
if vcc_m > 0
  echo "vcc_v = $&vcc_m"
else
  echo "vcc_v = failed"
end
.endc
.end
