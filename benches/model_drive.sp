AreaCoreOscillator model: the core driven at the line by a 6 GHz source, one amplitude a run
.include $ROOT/benches/core_cell.inc

* Thevenin drive through 100 ohm: more than the core's most negative resistance, so that the drive
* loop itself stays stable; harmonics see about the resistance that the line shows them. The DC block
* starts charged from the operating point and keeps the base's bias (0.27 ohm at 6 GHz).
vdrive drive 0 dc 0 sin(0 {drive_v} {fres})
rdrive drive feed 100
cblock feed line 100p

.control
set num_threads=1
tran 1p 12n 6n 1p
wrdata drive.txt v(line) v(drive) v(feed)
.endc
.end
