AreaCoreOscillator supply pushing: the 3.3 V rail at 2.7, 3.0, 3.3 and 3.6 V in one run
.param detune=1 with_dr=1 noise=0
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
* operating point: Newton, then a 300 ns pseudo-transient with the sources ramped over 100 ns
* (optran), with gmin 1 nS across each junction (default 1 pS). At the default gmin, or with the
* pseudo-transient alone, the fast crossings stopped with NaN in every node voltage; gmin and source
* stepping ran past the time limit at fast_cold. 1 nA per volt against microamperes.
option gmin=1e-9
optran 1 0 0 100p 300n 100n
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
