AreaCoreOscillator with its resonator 5% off: the macro must stay quiet
.param detune=1.05
.include $ROOT/spice/aco_top.spice
.include $ROOT/benches/board.inc
* KLU: about 1.5 times faster here; no .noise in this deck
.options method=trap klu

vsup vsup 0 pwl(0 0 10n {vdd})
ven ven 0 pwl(0 0 30n 0 30.1n {vdd})

.control
set num_threads=1
save v(load) v(loadn)
* a 2 ps step resolves any tone up to 25 GHz; only the level is judged here
tran 2p 500n 0 2p
let vout = v(load) - v(loadn)
wrdata detuned.txt vout
echo "fdr_hz = $&fdr" > meta.txt
.endc
.end
