AreaCoreOscillator with the resonator taken off its line: the macro must stay quiet
.param detune=1 with_dr=0 noise=1
.include $ROOT/spice/aco_top.spice
.include $ROOT/benches/board.inc
xres line resonator
* KLU: about 1.5 times faster here; no .noise in this deck
.options method=trap klu

vsup vsup 0 pwl(0 0 10n {vdd})
ven ven 0 pwl(0 0 30n 0 30.1n {vdd})

.control
set num_threads=1
save v(load) v(loadn)
* the core's emitter current returns through its own ground wires; the trim straps' divider currents are taken off
save i(lvssc) i(vt0) i(vt1) i(vt2)
* a 2 ps step resolves any tone up to 25 GHz; only the level is judged here
tran 2p 300n 0 2p
let vout = v(load) - v(loadn)
let ic_core = i(lvssc) - i(vt0) - i(vt1) - i(vt2)
wrdata no_resonator.txt vout ic_core
echo "fres_hz = $&fres" > meta.txt
.endc
.end
