A fall hold that lets go with the pull-down leaves the far end below the level
==============================================================================

Seen
----
The first fast-edge relief enabled the Miller hold from down_gate through a
1u/2u sense and a 2u/0.45u PMOS diode that a 16u/0.45u enable mirrored, behind
an 80u/1u limit on pbias, with nothing else on the diode's node. The far end
still passed the level after the fall by 1.44 / 2.36 / 1.82 mV at tt / ss_hot /
ff_hot, against 2.49 / 4.14 / 3.11 mV without the fall's hold, and the fall took
2.18 / 2.30 / 2.25 us (settle bench, schematic, while designing, with the rest
of the charge comparator unchanged).

Cause
-----
We recorded miller, stage1, down_gate and the hold's tail in a copy of the settle
deck. At tt the hold kept miller at 0.61 V through the edge, but it let go with
down_gate at 51.19 us, while the near end still stood 17.5 mV above the input
because the ladder was discharging through it. From there the first stage
sourced its current into miller and lifted it to 0.650 V at 51.62 us, against a
rest of 0.604 V, so M10 overdrove the column and the far end passed the level.

The replica's target is a smaller term. It sits at 0.591 V, between the rests
after the fall (0.604 V) and after the rise (0.580 V). A replica of 5u or 8u
instead of 7u moves the target by about 10 mV either way and moved the excursion
by at most 0.3 mV (1.57 / 2.65 / 1.98 mV and 1.39 / 2.25 / 1.76 mV).

Fix
---
The hold now lets go a few hundred ns after the pull-down. An 18u square of
cap_cmim (0.5 pF) on fall_hold holds the enable on while the diode recharges the
node, so the first stage's current goes into the hold until the near end is
within a few mV of the input. With the sense at 1u/4u the fall takes 2.34 /
2.29 / 2.48 / 2.24 / 2.41 us and the far end passes the level by 0.43 / 0.30 /
0.83 / 0.15 / 0.65 mV at tt / ss_cold / ss_hot / ff_cold / ff_hot (settle bench,
schematic). With 2 pF the hold stayed on until the far end had arrived, with no
excursion but a fall of 2.67 / 2.87 / 2.81 us at tt / ss_hot / ff_hot.
