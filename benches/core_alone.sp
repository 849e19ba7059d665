AreaCoreOscillator core alone: device impedance at the line end of the base wire, trim code 1
.include $ROOT/benches/wires.inc
* the macro's rail at typical (LDO output 2.0 V); VB 1.45 V at the pin behind rvb, 8.0 mA in the core at tt
.param vcc_core=2.0 vb_core=1.52

* RAIL AND BIAS FEED
vcc vccs 0 dc {vcc_core}
rvcc vccs vcc 1
vvb vbs 0 dc {vb_core}
rvb vbs vb 200

* TRIM STRAPS
* code 1: T0 strapped to the rail, T1 to ground, each through 1 kohm as on the board
vtrim tsup 0 dc {vdd}
rt0 tsup t0 1k
rt1 t1 0 1k
rt2 t2 0 1k

xdut b c vcc vb vssc t0 t1 t2 aco_core
lvssc vssc 0 {lvssc*bondwire}
* RES pad with its ground shield
cpad b vssc 50f

* small-signal port at the line end of the base wire
lbase b line {lbase*bondwire}
iac 0 line dc 0 ac 1

.control
set num_threads=1
op
let icore = -1000*i(vcc)
echo "icore_ma = $&icore"
ac lin 41 5g 7g
let zr = real(v(line))
let zx = imag(v(line))
* a failed meas leaves these sentinels, which print as failures
let rdev = 1e9
let xdev = 1e9
meas ac rdev find zr at=6e9
meas ac xdev find zx at=6e9
if rdev < 1e8
  echo "r_dev_ohm = $&rdev"
else
  echo "r_dev_ohm = failed"
end
if xdev < 1e8
  echo "x_dev_ohm = $&xdev"
else
  echo "x_dev_ohm = failed"
end
.endc
.end
