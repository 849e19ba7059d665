AreaCoreOscillator model inputs from the core: small-signal one-port, its noise, and the resonator
.param detune=1 with_dr=1 noise=0
.include $ROOT/benches/core_cell.inc
.include $ROOT/benches/resonator.inc
.param tsrc=1 kb=1.380649e-23 tsn=20p tns=5p
.param iburst=0 tburst=0 tb0=0
.csparam fres={fres}

* port at the line, and the resonator on its own copy of the line
iport 0 line dc 0 ac 1
xres rline resonator
iportr 0 rline dc 0 ac 1
* the copy floats at DC behind its DC block, as in core_port

.control
set num_threads=1
option gmin=1e-9
op
let icore_ma = 1e3*i(lvssc)
echo "icore_ma = $&icore_ma" > core.txt
echo "fres_hz = $&fres" > meta.txt

* one-ports near the resonance: the device, and the resonator within +-0.5%
ac lin 201 5.97g 6.03g
wrdata port.txt v(line) v(rline)

* the core's low-frequency noise referred to its bias line, as a voltage on VB
noise v(xcore.e) vvb dec 20 1k 100meg
setplot noise1
wrdata noise_core.txt inoise_spectrum

* the device's open-circuit noise voltage at the line near the resonance
noise v(line) iport lin 21 5.99g 6.01g
setplot noise3
wrdata noise_port.txt onoise_spectrum
.endc
.end
