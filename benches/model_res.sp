AreaCoreOscillator model input: the resonator on its line, as the core sees it at the line
.param detune=1 with_dr=1 noise=0
.include $ROOT/benches/wires.inc
.include $ROOT/benches/resonator.inc
.param fres=6e9 tsrc=1 kb=1.380649e-23 tsn=20p tns=5p tquiet=0
* the line's DC path: the termination is DC-blocked, and the resonator alone has nothing else
xres line resonator
iport 0 line dc 0 ac 1
rdc line 0 1g

.control
set num_threads=1
op
* the same frequencies as model_core's one-port
ac lin 201 5.97g 6.03g
wrdata port.txt v(line)
.endc
.end
