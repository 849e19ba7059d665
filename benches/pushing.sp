AreaCoreOscillator supply pushing: the 3.3 V rail at 2.7, 3.0, 3.3 and 3.6 V in one run
.param detune=1 with_dr=1
.include $ROOT/spice/aco_top.spice
.include $ROOT/benches/board.inc
.include $ROOT/benches/burst.inc
xres line resonator
* the default solver: with KLU the operating point of the enabled macro does not converge
.options method=trap

vsup vsup 0 dc {vdd}
ven ven 0 dc {vdd}

.control
set num_threads=1
save v(load) v(loadn)
foreach rail 2.7 3.0 3.3 3.6
  alter vsup dc = $rail
  alter ven dc = $rail
  tran 1p 140n 90n 1p
  let vout = v(load) - v(loadn)
  wrdata pushing_$rail vout
  destroy all
end
echo "fres_hz = $&fres" > meta.txt
.endc
.end
