AreaCoreOscillator start-up: ramped supply, then EN
.param detune=1 with_dr=1 noise=1
.include $ROOT/spice/aco_top.spice
.include $ROOT/benches/board.inc
xres line resonator
* KLU: about 1.5 times faster here; no .noise in this deck
.options method=trap klu

* 3.3 V rail ramped over 10 ns; EN 20 ns later with a 100 ps edge (6 GHz content 0.5, off the sinc nulls)
vsup vsup 0 pwl(0 0 10n {vdd})
ven ven 0 pwl(0 0 30n 0 30.1n {vdd})

.control
set num_threads=1
save v(load) v(loadn) v(xdut.c) v(xdut.xcore.e) v(xdut.vcc) v(resp)
tran 1p 500n 0 1p
let vout = v(load) - v(loadn)
let vce = v(xdut.c) - v(xdut.xcore.e)
wrdata startup.txt vout vce v(xdut.vcc)
echo "fres_hz = $&fres" > meta.txt
echo "enable_s = 30.1e-9" >> meta.txt
* rail: settled value, enable overshoot and rise time to 95% after EN; the overshoot window
* ends at 180 ns, before the oscillation puts its 6 GHz ripple on the rail
let vccset = 0
let vccpk = 0
let tup = 0
meas tran vccset avg v(xdut.vcc) from=450n to=500n
meas tran vccpk max v(xdut.vcc) from=30.1n to=180n
let vcc95 = 0.95*vccset
meas tran tup when v(xdut.vcc)=vcc95 rise=1 from=30.1n
let vccov = vccpk - vccset
let tupn = (tup - 30.1e-9)*1e9
echo "vcc_settled_v = $&vccset"
echo "vcc_overshoot_v = $&vccov"
echo "vcc_up_ns = $&tupn"
.endc
.end
