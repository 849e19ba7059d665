AreaCoreOscillator model: the core's one-port at the line from 1 to 20 GHz, for the trim search
.include $ROOT/benches/core_cell.inc
.csparam fres={fres}
iport 0 line dc 0 ac 1

.control
set num_threads=1
option gmin=1e-9
op
ac lin 1901 1g 20g
wrdata port.txt v(line)
echo "fres_hz = $&fres" > meta.txt
.endc
.end
