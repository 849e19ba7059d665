AreaCoreOscillator model: the core driven at the line by a 6 GHz source, one amplitude a run
.include $ROOT/benches/core_cell.inc

* Thevenin drive through 100 ohm: more than the core's most negative resistance, so that the drive
* loop itself stays stable. Harmonics see 100 ohm here and 53 ohm on the resonator, but the base wires
* keep the line's harmonic currents near 0.01 mA in both. The 2 pF DC block leaves the base's DC to RB,
* as the resonator does, so the base self-biases under drive (13 mV lower at 3.4 mA, tt) within the
* first 10 ns. A 100 pF block held the base at its operating point and read the core's VCC pushing
* 3.34 MHz/V at tt against 2.52 from the transistors.
vdrive drive 0 dc 0 sin(0 {drive_v} {fres})
rdrive drive feed 100
cblock feed line 2p

.control
set num_threads=1
tran 1p 18n 12n 1p
wrdata drive.txt v(line) v(drive) v(feed)
.endc
.end
