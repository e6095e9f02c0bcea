A hold enabled by the pull-up holds a rising ramp on the pull-up
================================================================

Seen
----
With the Miller hold enabled from up_gate through a plain sense and diode, the
rising ramp into 680 pF lumped rippled 2.90 / 5.10 / 4.22 mV at tt / ss_hot /
ff_hot, and the column 5.33 mV at ss_hot, against 0.20 to 0.29 mV before
(``ramp_tracking``, ramp bench, schematic, while designing).

Cause
-----
The ramp sits 12 to 16 mV past the input, close to the pull-up's 20 mV trip, and
the turn of the triangle trips the pull-up for about a microsecond. Once the
hold is on it keeps miller at rest, so the first stage can no longer move miller
to where M10p carries the ramp. The error then stays at the trip with the
pull-up carrying 80 to 100 uA (up_gate at 1.4 to 2.3 V) for the rest of the
ramp, and it drifts with the pull-up's operating point.

Attempts
--------
Ramp and settle benches, tt / ss_hot / ff_hot, schematic, while designing:

1. Charge comparator reference of 9 units (10% dead band), so the pull-up and
   the hold let go nearer the level. The rise's far end came to 0.42 / 0.63 /
   0.43 mV, but the integrating up_gate relay-oscillated on the rising ramp,
   10.6 / 17.6 / 13.6 mV with the hold and 113 mV (tt) and 142 mV (ss_hot)
   into 100 pF without it.
2. A 0.5u/10u PMOS diode on up_gate, so the pull-up and the hold follow the
   error proportionally. With 8 units the far end passed the level by 1.86 /
   2.94 / 1.98 mV; with 9 units by 0.96 / 1.50 / 1.01 mV, and the rising ramp
   into the column rippled 2.67 / 3.76 / 4.47 mV.

Fix
---
The enable is set only while up_gate is below 0.74 to 0.81 V over the five
corners (a ratioed pair on up_gate, DC sweep of the pair alone), which a
full-scale rise reaches (0.36 to 0.51 V) and the ramp does not (1.7 V or more).
Once set, the pull-up's sense current reaches the enable through a switch on the
hold's own mirror node, so the hold keeps itself on while the pull-up conducts.
A pull-up that did not set it finds the switch open, except at the turn of a
falling ramp, where the fall's hold is still letting go: there the sense node
reached 0.42 V (ff_hot), far below the enable's threshold. The rising ramp now
ripples 0.19 to 0.28 mV into the column and 100 pF and at most 0.96 mV into
680 pF (ff_hot), and the row's worst is the falling ramp into 680 pF, 2.06 mV
at ff_hot (ramp bench, schematic).
