* Resonator started near its final amplitude: a 6 GHz current burst across the DR once the
* macro has come up from its ramped supply (rail up within 30 ns of EN at 30 ns), ending on a
* whole number of periods.
.param tb0=60n tburst={30/fres} iburst=30m
* 3.3 V rail ramped over 10 ns, EN 20 ns later with a 100 ps edge, as in the start-up bench: no
* operating point of the enabled macro is solved (Newton stalls at the fast corners, and an AC or
* transient run after a pseudo-transient operating point was not trusted, doc/failures.md)
