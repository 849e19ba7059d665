AreaCoreOscillator with its resonator 5% off: the frequency follows the resonator
.param detune=1.05 with_dr=1 noise=1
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
tran 1p 500n 0 1p
let vout = v(load) - v(loadn)
wrdata detuned.txt vout
echo "fres_hz = $&fres" > meta.txt
echo "fdr_hz = $&fdr" >> meta.txt
.endc
.end
