AreaCoreOscillator with the resonator taken off its line: the macro must stay quiet
.param detune=1 with_dr=0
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
save @q.xdut.xcore.xq1.qnpn13g2[ic] @q.xdut.xcore.xq2.qnpn13g2[ic] @q.xdut.xcore.xq3.qnpn13g2[ic] @q.xdut.xcore.xq4.qnpn13g2[ic]
* a 2 ps step resolves any tone up to 25 GHz; only the level is judged here
tran 2p 300n 0 2p
let vout = v(load) - v(loadn)
let ic_core = @q.xdut.xcore.xq1.qnpn13g2[ic] + @q.xdut.xcore.xq2.qnpn13g2[ic] + @q.xdut.xcore.xq3.qnpn13g2[ic] + @q.xdut.xcore.xq4.qnpn13g2[ic]
wrdata no_resonator.txt vout ic_core
echo "fres_hz = $&fres" > meta.txt
.endc
.end
