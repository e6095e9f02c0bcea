The upper tail at 30 units misses the typical fall aim
======================================================

Seen
----
With both holds in place (and the discharge comparator's 8.4u/4u copy of that
design step) we tried the input pair's tail at 30 units again, with the
comparator references scaled to 6 and 9 units. The slow hot crossing (ss, 3.0 V,
85 C, bcs passives) fell in 3.28 us and the channel drew 32.7 uA at tt, but the
fall at tt took 3.12 us against the design's 3.0 us aim at tt, with the rise at
2.85 us (settle and quiescent benches, schematic, while designing). A weaker
replica (Mrest 8u/0.5u) brought the tt fall to 3.02 us, the rise to 2.95 us and
the crossing's fall to 3.15 us.

Cause
-----
The relief no longer needs the larger tail on the rise, but the end of each edge
is closed by the first stage through Rz and Cc, and 7.5 uA moves miller a
quarter slower than 10 uA. The fall, whose end is already slow, loses the most.

Fix
---
Not taken. The tail stays at 40 units with references of 8 and 12 units.
