* Resonator started near its final amplitude: a 6 GHz current burst across the DR while
* the macro is already biased, ending on a whole number of periods.
.param tburst={30/fres} iburst=30m
