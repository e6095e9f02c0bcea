The upper channel's fall undershoots the band at the slow hot crossing
======================================================================

Seen
----
With the upper channel's 30-unit tail and 10u/1u hold enable, the crossing run
gave a full-scale fall of 4.13 us at ss, 3.0 V, 85 C with bcs passives,
against the design's budget of 4.0 us (settling_fall_aim). The specification's
5 us held. Every other crossing fell in 2.90 to 3.18 us (``make crossings``,
schematic).

Cause
-----
The pull-down's current falls below 10 uA at 52.18 us, 2.2 us after the DAC
edge, with the near end still 8.9 mV and the far end 18.7 mV above the new
level. The linear loop closes the rest by starving M10p. Miller rises 38 mV
above its rest value and M10p's current falls from 18.6 to 8.8 uA, so M9n's
surplus keeps discharging the column. The far end lags the near end through
the ladder and passes the level by 2.74 mV at 53.98 us, just outside the
2.6 mV band, and comes back inside it only at 54.13 us. At ss, 3.0 V, -20 C
with bcs passives the same undershoot was 1.82 mV, inside the band, and the
fall took 2.96 us (settle bench of the crossing run, rerun with these nets
written out, schematic). It is the step described in the failure note "A
small hold enable lets go before the fall has settled".

Fix
---
The 40-unit tail, the 14u/1u enable and the 170 ohm under the pull-down (the
failure notes "The upper rise overshoots while stage1 slews back" and "A small
hold enable lets go before the fall has settled") bring this crossing to
3.90 us and sf at 85 C to 3.83 us (``make crossings``, schematic). The
undershoot is not gone. It is 2.88 mV at 53.70 us and re-enters the band at
53.90 us, so the fall keeps only 0.1 us of the budget at this crossing and a
small change can move it by the whole step again.

Later
-----
The discharge trip was moved nearer zero (copy 7.65u/4u against 11 units, dI
about 8%), so the hold lets go close to the level, and the rise got a hold of
its own. This crossing's fall now takes 3.03 us (``make crossings``,
schematic).
