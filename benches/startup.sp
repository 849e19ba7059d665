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
save v(load) v(loadn) v(xdut.c) v(xdut.xcore.e) v(xdut.vcc) v(resp) i(lvssc) i(vt0) i(vt1) i(vt2)
* 350 ns: the start-up row's 200 ns after EN and a settled window of 40 ns behind it, with margin
tran 1p 350n 0 1p
let vout = v(load) - v(loadn)
let vce = v(xdut.c) - v(xdut.xcore.e)
* the core's ground current less the trim pins' divider currents
let icore = i(lvssc) - i(vt0) - i(vt1) - i(vt2)
wrdata startup.txt vout vce v(xdut.vcc) icore
echo "fres_hz = $&fres" > meta.txt
echo "enable_s = 30.1e-9" >> meta.txt
.endc
.end
