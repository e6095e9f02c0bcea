Model rise a microsecond slow at the hot corners
================================================

Seen
----
The first model took each driver's current from its DC table against the
error, through a first-order lag of the measured delay over ln 2. Against the
transistors' settle deck on the extracted core (model bench, signoff sim at
each corner) it agreed within 1.3% at tt, ss_cold and ff_cold, but its rise was
4.20 us against 3.19 us at ss_hot (31.8%) and 3.15 us against 2.53 us at
ff_hot (24.4%).

Cause
-----
In the transistors the comparator node is an integrator. Its net current is a
copy of the inn branch against the reference, so near the trip it is small and
the node, and with it the pull-up, lets go slowly while the near end is a few
mV below the input. A lag on the DC table drops the pull-up as soon as the
error falls through the trip, and the end of the rise is then left to M9's
19 uA. The hot corners have the widest dead band (up_trip 8.9 mV at ss_hot), so
there the difference is largest.

Fix
---
Each comparator node is a model state that moves at a rate proportional to
k(I/2)(tanh(gm1 e / I) - tanh(gm1 e_trip / I)) and stops at its rails, with the
driver conducting over the last part of its travel. The rate and the dead part
of the travel come from the delay step of the block sweep, which now also
records the time to 10% of the driver's final current (drivers.up_start and
drivers.down_start). The Miller hold follows the pull-up's share of its full
current. The rise then agrees within 1.22% at every corner.
