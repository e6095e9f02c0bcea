Drivers ring with the ladder once M10 stops fighting
====================================================

Seen
----
With the Miller hold in place the pull-up (14u/0.45u, 2.5 mA at ff_hot) and the
ladder formed a relaxation loop. The near end swung about 0.15 V around the
input at about 7 MHz and the pull-down fired 55 to 73 pC on a full-scale rise
at ff_hot and ff_cold. A 0.27 V fall at ff_hot undershot by 150 mV and fired
the pull-up (settle bench and a 0.27 V fall step, schematic, while designing).
A Miller capacitor of 100 to 400 fF from out to up_gate made it worse.

Cause
-----
The near end is the first ladder node plus the driver current times 100 ohm.
The comparator node integrates the branch current error, so the loop has an
integrator with a gain of k gm1/2 times the driver's transconductance times
100 ohm over the node capacitance, about 20 MHz at ff, above the mirror pole.
M10 had damped it by fighting the pull-up.

Fix
---
Each driver has an rppd in its source: 500 ohm (4u by 7.5u) under the
pull-up and 1 kohm (4u by 15u) under the pull-down, which is also cut to
2u/0.45u. The driver's transconductance is then close to 1/R, the loop crosses
near 5 MHz, and the peak currents spread less over the corners.
