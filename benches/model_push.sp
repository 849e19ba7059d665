AreaCoreOscillator model check: the core's frequency on the resonator as VCC, then VB, step
.param detune=1 with_dr=1 noise=0
.include $ROOT/benches/core_cell.inc
.include $ROOT/benches/resonator.inc
* the start burst of burst.inc, here at 5 ns: no power-up before it
.param tb0=5n tburst={30/fres} iburst=30m
.param tsrc=1 kb=1.380649e-23 tsn=20p tns=5p
.csparam fres={fres}
xres line resonator

* Burst at 5 ns; VCC steps at 140 ns and VB at 230 ns (core_cell.inc). The first window (110 to 140 ns)
* starts 105 ns after the burst: at slow_hot the frequency was still falling 90 ns after it. The others
* (200 to 230 and 290 to 320 ns) follow 60 ns of settling, six time constants of the frequency's
* recovery after a rail step there.

.control
set num_threads=1
tran 1p 320n 105n 1p
wrdata push.txt v(load)
.endc
.end
