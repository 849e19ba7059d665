AreaCoreOscillator settled oscillation: resonator started near final amplitude
.param detune=1
.include $ROOT/spice/aco_top.spice
.include $ROOT/benches/board.inc
.include $ROOT/benches/burst.inc
.csparam vddcs={vdd}
* the default solver: with KLU the operating point of the enabled macro does not converge
.options method=trap

vsup vsup 0 dc {vdd}
ven ven 0 dc {vdd}

.control
set num_threads=1
save v(load) v(loadn) v(vsup1) v(vsup) v(resp)
+ v(xdut.c) v(xdut.xcore.e) v(vsscp) v(xdut.vb)
+ v(xdut.xbuf.xc) v(xdut.xbuf.e) v(vssp)
+ v(xdut.xbias.cr) v(xdut.xbias.er) v(xdut.xbias.cc) v(xdut.xbias.ec) v(xdut.xbias.cr2) v(xdut.xbias.er2)
save @q.xdut.xcore.xq1.qnpn13g2[ib]
save @q.xdut.xcore.xq2.qnpn13g2[ib]
save @q.xdut.xcore.xq3.qnpn13g2[ib]
save @q.xdut.xcore.xq4.qnpn13g2[ib]
save @q.xdut.xcore.xq5.qnpn13g2[ib]
save @q.xdut.xcore.xq6.qnpn13g2[ib]
save @q.xdut.xcore.xq7.qnpn13g2[ib]
save @q.xdut.xcore.xq8.qnpn13g2[ib]
tran 1p 140n 90n 1p
let vout = v(load) - v(loadn)
let isup = (v(vsup) - v(vsup1))/0.1
let vce_core = v(xdut.c) - v(xdut.xcore.e)
let vce_kick = v(resp) - v(vsscp)
let vce_buf = v(xdut.xbuf.xc) - v(xdut.xbuf.e)
let vce_ref = v(xdut.xbias.cr) - v(xdut.xbias.er)
let vce_copy = v(xdut.xbias.cc) - v(xdut.xbias.ec)
let vce_refbuf = v(xdut.xbias.cr2) - v(xdut.xbias.er2)
let ib_core = @q.xdut.xcore.xq1.qnpn13g2[ib] + @q.xdut.xcore.xq2.qnpn13g2[ib] + @q.xdut.xcore.xq3.qnpn13g2[ib] + @q.xdut.xcore.xq4.qnpn13g2[ib] + @q.xdut.xcore.xq5.qnpn13g2[ib] + @q.xdut.xcore.xq6.qnpn13g2[ib] + @q.xdut.xcore.xq7.qnpn13g2[ib] + @q.xdut.xcore.xq8.qnpn13g2[ib]
wrdata osc.txt vout isup vce_core vce_kick vce_buf vce_ref vce_copy vce_refbuf ib_core
echo "fres_hz = $&fres" > meta.txt
echo "vdd_v = $&vddcs" >> meta.txt
.endc
.end
