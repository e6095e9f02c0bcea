Short NMOS source units moved the upper trips with level
========================================================

Seen
----
In the upper channel's first cut the NMOS source units (tail, M9n, comparator
references and the hold's replica source) were short. The ramp bench's error
drifted with the output level, and the comparators' trips moved between the
bottom and the top of the range (schematic, while designing). The figures of
those runs were not kept.

Cause
-----
The tail's drain moves with the common-mode input over 1.3 V, while the
references' drains sit near the comparator nodes. Channel-length modulation
changes the tail current against the fixed references, so the dead bands
scale with level.

Fix
---
Every NMOS source is built of 2u/8u units at 0.25 uA, and the ramp bench's
error no longer follows the level (``ramp_tracking``, schematic).
