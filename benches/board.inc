* Board around the macro: supply, reference current, enable driver, bond wires,
* resonator on its 50 ohm line, 50 ohm load and thermal-noise sources.
* The including deck defines: vsup (3.3 V rail source node), ven (EN driver source
* node), .param detune (1 = resonator on fres).

.param fres=6e9
.include $ROOT/benches/wires.inc
.param tsn=20p kb=1.380649e-23
.csparam fres={fres}
.csparam fdr={fres*detune}

* MACRO
xdut vddp vssp vsscp enp irefp resp outp aco_top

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

* RESONATOR: base wire, quarter-wave line th1, DR series-inserted, th2, DC-blocked 50 ohm
lbase resp line {lbase*bondwire}
xth1 line dr1 tline50 td={0.25/fres}
rdr dr1 dr2 100
ldr dr1 dr2 {0.1/(2*3.141592653589793*fres*detune)}
cdr dr1 dr2 {1/(2*3.141592653589793*fres*detune*0.1)}
xth2 dr2 th2 tline50 td=20p
cblk th2 term 10p
rterm term termn 50

* LOAD
lout outp load {lout*bondwire}
rload load loadn 50

* THERMAL NOISE: sampled Gaussian sources, 2kTR/TS variance, at the bench temperature.
* Their 1.3 ps delay keeps their breakpoints off the round-number PWL corners: a near
* coincidence of two breakpoints ends the run with "timestep too small".
vnr1 nr1 0 dc 0 trrandom(2 {tsn} 1.3p 1 0)
vnr2 nr2 0 dc 0 trrandom(2 {tsn} 1.3p 1 0)
vnr3 nr3 0 dc 0 trrandom(2 {tsn} 1.3p 1 0)
bnterm termn 0 v = v(nr1)*sqrt(2*kb*(temper+273.15)*50/tsn)
bnload loadn 0 v = v(nr2)*sqrt(2*kb*(temper+273.15)*50/tsn)
bndr dr1 dr2 i = v(nr3)*sqrt(2*kb*(temper+273.15)/(100*tsn))

* 50 ohm line as ten LC sections (cut-off near 76 GHz for a quarter wave at 6 GHz)
.subckt tline50 a b td=41.7p
.param ls={50*td/10} cs={td/50/10}
l1 a n1 {ls}
l2 n1 n2 {ls}
l3 n2 n3 {ls}
l4 n3 n4 {ls}
l5 n4 n5 {ls}
l6 n5 n6 {ls}
l7 n6 n7 {ls}
l8 n7 n8 {ls}
l9 n8 n9 {ls}
l10 n9 b {ls}
c0 a 0 {cs/2}
c1 n1 0 {cs}
c2 n2 0 {cs}
c3 n3 0 {cs}
c4 n4 0 {cs}
c5 n5 0 {cs}
c6 n6 0 {cs}
c7 n7 0 {cs}
c8 n8 0 {cs}
c9 n9 0 {cs}
c10 b 0 {cs/2}
.ends tline50
