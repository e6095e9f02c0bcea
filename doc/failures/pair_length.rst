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
The pair became 128u/0.8u, which left 1.74 mV at ff_hot in the offset bench
of ``signoff run`` (schematic), too little margin. It is now 160u/1u
(160 um2 a device, ng 16). The offset bench of ``signoff run`` gives
at most 1.18 mV (ff_hot) over the range and the five corners, and the mismatch sigma at
tt fell to 0.80 mV (schematic). The settle bench did not move.
