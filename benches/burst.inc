* Resonator started near its final amplitude: a 6 GHz current burst across the DR while
* the macro is already biased, ending on a whole number of periods.
.param tburst={30/fres} iburst=30m
bburst dr2 dr1 i = (time < tburst) ? iburst*sin(2*3.141592653589793*fres*time) : 0
