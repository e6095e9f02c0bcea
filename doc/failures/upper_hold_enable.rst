A small hold enable lets go before the fall has settled
=======================================================

Seen
----
With Menable at 1u/1u and a tail of 30 units, the upper fall took 3.72 us at
tt and 4.33 us at ss_hot (settle bench, schematic, while designing). The far
end undershot by 2.9 mV at tt, and miller had drifted about 50 mV above its
rest value by the time the pull-down let go.

Cause
-----
down_gate is proportional, so it falls as the error closes, and a small enable
turns the hold off while Cc still carries the end of the edge. Stage1 is then
left above rest, M10p sources less than M9n sinks, and the output undershoots.
The settling time jumps by about 1 us once the far end's undershoot passes the
2.6 mV band, so the figure moves in steps, not smoothly.

Fix
---
Menable is 14u/1u, in series with the 60u/1u limit on nbias that keeps the
hold's tail bounded at the fast corners. With the tail at 40 units and 170 ohm
under the pull-down (the failure note "The upper rise overshoots while stage1 slews back") the fall takes 2.85 us at tt and
3.91 us at ss_hot (settle bench, schematic, while designing), and the sign-off
run named in the README holds it at every corner.

With the 30-unit tail a 6u enable gave 2.96 us at tt but 4.23 us at ss_hot,
8u 2.99 and 4.12 us, and 10u 3.02 and 3.22 us. A replica (Mrest) of 4u or 5u
moved the tt fall to 3.14 to 3.49 us, and 8u or 9u moved ss_hot back over the
step. A larger enable costs ramp tracking into 680 pF: with 125 ohm under the
pull-down, 12u and 14u enables rippled 2.6 to 2.9 mV at ss_hot, ff_cold and
ff_hot, which the 170 ohm brought back to at most 2.34 mV.
