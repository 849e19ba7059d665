AreaCoreOscillator rail start: the whole macro from a ramped supply, EN, the resonator off its line
.param detune=1 with_dr=0 noise=0 trim_code=2
.include $ROOT/spice/aco_top.spice
.include $ROOT/benches/board.inc
xres line resonator
.options method=trap klu

* supply and EN as in startup.sp
vsup vsup 0 pwl(0 0 10n {vdd})
ven ven 0 pwl(0 0 30n 0 30.1n {vdd})

* AVERAGING PROBES: the core can oscillate near 5.3 GHz without the resonator, so the rail, VREF and
* the core current are read through two 0.5 ns RC sections (280 times down there, about 1 ns late)
bvccp vccr 0 v = v(xdut.vcc)
rvccp1 vccr vccm 1k
cvccp1 vccm 0 0.5p
rvccp2 vccm vccf 1k
cvccp2 vccf 0 0.5p
bvrefp vrefr 0 v = v(xdut.vref)
rvrefp1 vrefr vrefm 1k
cvrefp1 vrefm 0 0.5p
rvrefp2 vrefm vreff 1k
cvrefp2 vreff 0 0.5p
bicp icr 0 v = i(lvssc)
ricp1 icr icm 1k
cicp1 icm 0 0.5p
ricp2 icm icf 1k
cicp2 icf 0 0.5p

.control
set num_threads=1
save v(xdut.vcc) v(xdut.vref) v(xdut.vb) v(xdut.ibl) v(xdut.xldo.g) v(xdut.xldo.a) i(lvssc) i(vsup) v(vccf) v(icf) v(vreff)
* a 5 ps step holds the rail's edge
tran 5p 200n 0 5p
wrdata ldo_start.txt v(xdut.vcc) v(xdut.vref) v(xdut.xldo.g) i(lvssc) v(vccf) v(icf)

* FINAL VALUES
let ten = 30.1e-9
let vccfin = 0
let icfin = 0
let vreffin = 0
let vbfin = 0
meas tran vccfin avg v(vccf) from=180n to=200n
meas tran icfin avg v(icf) from=180n to=200n
meas tran vreffin avg v(vreff) from=180n to=200n
meas tran vbfin avg v(xdut.vb) from=180n to=200n

* TIMES TO 5% AFTER EN: the last time each leaves its band
let evcc = abs(v(vccf) - vccfin)/vccfin
let eic = abs(v(icf) - icfin)/icfin
let evref = abs(v(vreff) - vreffin)/vreffin
let tvcc = 1
let tic = 1
let tvref = 1
meas tran tvcc when evcc=0.05 cross=last from=30.1n
meas tran tic when eic=0.05 cross=last from=30.1n
meas tran tvref when evref=0.05 cross=last from=30.1n
let vcc5 = (tvcc - ten)*1e9
let ic5 = (tic - ten)*1e9
let vref5 = (tvref - ten)*1e9

* OVERSHOOT AND SLEW: the rail's mean slope from 10% to 90%
let vccpk = 0
meas tran vccpk max v(vccf) from=30.1n to=200n
let vccov = vccpk - vccfin
let v10 = 0.1*vccfin
let v90 = 0.9*vccfin
let t10 = 1
let t90 = 1
meas tran t10 when v(vccf)=v10 rise=1 from=30.1n
meas tran t90 when v(vccf)=v90 rise=1 from=30.1n
let slew = 0.8*vccfin/(t90 - t10)/1e6

* SUPPLY CURRENT
let isup = 0
meas tran isup avg i(vsup) from=180n to=200n
let isupma = -isup*1000
let icma = icfin*1000

echo "vcc_final_v = $&vccfin"
echo "vref_final_v = $&vreffin"
echo "vb_final_v = $&vbfin"
echo "icore_final_ma = $&icma"
echo "vcc_5pct_ns = $&vcc5"
echo "icore_5pct_ns = $&ic5"
echo "vref_5pct_ns = $&vref5"
echo "vcc_overshoot_v = $&vccov"
echo "slew_10_90_mv_per_ns = $&slew"
echo "supply_ma = $&isupma"
.endc
.end
