An integrating pull-down gate oscillates into a lumped load
===========================================================

Seen
----
In the upper channel's first cut, down_gate was the lower channel's mirror: the
PMOS copy against the NMOS reference, with nothing else on the node. On the ramp
bench into 680 pF lumped at the output, the falling ramp settled into a relay
oscillation of out - in of about 100 mV peak-to-peak (schematic, tt, while
designing). A Miller capacitor from out to down_gate would have needed tens of
pF to damp it.

Cause
-----
The node integrates the difference between the copy and the reference, and a
lumped load integrates the driver's current, so the loop holds two integrators
and no zero. Into the column the first 100 ohm adds the zero that damps it.

Fix
---
An NMOS diode of 0.5u/10u on down_gate takes the copy's excess, so the pull-down
(40u/1.2u over 170 ohm) carries a current proportional to it. The ramp bench
now gives at most 2.34 mV peak-to-peak over the five corners, against 2.6 mV
(``ramp_tracking``, schematic, the sign-off run named in the README). The
lower channel keeps the integrating node and its miss is listed in
signoff/pending.
