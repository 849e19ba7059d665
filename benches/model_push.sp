AreaCoreOscillator model check: the core's frequency on the resonator as one rail steps
.param detune=1 with_dr=1 noise=0
.include $ROOT/benches/core_cell.inc
.include $ROOT/benches/resonator.inc
* the start burst of burst.inc, here at 5 ns: no power-up before it
.param tb0=5n tburst={30/fres} iburst=30m
.param tsrc=1 kb=1.380649e-23 tsn=20p tns=5p tquiet=0
.csparam fres={fres}
xres line resonator

* Burst at 5 ns; one rail steps at 170 ns (core_cell.inc) while the other holds its value, in two runs,
* because VB 10 mV low moved the core's dZ/dVCC by 20% at fast_cold. The first window (150 to 170 ns)
* starts after the burst's slow tail: at fast_cold the frequency fell 0.02 MHz from 110 to 140 ns and
* read 0.0006 MHz above its settled value in that window. The second (230 to 250 ns) follows 60 ns of
* settling.

.control
set num_threads=1
tran 1p 250n 145n 1p
wrdata push.txt v(load)
.endc
.end
