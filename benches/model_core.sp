AreaCoreOscillator model inputs from the core: small-signal one-port at the line and its noise
.include $ROOT/benches/core_cell.inc
.csparam fres={fres}

* port at the line; the resonator is model_res's, in a deck of its own: a copy here floated at DC
* behind its DC block, and at slow_hot no operating point was found (doc/failures.md, Model)
iport 0 line dc 0 ac 1

.control
set num_threads=1
option gmin=1e-9
op
let icore_ma = 1e3*i(lvssc)
echo "icore_ma = $&icore_ma" > core.txt
echo "fres_hz = $&fres" > meta.txt

* the device's one-port near the resonance, within +-0.5%
ac lin 201 5.97g 6.03g
wrdata port.txt v(line)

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
