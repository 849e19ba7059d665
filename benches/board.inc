* Board around the macro: supply, reference current, enable driver, trim straps, bond wires,
* resonator on its 50 ohm line, 50 ohm load and thermal-noise sources.
* The including deck defines: vsup (3.3 V rail source node), ven (EN driver source
* node), .param detune (1 = resonator on fres), with_dr (0 = DR removed) and noise (1 = the
* thermal-noise sources on, 0 = off for the decks that a start burst starts), and hangs
* the resonator or its own port on node line; trim_code comes from the trim search.

.param fres=6e9
.include $ROOT/benches/wires.inc
.param tsn=20p tns=5p kb=1.380649e-23
* with the noise off, one sample a second: no sample breakpoints in the run
.param tsrc={noise > 0.5 ? tsn : 1}
* The noise sources start 30 ns after EN, when the rail and the core current are up (rows rail_up and
* core_current_up). Until then the core has no gain, and its emitter sink sits saturated while VCC
* rises: ngspice stopped there at a sample breakpoint with "timestep too small" (doc/failures.md).
.param tquiet=60n
.param trim0={trim_code - 2*floor(trim_code/2)} trim1={floor(trim_code/2) - 2*floor(trim_code/4)} trim2={floor(trim_code/4)}
.csparam fres={fres}
.csparam fdr={fres*detune}
.csparam trim0={trim0}
.csparam trim1={trim1}
.csparam trim2={trim2}

* MACRO
xdut vddp vssp vsscp enp irefp resp outp t0p t1p t2p aco_top

* SUPPLY, GROUNDS AND REFERENCE
rsup vsup vsup1 0.1
lvdd vsup1 vddp {lvdd*bondwire}
lvss vssp 0 {lvss*bondwire}
* four wires in parallel on the core's emitter ground
lvssc vsscp 0 {lvssc*bondwire}
* reference current from a source on the same rail, losing current within 0.2 V of it
biref 0 irefp i = 100u*min(1, max(0, (v(vsup)-v(irefp))/0.2))
riref irefp 0 1meg
ciref irefp 0 1p

* ENABLE DRIVER
ren ven enp 50
cen enp 0 0.5p

* TRIM STRAPS: each pin strapped to the rail or to ground through 1 kohm; the ammeters let the
* benches take the pins' divider currents off the core's ground current
rt0h vsup1 t0s {1k + (1 - trim0)*1g}
rt0l t0s 0 {1k + trim0*1g}
vt0 t0s t0p 0
rt1h vsup1 t1s {1k + (1 - trim1)*1g}
rt1l t1s 0 {1k + trim1*1g}
vt1 t1s t1p 0
rt2h vsup1 t2s {1k + (1 - trim2)*1g}
rt2l t2s 0 {1k + trim2*1g}
vt2 t2s t2p 0

* BASE WIRES AND PRINTED LINE
lbase resp mid {lbase*bondwire}
lprint mid line {lprint}

* LOAD
lout outp load {lout*bondwire}
rload load loadn 50

* THERMAL NOISE: sampled Gaussian sources, 2kTR/TS variance, at the bench temperature.
* Their 1.3 ps delay keeps their breakpoints off the round-number PWL corners: a near
* coincidence of two breakpoints ends the run with "timestep too small". Each held sample
* passes a 5 ps RC (tns), so that the circuit sees a ramp, not a step: with bare steps ngspice
* stopped at a sample time in the buffer's HBTs. At 6 GHz the RC takes 0.15 dB off the density.
vnr2 nr2s 0 dc 0 trrandom(2 {tsrc} {tquiet+1.3p} 1 0)
rnr2 nr2s nr2 1k
cnr2 nr2 0 {tns/1k}
bnload loadn 0 v = noise*v(nr2)*sqrt(2*kb*(temper+273.15)*50/tsn)

.include $ROOT/benches/resonator.inc
