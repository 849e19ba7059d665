AreaCoreOscillator supply pushing: the 3.3 V rail stepped through 2.7, 3.0, 3.3 and 3.6 V in one run
.param detune=1 with_dr=1 noise=0
.include $ROOT/spice/aco_top.spice
.include $ROOT/benches/board.inc
.include $ROOT/benches/burst.inc
xres line resonator
* KLU: about 1.5 times faster; the run starts from the unpowered macro
.options method=trap klu

* One transient from power-up: the rail ramps to 2.7 V over 10 ns, EN follows at 30 ns and the burst
* (benches/burst.inc) starts the resonator at 60 ns; the 2.7 V point is measured from 155 ns after the
* burst: at slow_cold the frequency still rose by 0.3 MHz from 90 to 170 ns after it (doc/failures.md,
* Benches). Each later rail is reached by a 2 ns ramp and held 120 ns, of which the last 40 ns are
* measured. After a step the frequency dips and recovers with a time constant near 17 ns
* (fast_cold): with 40 ns of settling the 3.0 V window still read 0.2 MHz low, and the slope from
* 2.7 V came out 1.09 MHz/V against 0.45 MHz/V from two separate osc runs (doc/failures.md, Benches).
* Four separate runs, each with its own operating point and burst, took 44 minutes.
.param t27=255n tstep=120n
vsup vsup 0 pwl(0 0 10n 2.7 {t27} 2.7 {t27+2n} 3.0 {t27+tstep} 3.0 {t27+tstep+2n} 3.3
+ {t27+2*tstep} 3.3 {t27+2*tstep+2n} 3.6)
* EN: 20 ns after the rail, then on the rail
ven ven 0 pwl(0 0 30n 0 30.1n 2.7 {t27} 2.7 {t27+2n} 3.0 {t27+tstep} 3.0 {t27+tstep+2n} 3.3
+ {t27+2*tstep} 3.3 {t27+2*tstep+2n} 3.6)

.control
set num_threads=1
save v(load) v(loadn) v(vsup)
tran 1p 615n 210n 1p
let vout = v(load) - v(loadn)
wrdata pushing.txt vout v(vsup)
echo "fres_hz = $&fres" > meta.txt
* each rail's measured window ends where the next ramp starts
echo "window_s = 40e-9" >> meta.txt
echo "end_2.7 = 255e-9" >> meta.txt
echo "end_3.0 = 375e-9" >> meta.txt
echo "end_3.3 = 495e-9" >> meta.txt
echo "end_3.6 = 615e-9" >> meta.txt
.endc
.end
