* Bond wires of the package, each scaled by the corner parameter bondwire (tolerance +-20%).
* The base has two wires in parallel: the shortest, so that its tolerance moves the device
* reactance least; the printed series line on the board carries the rest of the inductance.
.param lbase=0.6n lout=1n lvdd=1n lvss=0.3n lvssc=0.1n

* APPLICATION VALUES (board, not toleranced by bondwire)
* lprint: printed series line between the base wires and th1, a short high-impedance trace
* th1_deg: electrical length of th1 at 6 GHz, beyond the quarter wave it rotates the loop phase
* Chosen on the drawn core (core_port at its four corners, trim code searched): 1.45 nH and
* 137.5 degrees give the largest worst-corner start gain with every R_dev at an X_dev crossing
* above -42 ohm; 1.85 nH and 87.5 degrees, chosen on the schematic core, left fast_cold with no
* code of positive start gain (doc/failures.md, "Core window on the drawn core").
.param lprint=1.45n th1_deg=137.5
