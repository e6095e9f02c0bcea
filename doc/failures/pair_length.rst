Short input pair gives 3 mV of systematic offset
================================================

Seen
----
With the pair at 80u/0.5u the offset bench gave -3.7 mV at 0.2 V and
-3.1 mV at 0.85 V (schematic, tt, an early draft of the offset bench), over
the specification's 2 mV.

Cause
-----
At rest stage1 sits at M10's gate voltage (about 0.6 V) while the mirror
node sits at the diode's (about 0.96 V). The two pair devices therefore see
Vsd values 0.37 V apart, and at 0.5 um their output conductance turns that
into a branch current error of several percent of I/2.

Fix
---
The pair became 128u/0.8u (102 um2 a device, ng 16). The offset bench of
``signoff run`` now gives at most 1.74 mV over the range and the five
corners (ff_hot is the worst), schematic. The margin is thin, and a lower
mirror voltage or a longer pair are the next steps if it shrinks.
