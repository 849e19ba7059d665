* Bond wires of the package, each scaled by the corner parameter bondwire (tolerance +-20%).
* The base has two short wires in parallel, 0.35 nH together: the wire's tolerance moves the
* device reactance least; the printed series line on the board carries the rest of the inductance.
.param lbase=0.35n lout=1n lvdd=1n lvss=0.3n lvssc=0.1n

* APPLICATION VALUES (board, not toleranced by bondwire)
* lprint: printed series line between the base wires and th1, a short high-impedance trace
* th1_deg: electrical length of th1 at 6 GHz, beyond the quarter wave it rotates the loop phase
* Chosen on the describing function (the model bench's trim search at four corners and eight codes):
* the device line turns by at most 20 degrees from small signal to the balance, the balance lies
* within 10 degrees of the resonance, G_eff >= 2.5, and R_dev at X_dev = 0 stays above -42 ohm.
.param lprint=0.9n th1_deg=85
