AreaCoreOscillator buffer alone: output power into 50 ohm at 6 GHz, driven as the core drives it
.include $ROOT/benches/wires.inc
* IN is driven as the core's collector at its smallest final amplitude: 0.37 V peak behind the
* core's 30 ohm RC on its 1.8 V rail (osc at slow_cold, VCE 0.61 to 1.35 V, against 0.52 V at tt).
* VBUF and VCAS are the bias block's values at each corner, told apart by supply and temperature
* (operating points of ldo_loop, with core and buffer loading the bias block).
.param vcc_core=1.8 drive=0.37 rc_core=30
.param vbuf_fast={vdd > 3.45 ? 1.196 : 1.170} vcas_fast={vdd > 3.45 ? 2.135 : 2.349}

* SUPPLY AND BIAS
vsup vsup 0 dc {vdd}
rsup vsup vsup1 0.1
lvdd vsup1 vddp {lvdd*bondwire}
lvss vssp 0 {lvss*bondwire}
* temper is known to B sources only
bvbuf vbuf 0 v = {vdd} < 3 ? (temper < 0 ? 1.258 : 1.146) : {vbuf_fast}
bvcas vcas 0 v = {vdd} < 3 ? (temper < 0 ? 2.433 : 2.425) : {vcas_fast}

* CORE COLLECTOR
vdrive drive 0 dc {vcc_core} sin({vcc_core} {drive} 6g 0 0 0)
rcore drive in {rc_core}

xdut vddp vssp in vbuf vcas out aco_buf

* OUTPUT: pad, bond wire, 50 ohm
cpad out vssp 50f
lout out load {lout*bondwire}
rload load 0 50

.control
set num_threads=1
option method=trap
tran 1p 6n 0 1p
* fundamental over the last 12 periods (2 ns)
let w = 2*pi*6e9
let vc = v(load)*cos(w*time)
let vs = v(load)*sin(w*time)
let acos = 1e9
let asin = 1e9
meas tran acos integ vc from=4n to=6n
meas tran asin integ vs from=4n to=6n
meas tran isup avg i(vsup) from=4n to=6n
meas tran vinpk pp v(in) from=4n to=6n
if acos < 1e8
  let amp = sqrt(acos^2 + asin^2)/1n
  let pout = 10*log10(amp^2/100/1e-3)
  echo "pout_dbm = $&pout"
else
  echo "pout_dbm = failed"
end
let ibuf = -1000*isup
echo "ibuf_ma = $&ibuf"
let vin = vinpk/2
echo "vin_pk_v = $&vin"
.endc
.end
