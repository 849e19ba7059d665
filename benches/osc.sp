AreaCoreOscillator settled oscillation: resonator started near final amplitude
.param detune=1 with_dr=1 noise=0
.include $ROOT/spice/aco_top.spice
.include $ROOT/benches/board.inc
.include $ROOT/benches/burst.inc
xres line resonator
.csparam vddcs={vdd}
* KLU: about 1.5 times faster; the run starts from the unpowered macro
.options method=trap klu

* 3.3 V rail ramped over 10 ns, EN 20 ns later with a 100 ps edge, as in the start-up bench: no
* operating point of the enabled macro is solved (Newton stalled at the fast corners, and an AC run
* after a pseudo-transient operating point was wrong, doc/failures.md, Benches)
vsup vsup 0 pwl(0 0 10n {vdd})
ven ven 0 pwl(0 0 30n 0 30.1n {vdd})

.control
set num_threads=1
save v(load) v(loadn) v(vsup1) v(vsup) v(irefp) v(vsscp) v(vssp)
+ v(xdut.c) v(xdut.xcore.e) v(xdut.vcc)
+ v(xdut.xbuf.xc) v(xdut.xbuf.e)
+ v(xdut.xbias.cr) v(xdut.xbias.er) v(xdut.xbias.cc) v(xdut.xbias.ec) v(xdut.xbias.cr2) v(xdut.xbias.er2)
* the core's emitter current returns through its own ground wires; the trim straps' divider currents are taken off
save i(lvssc) i(vt0) i(vt1) i(vt2) v(xdut.vb) v(resp)
* settled 90 ns after the burst, as before: window 155 to 195 ns
tran 1p 195n 150n 1p
let vout = v(load) - v(loadn)
let isup = (v(vsup) - v(vsup1))/0.1
let vce_core = v(xdut.c) - v(xdut.xcore.e)
let vce_buf = v(xdut.xbuf.xc) - v(xdut.xbuf.e)
let vce_ref = v(xdut.xbias.cr) - v(xdut.xbias.er)
let vce_copy = v(xdut.xbias.cc) - v(xdut.xbias.ec)
let vce_refbuf = v(xdut.xbias.cr2) - v(xdut.xbias.er2)
* base current from the drop across RB (1.4 kohm nominal)
let ib_core = (v(xdut.vb) - v(resp))/1.4k
let ic_core = i(lvssc) - i(vt0) - i(vt1) - i(vt2)
let vcc_core = v(xdut.vcc) - v(vsscp)
let viref = v(irefp)
wrdata osc.txt vout isup vce_core vce_buf vce_ref vce_copy vce_refbuf ib_core ic_core vcc_core viref
echo "fres_hz = $&fres" > meta.txt
echo "vdd_v = $&vddcs" >> meta.txt
.endc
.end
