A weaker gate diode speeds the upper fall but the pull-down relays
==================================================================

Seen
----
Toward the stretch row's 2.5 us, we made the diode on down_gate weaker (0.5u/16u
instead of 0.5u/10u), so the pull-down keeps more current as the error closes.
The fall took 2.72 / 2.93 / 2.78 us at tt / ss_hot / ff_hot, against 2.90 / 3.07
/ 2.94 us, but the falling ramp into 680 pF rippled 9.7 / 9.9 / 13.1 / 10.8 mV
at tt / ss_hot / ff_hot / ff_cold against 2.6 mV (settle and ramp benches,
schematic, while designing).

Cause
-----
The diode sets the gain from the copy's excess to the pull-down's current. With
less of it the falling ramp into 680 pF, where the pull-down conducts for the
whole slope, becomes the relay oscillation of the failure note "An integrating
pull-down gate oscillates into a lumped load".

Fix
---
Not taken. The best fall that keeps every row is 2.90 us at tt (settle bench,
schematic), and ``settling_fall_fast`` stays open.
