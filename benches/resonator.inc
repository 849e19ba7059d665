* Resonator on its line: th1, the DR series-inserted (R = 2 beta Z0 with beta = 1, Q0 1000),
* th2 and a DC-blocked 50 ohm termination, each resistor with its thermal noise. The block is 4.7 pF
* (5.6 ohm at 6 GHz), so that RB charges it and the base within 10 ns of EN.
.subckt resonator line
xth1 line dr1 tline50 td={th1_deg/360/fres}
rdr dr1 dr2 100
ldr dr1 dr2 {0.1/(2*3.141592653589793*fres*detune)}
cdr dr1 dr2 {1/(2*3.141592653589793*fres*detune*0.1)}
* no_resonator: the DR taken out of the line
rout dr1 dr2 {1e-3 + with_dr*1e12}
xth2 dr2 th2 tline50 td=20p
cblk th2 term 4.7p
rterm term termn 50
vnr1 nr1s 0 dc 0 trrandom(2 {tsrc} {tquiet+1.3p} 1 0)
rnr1 nr1s nr1 1k
cnr1 nr1 0 {tns/1k}
vnr3 nr3s 0 dc 0 trrandom(2 {tsrc} {tquiet+1.3p} 1 0)
rnr3 nr3s nr3 1k
cnr3 nr3 0 {tns/1k}
bnterm termn 0 v = noise*v(nr1)*sqrt(2*kb*(temper+273.15)*50/tsn)
bndr dr1 dr2 i = noise*v(nr3)*sqrt(2*kb*(temper+273.15)/(100*tsn))
* start burst across the DR (benches/burst.inc sets it)
bburst dr2 dr1 i = (time >= tb0 && time < tb0 + tburst) ? iburst*sin(2*3.141592653589793*fres*detune*(time - tb0)) : 0
.ends resonator
.param iburst=0 tburst=0 tb0=0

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
