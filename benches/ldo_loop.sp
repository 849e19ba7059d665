AreaCoreOscillator LDO loop gain, supply rejection and load step, loaded by the core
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
* zero-volt source in the reference line, for the rejection with VREF held
vrinj vrefl vref dc 0 ac 0
xbias vddp 0 en iref vb vbuf vcas vref ibl vb aco_bias
* zero-volt sources in the LDO's supply and the core's rail: the LDO's own current is their difference
vmldo vddp vddl dc 0
vmcore vcc vccc dc 0
xldo vddl 0 en vrefl ibl vcc vsn aco_ldo
xcore resp c vccc vb vsscp t0 t1 t2 aco_core
* trim code 1 strapped
rt0 vddp t0 1k
rt1 t1 0 1k
rt2 t2 0 1k
lvssc vsscp 0 {lvssc*bondwire}
* load step on top of the core: 2 mA with 1 ns edges
iload vcc 0 dc 0 pwl(0 0 20n 0 21n 2m 220n 2m 221n 0)
* buffer input as the collector's load
xbuf vddp 0 c vbuf vcas outp aco_buf
lout outp load {lout*bondwire}
rload load 0 50
* base on its wire and a DC-blocked 50 ohm
lbase resp line {lbase*bondwire}
cblk line term 4.7p
rterm term 0 50

.control
set num_threads=1
* operating point: Newton, with gmin 1 nS across each junction (default 1 pS; 1 nA per volt against
* microamperes), from the nodesets that aco/settle.py writes from a pseudo-transient pass (run as
* python3 -m aco.settle ldo_loop). No analysis runs on the pseudo-transient's own operating point:
* core_port's AC answer at tt differed there from Newton's by 68 ohm.
option gmin=1e-9
op
let vccv = v(vcc)
let gatev = v(xldo.g)
let ldoma = (i(vmldo) - i(vmcore))*1000
echo "vcc_v = $&vccv"
echo "gate_v = $&gatev"
echo "ldo_ma = $&ldoma"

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
wrdata loopgain.txt tdb tph
* gain margin where the phase first reaches -180 degrees
let f180 = -1
let gmdb = 1e9
meas ac f180 when tph=-180 cross=1
if f180 > 0
  meas ac gmdb find tdb at=f180
end
if gmdb < 1e8
  let gm = -gmdb
  echo "gain_margin_db = $&gm"
else
  echo "gain_margin_db = failed"
end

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
let hs = v(vcc)/v(vddp)
let hr = v(vref)/v(vddp)
let ps1m = 1e9
let psdc = 1e9
meas ac ps1m find ps at=1meg
meas ac psdc find ps at=1k
if ps1m < 1e8
  echo "psrr_1m_db = $&ps1m"
else
  echo "psrr_1m_db = failed"
end
if psdc < 1e8
  echo "psrr_dc_db = $&psdc"
else
  echo "psrr_dc_db = failed"
end

* run 4: reference to rail, so that the LDO's own share of the rejection is VCC less VREF's part
alter vsup acmag=0
alter vrinj acmag=1
ac dec 20 1k 100meg
let pown = db(ac3.hs - v(vcc)*ac3.hr)
let po1m = 1e9
meas ac po1m find pown at=1meg
if po1m < 1e8
  echo "psrr_ldo_1m_db = $&po1m"
else
  echo "psrr_ldo_1m_db = failed"
end

* run 5: load step, closed loop
alter vrinj acmag=0
tran 10p 400n
let dv = (v(vcc) - op1.vccv)*1000
let dip = 1e9
let pk = -1e9
let von = 1e9
let voff = 1e9
meas tran dip min dv from=20n to=80n
meas tran pk max dv from=220n to=280n
meas tran von avg dv from=190n to=219n
meas tran voff avg dv from=370n to=399n
* ringing: the excursion past the settled value after the first swing of each edge
let dip9 = dip*0.999
let pk9 = pk*0.999
let tdip = 1
let tpk = 1
meas tran tdip when dv=dip9 fall=1 from=20n to=80n
meas tran tpk when dv=pk9 rise=1 from=220n to=280n
let ron = 1e9
let roff = -1e9
if tdip < 1
  meas tran ron max dv from=$&tdip to=219n
end
if tpk < 1
  meas tran roff min dv from=$&tpk to=399n
end
* settling: the last time the rail leaves a 2 mV band about its loaded value
let eon = abs(dv - von)
let tset = 1e9
let efin = 1e9
meas tran tset when eon=2 cross=last from=20n to=219n
meas tran efin find eon at=219n
if dip < 1e8 & von < 1e8 & ron < 1e8 & roff > -1e8 & tset < 1e8
  let dipm = von - dip
  let pkm = pk - voff
  let ovm = max(ron - von, voff - roff)
  let tsn = (tset - 20e-9)*1e9
  if efin > 2
    let tsn = 199
  end
  echo "step_dip_mv = $&dipm"
  echo "step_peak_mv = $&pkm"
  echo "step_overshoot_mv = $&ovm"
  echo "step_settle_ns = $&tsn"
  echo "step_reg_mv = $&von"
else
  echo "step_dip_mv = failed"
  echo "step_peak_mv = failed"
  echo "step_overshoot_mv = failed"
  echo "step_settle_ns = failed"
  echo "step_reg_mv = failed"
end
.endc
.end
