One-sided Miller sink lets the first stage wind miller down
===========================================================

Seen
----
The first relief sank current from miller only. A replica of M10 on miller
was set against a pbias copy of about twice M9's current, and the excess was
mirrored into an NMOS sink on miller, fed by a copy of the pull-up. M10 stopped
fighting the pull-up (0.014 nC above rest against 1.14 nC before), but the rise
took 4.58 us at tt instead of 3.32 us and the pull-down fired once the pull-up
had stopped (settle bench, tt, schematic, ``signoff sim`` while designing).

Cause
-----
While the pull-up carries the ladder's tail current the near end sits at the
edge of the dead band, 20 to 70 mV below the input, so the first stage keeps
sinking most of its tail current from stage1. Nothing stopped that current, so
miller was wound 0.35 V below rest. M10 then starved when the pull-up let go,
M9 lifted the output past the input, and the walk back took 2 us.

Fix
---
The relief holds miller from both sides. It is a transconductor whose output
is miller and whose reference is a replica of M10 at its rest density, so it
sinks Cc's current on the fast part of the rise and sources the first stage's
current in the tail.
