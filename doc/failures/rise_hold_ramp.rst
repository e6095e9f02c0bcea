A Miller hold that follows the pull-up rings into 100 pF
========================================================

Seen
----
With the 0.5u/10u diode on up_gate and the hold enabled by a 10u/0.45u PMOS on
up_gate behind the 80u/1u pbias limit, as the upper discharge comparator does
it, the ramp into 100 pF lumped rippled 9.1 / 14.0 / 14.2 mV at tt / ss_hot /
ff_hot with a 14u pull-up and 11.6 / 16.9 / 18.5 mV with 20u (ramp bench,
schematic, while designing). 680 pF and the column stayed below 2.6 mV. A 2u
enable with the 20u pull-up was worse (11 / 15 / 23 mV).

Cause
-----
On the 0.26 V/us ramp into 100 pF the pull-up carries only 15 to 20 uA, and an
enable in proportion to it still gives the hold a few uA, enough to take Cc's
1.3 uA from the first stage. The error then sits at the trip, M10 stops sinking
against the pull-up, and the loop through the copy, up_gate, the pull-up and the
load is on its own. Above up_gate's pole (the diode's conductance at a few tens
of nA over the node's capacitance) that loop is two integrators. An AC run at the
ramp's operating point (26 uA drawn from out, 1.3 uA into miller, loop broken at
inn) gave 3.5 deg at 3.2 MHz at tt. With the enable nearly off (0.3u/2u) the
first stage carries Cc's current, M10 sinks about 60 uA against a 68 uA pull-up,
and the ramp ripples 0.37 mV at tt, but then nothing holds miller at the end of
the rise, and with the 20u pull-up the far end passes the level by 7.3 / 8.3 /
7.1 mV (rise 3.93 / 4.50 / 3.78 us).

Attempts
--------
Each is a change to the circuit above, settle and ramp benches at tt / ss_hot /
ff_hot, schematic, while designing:

1. A 2u/10u gate diode with a 20u pull-up (a quarter of the gain into the
   pull-up): the ramp ripples 1.5 / 2.6 / 1.4 mV and the rise takes 4.32 /
   4.58 / 4.10 us. A 1.5u/10u diode gave 1.7 / 2.6 / 3.0 mV and 3.88 / 4.10 /
   3.71 us.
2. 0.3 to 1 pF from out to up_gate: 100 pF tracks within 0.7 mV, but 680 pF
   rings 9.4 / 16.7 / 12.4 mV at 0.3 pF and more above.
3. 0.2 to 0.4 pF from up_gate to vdd: the same, 680 pF rings 7.2 / 11.2 /
   10.7 mV at 0.2 pF.

Fix
---
The rise enable's gate is rise_hold, which a 2u/0.45u PMOS follower on up_gate
(own well, bulk on its source) pulls to a threshold above up_gate. The hold then
engages only while the pull-up's Vsg exceeds about two PMOS thresholds, a few
hundred uA, which a ramp into 100 pF never asks for, and M10 damps that loop as
it did before the relief. The note "A hold cut off at a pull-up threshold winds
miller down at the end of the rise" gives the release. The ramp ripples at most
1.06 mV over the five corners (``ramp_tracking``, schematic).
