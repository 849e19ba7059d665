* Resonator started near its final amplitude: a 6 GHz current burst across the DR once the
* macro has come up from its ramped supply (rail up within 30 ns of EN at 30 ns), ending on a
* whole number of periods.
.param tb0=60n tburst={30/fres} iburst=30m
