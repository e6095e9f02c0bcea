A stronger fall hold ripples the falling ramp
=============================================

Seen
----
The upper fall kept only 0.1 us of its 4.0 us aim at ss, 3.0 V, 85 C with bcs
passives (the failure note "The upper channel's fall undershoots the band at the
slow hot crossing"). Making the fall's hold let go later by a wider enable on
down_gate cut the undershoot but moved other rows (settle and ramp benches,
schematic, while designing):

1. Enable 60u/1u: the far end's undershoot fell to 1.14 / 1.65 / 1.24 mV at tt
   / ss_hot / ff_hot, but the tt fall grew to 3.03 us against the 3.0 us aim and
   the falling ramp into 680 pF rippled 3.27 / 3.35 / 3.84 mV.
2. Enable 22u/1u and 30u/1u: the falling ramp rippled 2.62 and 2.81 mV at
   ff_hot. With 30u the slow hot crossing fell in 3.09 us with 2.37 mV of
   undershoot.
3. A stronger replica (Mrest 6u/0.5u and 5u/0.5u) with the 14u/1u enable: at
   6u the crossing kept 2.54 mV of undershoot, at 5u the tt fall took 3.01 us.

Cause
-----
The pull-down and the hold share down_gate, which decays with the error, and the
hold fades from 30 uA to nothing while the near end is still 18 to 7 mV above
the input. The first stage then winds miller 30 mV above rest before the near
end arrives. A stiffer hold also stays on through the falling ramp, where the
pull-down conducts in proportion to the error, and there it slows the decay of
the ringing after the turn of the triangle.

Fix
---
The discharge comparator's copy is 7.65u/4u (k = 0.51) against a reference of
11 units (2.75 uA), so dI is 8% of kI/2 and the pull-down and the hold stay on
until the error is about 8 mV. Its trip is 7.88 mV at tt with a sigma of 1.44 mV
over 40 samples, 5.5 sigma (trips bench, schematic), and the comparator draws
0.18 uA less at rest. The slow hot crossing now falls in 3.03 us with 1.94 mV of
undershoot, tt in 2.90 us, and the falling ramp into 680 pF ripples at most
2.06 mV (ff_hot) (settle and ramp benches, schematic).

A copy of 8.4u/4u against the old 12 units gave a trip of 7.25 mV with a sigma
of 1.26 mV (5.8 sigma), the crossing's fall in 2.98 us with 1.78 mV of
undershoot and the tt fall in 2.85 us, but it raised the rest current by
0.07 uA. A copy of 7.7u/4u against 11 units put the trip at 7.12 mV with a sigma
of 1.44 mV, 4.96 sigma, below the five sigma that the narrow trip keeps.
