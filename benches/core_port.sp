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
* The copy's line ends in a DC block and floats at DC, so Newton meets a singular matrix and ngspice
* falls back to its own pseudo-transient operating point. A 1 Gohm DC path let Newton converge at tt
* but gave NaN at fast_cold, where the fallback then stalled (doc/failures.md, Benches).

.control
set num_threads=1
* operating point with gmin 1 nS across each junction (default 1 pS), and no explicit optran command:
* at tt, code 0, the same operating point (VCC and core current within 0.2%) gave Z_dev +16.5-18.5j ohm
* after an explicit optran and -51.1-36.9j ohm without it.
option gmin=1e-9
op
ac lin 1901 1g 20g
wrdata port.txt real(v(line)) imag(v(line)) real(v(rline)) imag(v(rline))
echo "fres_hz = $&fres" > meta.txt
.endc
.end
