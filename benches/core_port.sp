AreaCoreOscillator one-ports at the line: the biased macro with its base wires and printed line, and the resonator
.param detune=1 with_dr=1 noise=0
.include $ROOT/spice/aco_top.spice
.include $ROOT/benches/board.inc
.csparam fres={fres}

vsup vsup 0 dc {vdd}
ven ven 0 dc {vdd}

* small-signal drive at the line: the macro's side, then the resonator's side on its own copy
iac 0 line dc 0 ac 1
xres rline resonator
iacr 0 rline dc 0 ac 1

.control
set num_threads=1
* operating point as in osc.sp: Newton, then a pseudo-transient; gmin 1 nS
option gmin=1e-9
optran 1 0 0 100p 300n 100n
op
ac lin 1901 1g 20g
wrdata port.txt real(v(line)) imag(v(line)) real(v(rline)) imag(v(rline))
echo "fres_hz = $&fres" > meta.txt
.endc
.end
