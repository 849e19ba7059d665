AreaCoreOscillator bias mirror: core current set by aco_bias, one mismatch sample a run
vsup vs 0 dc {vdd}
rsup vs vddp 0.5
ven ens 0 pwl(0 0 10n 0 10.1n {vdd})
ren ens en 50
biref 0 iref i = 100u*min(1, max(0, (v(vs)-v(iref))/0.2))
riref iref 0 1meg
ciref iref 0 1p
xbias vddp 0 en iref vb vbuf vcas vref ibl aco_bias
* core on an ideal 2.0 V rail: the mirror alone sets its current
vcc vcc 0 dc 2.0
xcore resp c vcc vb 0 en aco_core
cpad resp 0 50f
* buffer and LDO inputs as loads
xbuf vddp 0 c vbuf vcas outp aco_buf
rload outp 0 50
cvref vref 0 0.2p
xmibl ibl ibl 0 0 sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

.control
set num_threads=1
tran 0.2n 200n
let icore = -i(vcc)*1e3
meas tran icore_ma avg icore from=180n to=200n
.endc
.end
