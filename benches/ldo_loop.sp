AreaCoreOscillator LDO loop gain and supply rejection, loaded by the core
.include $ROOT/benches/wires.inc
* supply: source resistance and bond wire
vsup vs 0 dc {vdd} ac 0
rsup vs vs1 0.1
lvdd vs1 vddp {lvdd*bondwire}
ven en 0 dc {vdd}
biref 0 iref i = 100u*min(1, max(0, (v(vs)-v(iref))/0.2))
riref iref 0 1meg
ciref iref 0 1p

* loop broken between the rail (vcc) and the LDO's sense input (vsn): Middlebrook double injection
vinj vsn vcc dc 0 ac 1
iinj 0 vsn dc 0 ac 0
xbias vddp 0 en iref vb vbuf vcas vref ibl vb aco_bias
xldo vddp 0 en vref ibl vcc vsn aco_ldo
xcore resp c vcc vb vsscp en aco_core
lvssc vsscp 0 {lvssc*bondwire}
* buffer input as the collector's load
xbuf vddp 0 c vbuf vcas outp aco_buf
lout outp load {lout*bondwire}
rload load 0 50
* base on its wire and a DC-blocked 50 ohm
lbase resp line {lbase*bondwire}
cblk line term 10p
rterm term 0 50

.control
set num_threads=1
op
* run 1: voltage injection
ac dec 40 1k 10g
let tv = -v(vcc)/v(vsn)
* run 2: current injection
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 1k 10g
let ti = i(vinj)/(1 - i(vinj))
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
* a failed meas leaves these sentinels, which print as failures
let ugf = -1
let phu = 1e9
meas ac ugf when tdb=0 cross=1
if ugf > 0
  meas ac phu find tph at=ugf
end
if phu < 1e8
  let pm = 180 + phu
  let ugfm = ugf/1e6
  echo "pm_deg = $&pm"
  echo "ugf_mhz = $&ugfm"
else
  echo "pm_deg = failed"
  echo "ugf_mhz = failed"
end
* run 3: rejection with the loop closed
alter iinj acmag=0
alter vsup acmag=1
ac dec 20 1k 100meg
let ps = db(v(vcc)/v(vddp))
let ps1m = 1e9
meas ac ps1m find ps at=1meg
if ps1m < 1e8
  echo "psrr_1m_db = $&ps1m"
else
  echo "psrr_1m_db = failed"
end
.endc
.end
