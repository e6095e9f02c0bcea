A hold cut off at a pull-up threshold winds miller down at the end of the rise
==============================================================================

Seen
----
Cutting the rise's hold off below a pull-up current cured the ramp into 100 pF
(the note "A Miller hold that follows the pull-up rings into 100 pF"), but the
rise grew at the slow corner. With a 4u/0.45u enable on up_gate and a 56u/0.5u
NMOS on the replica's gate bleeding about 6 uA from the hold's tail, the ramp
stayed below 1 mV, and the rise took 2.88 / 4.43 / 3.52 us at tt / ss_hot /
ff_hot with the far end 2.4 / 3.5 / 2.7 mV past the level (settle and ramp
benches, schematic, while designing). The bleed also ended the fall's delayed
release, and the fall's excursion went back to 1.6 / 2.6 / 2.0 mV.

Cause
-----
The proportional node tapers the pull-up over about a microsecond while the near
end closes the last 10 to 30 mV, and the first stage keeps sinking its current
from miller for as long as the error exceeds zero. A hold that stops when the
pull-up falls below a threshold leaves that current to wind miller down (0.58 to
0.525 V at ss_hot), M10 starves, and M9 carries the far end past the level.

Attempts
--------
1. A pbias unit charging the enable's node (0.05 to 0.2 pF), pulled down by a
   copy of the pull-up through an NMOS mirror, so the hold stayed on for a fixed
   time. At 0.05 pF the ramp into 100 pF relaxed between hold on and hold off,
   11.4 / 12.3 / 10.2 mV, because the pull-up's current on that ramp sat at the
   copy's threshold. Larger capacitors slowed both edges to 3.1 to 4.5 us.
2. The follower of the present circuit with 0.5 pF on rise_hold: 2.68 / 3.90 /
   2.66 us, far end 2.3 / 2.8 / 1.4 mV past the level.

Fix
---
rise_hold carries a 2u/0.45u PMOS diode and a 26u square of cap_cmim (1 pF), so
once the follower lets go the enable decays over about a microsecond and the
hold keeps miller while the error closes. The rise takes 2.78 / 2.97 / 3.13 /
2.65 / 2.75 us at tt / ss_cold / ss_hot / ff_cold / ff_hot with the far end
1.08 / 1.39 / 1.33 / 0.72 / 0.68 mV past the level (settle bench, schematic),
and at most 3.01 us over the nine crossings (fs_hot).
