* Bond wires of the package, each scaled by the corner parameter bondwire (tolerance +-20%).
* The base has two short wires in parallel, 0.35 nH together: the wire's tolerance moves the
* device reactance least; the printed series line on the board carries the rest of the inductance.
.param lbase=0.35n lout=1n lvdd=1n lvss=0.3n lvssc=0.1n

* APPLICATION VALUES (board, not toleranced by bondwire)
* lprint: printed series line between the base wires and th1, a short high-impedance trace
* th1_deg: electrical length of th1 at 6 GHz, beyond the quarter wave it rotates the loop phase
* Chosen on the drawn core (core_port at its four corners, every trim code): 1.45 nH and 135
* degrees give the largest worst-corner start gain, G_eff 2.64, 2.47, 2.15 and 2.09 at tt, slow_cold,
* slow_hot and fast_cold. The settled frequency is 1100 to 2600 ppm low at every corner: at full
* amplitude the loop phase lags the small-signal phase, and th1 short enough to centre it leaves
* fast_cold without start gain (doc/failures.md, "Core window on the drawn core").
.param lprint=1.45n th1_deg=135
