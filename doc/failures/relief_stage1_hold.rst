Holding stage1 instead of miller leaves the drivers undamped
============================================================

Seen
----
With the hold's output and input on stage1, stage1's peak after the trip fell
to 84 mV at tt, but at ff_hot the near end rang by about 0.15 V around the
input for 1 us, the pull-up and pull-down took turns, and 8 to 57 pC went
through the pull-down during a full-scale rise (settle bench, ff_hot,
schematic, while designing).

Cause
-----
Held rigidly, stage1 cannot move on the fast part of an overshoot, so M10 no
longer damps the loop formed by a driver, the first 100 ohm of the ladder and
the comparator node. With miller held instead, stage1 still moves by Rz times
the first stage's current and M10 answers the overshoot.

Fix
---
The hold acts on miller. The ringing itself was removed by source degeneration
of the drivers (see the note on driver ringing).
