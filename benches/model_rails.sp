AreaCoreOscillator model inputs from the whole macro: operating point, rejection and noise of the rails
.param detune=1 with_dr=0 noise=0
.include $ROOT/spice/aco_top.spice
.include $ROOT/benches/board.inc
* the resonator taken off its line, as in no_resonator: the pseudo-transient of the settling pass
* must not start an oscillation
xres line resonator

vsup vsup 0 dc {vdd} ac 1
ven ven 0 dc {vdd}

.control
set num_threads=1
option gmin=1e-9
op
let vcc_v = v(xdut.vcc)
let vb_v = v(xdut.vb)
let vbuf_v = v(xdut.vbuf)
let vcas_v = v(xdut.vcas)
let vdd_v = v(vsup)
let icore_ma = 1e3*i(lvssc)
echo "vcc_v = $&vcc_v" > rails.txt
echo "vb_v = $&vb_v" >> rails.txt
echo "vbuf_v = $&vbuf_v" >> rails.txt
echo "vcas_v = $&vcas_v" >> rails.txt
echo "vdd_v = $&vdd_v" >> rails.txt
echo "icore_ma = $&icore_ma" >> rails.txt

* from the 3.3 V rail to the core's rail and bias lines, each against the chip's VSS
ac dec 20 1k 100meg
wrdata rails_ac.txt v(xdut.vcc)-v(vssp) v(xdut.vb)-v(vssp) v(xdut.vbuf)-v(vssp) v(xdut.vcas)-v(vssp) v(vddp)-v(vssp)

* own noise of the rail and of the bias line, every source of the macro
noise v(xdut.vcc,vssp) vsup dec 20 1k 100meg
setplot noise1
wrdata noise_vcc.txt onoise_spectrum
noise v(xdut.vb,vssp) vsup dec 20 1k 100meg
setplot noise3
wrdata noise_vb.txt onoise_spectrum
.endc
.end
