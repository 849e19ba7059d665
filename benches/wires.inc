* Bond wires of the package, each scaled by the corner parameter bondwire (tolerance +-20%).
* The base wire also tunes out the core's capacitive reactance at 6 GHz.
.param lbase=1.75n lout=1n lvdd=1n lvss=0.3n lvssc=0.1n
