AreaCoreOscillator device one-port at the line: the whole macro biased, base wire and pad included
.include $ROOT/benches/wires.inc
.param detune=1
.include $ROOT/spice/aco_top.spice
.csparam fres=6e9

vsup vs 0 dc {vdd}
rsup vs vs1 0.1
lvdd vs1 vddp {lvdd*bondwire}
ven en 0 dc {vdd}
biref 0 iref i = 100u*min(1, max(0, (v(vs)-v(iref))/0.2))
riref iref 0 1meg
ciref iref 0 1p
xdut vddp vssp vsscp en iref resp outp aco_top
lvss vssp 0 {lvss*bondwire}
lvssc vsscp 0 {lvssc*bondwire}
lout outp load {lout*bondwire}
rload load 0 50
* small-signal drive at the line end of the base wire
lbase resp line {lbase*bondwire}
iac 0 line dc 0 ac 1

.control
set num_threads=1
op
ac lin 1901 1g 20g
let zr = real(v(line))
let zx = imag(v(line))
wrdata port.txt zr zx
echo "fres_hz = $&fres" > meta.txt
.endc
.end
