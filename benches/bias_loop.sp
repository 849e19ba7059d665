AreaCoreOscillator beta-helper loop gain, broken between VB and the mirror's bases (Middlebrook)
.include $ROOT/benches/wires.inc

* The loop is measured in the time domain: the operating point of the whole chain does not
* converge reliably (HBT self-heating drives the Newton iterations to NaN), while a transient
* from a ramped supply always does. Eleven tones, 2 to 244 MHz, are injected at once into a settled
* circuit and read by a Hann-windowed DFT over 1 us, a whole number of periods of each tone and at
* least two 1 MHz bins apart, so that no tone leaks into another (at slow_hot the loop gain was 0.65
* at 4 MHz, the lowest tone of a 0.5 us window, and no crossing was found). Four copies of the
* chain share one run: voltage and current injection, each at 0.5 pF and 2 pF on the IREF pin.
.param av=2m ai=0.5u t0=450n
.csparam ai={ai}
.func tones(t) {(t>t0)*(sin(2*pi*2e6*t)+sin(2*pi*4e6*t)+sin(2*pi*10e6*t)+sin(2*pi*16e6*t)+sin(2*pi*24e6*t)+sin(2*pi*34e6*t)+sin(2*pi*50e6*t)+sin(2*pi*74e6*t)+sin(2*pi*110e6*t)+sin(2*pi*164e6*t)+sin(2*pi*244e6*t))}

* CHAIN AS IN ACO_TOP, WITH THE BOARD'S SUPPLY AND REFERENCE
* The base sees its wire, the DC block and 50 ohm: at these frequencies the line is short.
.subckt chain vb vbs cpin=0.5p kv=1 ki=0
vsup vs 0 pwl(0 0 50n {vdd})
rsup vs vs1 0.1
lvdd vs1 vddp {lvdd*bondwire}
lvss vssp 0 {lvss*bondwire}
lvssc vsscp 0 {lvssc*bondwire}
ven ens 0 pwl(0 0 100n 0 101.3n {vdd})
ren ens en 50
cen en 0 0.5p
biref 0 iref i = 100u*min(1, max(0, (v(vs)-v(iref))/0.2))
riref iref 0 1meg
ciref iref 0 1p
cp iref vssp {cpin}

* injection: vinj in series from VB to the bases, iinj into the bases, vmeas reads the return current
binj n1 vb v = {kv*av}*tones(time)
vmeas vbs n1 0
biinj vssp vbs i = {ki*ai}*tones(time)

xbias vddp vssp en iref vb vbuf vcas vref ibl vbs aco_bias
xldo vddp vssp en vref ibl vcc vcc aco_ldo
xcore res c vcc vb vsscp t0 t1 t2 aco_core
* trim code 1 strapped
rt0 vddp t0 1k
rt1 t1 0 1k
rt2 t2 0 1k
xbuf vddp vssp c vbuf vcas out aco_buf
xcpres res vsscp cparasitic C=50f
xcpout out vssp cparasitic C=50f
xcpvcc vcc vsscp cparasitic C=100f
lout out load {lout*bondwire}
rload load 0 50
lbase res line {lbase*bondwire}
cblk line term 4.7p
rterm term 0 50
.ends chain

xv05 vbv05 vbsv05 chain cpin=0.5p kv=1 ki=0
xi05 vbi05 vbsi05 chain cpin=0.5p kv=0 ki=1
xv2 vbv2 vbsv2 chain cpin=2p kv=1 ki=0
xi2 vbi2 vbsi2 chain cpin=2p kv=0 ki=1
.save v(vbv05) v(vbsv05) v(vbv2) v(vbsv2) i(v.xi05.vmeas) i(v.xi2.vmeas)

.control
set num_threads=1
compose fr values 2e6 4e6 10e6 16e6 24e6 34e6 50e6 74e6 110e6 164e6 244e6
let nf = length(fr)
tran 0.2n 1.6u 0.6u
linearize v(vbv05) v(vbsv05) v(vbv2) v(vbsv2) i(v.xi05.vmeas) i(v.xi2.vmeas)
let hw = 1 - cos(2*pi*(time - 0.6u)/1u)

* DFT of each tone: Tv = -V(vb)/V(vbs), Ti = Iy/Ix with Ix = Iinj - Iy
let tv05 = vector(nf) + j(vector(nf))
let ti05 = tv05
let tv2 = tv05
let ti2 = tv05
let iinj = -0.5*ai*j(1)
let k = 0
while k < nf
  let cw = hw*cos(2*pi*fr[k]*time)
  let sw = hw*sin(2*pi*fr[k]*time)
  let y = mean(v(vbv05)*cw) - j(mean(v(vbv05)*sw))
  let x = mean(v(vbsv05)*cw) - j(mean(v(vbsv05)*sw))
  let tv05[k] = -y/x
  let y = mean(v(vbv2)*cw) - j(mean(v(vbv2)*sw))
  let x = mean(v(vbsv2)*cw) - j(mean(v(vbsv2)*sw))
  let tv2[k] = -y/x
  let y = mean(i(v.xi05.vmeas)*cw) - j(mean(i(v.xi05.vmeas)*sw))
  let ti05[k] = y/(iinj - y)
  let y = mean(i(v.xi2.vmeas)*cw) - j(mean(i(v.xi2.vmeas)*sw))
  let ti2[k] = y/(iinj - y)
  let k = k + 1
end
let t05 = (tv05*ti05 - 1)/(tv05 + ti05 + 2)
let t2 = (tv2*ti2 - 1)/(tv2 + ti2 + 2)

* worst margin over every crossing of |T| = 1, interpolated in log frequency
* a missing crossing leaves the sentinels, which print as failures
let pm05 = 1e9
let pm2 = 1e9
let ugf = -1
let mg = mag(t05)
let ph = 180/pi*cph(t05)
let k = 0
while k < nf - 1
  if (mg[k] - 1)*(mg[k+1] - 1) <= 0
    let a = ln(mg[k])/(ln(mg[k]) - ln(mg[k+1]))
    let pmk = 180 + ph[k] + a*(ph[k+1] - ph[k])
    if pmk < pm05
      let pm05 = pmk
    end
    let ugf = fr[k]*exp(a*ln(fr[k+1]/fr[k]))
  end
  let k = k + 1
end
let mg = mag(t2)
let ph = 180/pi*cph(t2)
let k = 0
while k < nf - 1
  if (mg[k] - 1)*(mg[k+1] - 1) <= 0
    let a = ln(mg[k])/(ln(mg[k]) - ln(mg[k+1]))
    let pmk = 180 + ph[k] + a*(ph[k+1] - ph[k])
    if pmk < pm2
      let pm2 = pmk
    end
  end
  let k = k + 1
end
if mag(t05[0]) < 1
  let pm05 = 1e9
end
if mag(t2[0]) < 1
  let pm2 = 1e9
end
print mag(t05) ph(t05) mag(t2) ph(t2)

if pm05 < 1e8
  echo "pm_05p_deg = $&pm05"
else
  echo "pm_05p_deg = failed"
end
if pm2 < 1e8
  echo "pm_2p_deg = $&pm2"
else
  echo "pm_2p_deg = failed"
end
if pm05 < 1e8 & pm2 < 1e8
  let pmw = pm05
  if pm2 < pm05
    let pmw = pm2
  end
  echo "pm_deg = $&pmw"
else
  echo "pm_deg = failed"
end
if ugf > 0
  let ugfm = ugf/1e6
  echo "ugf_mhz = $&ugfm"
else
  echo "ugf_mhz = failed"
end
.endc
.end
