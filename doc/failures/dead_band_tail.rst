A 20% dead band holds the near end low at the end of the rise
=============================================================

Seen
----
With the hold and degenerated drivers the rise still took 3.4 to 4.4 us. For
about 1 us the near end sat 16 mV below the input while the pull-up supplied
the ladder at the edge of its dead band, and the far end then crept up on M9's
current (settle bench, tt and ss_hot, schematic, while designing).

Cause
-----
The class-A stage can source only M9's 19 uA. Once the ladder needs less than
that, the pull-up releases and M9 must lift the whole column by the dead band
plus the far end's lag, about 680 pF times 25 mV over 19 uA, or 0.9 us.
Switching one reference unit off while the pull-up conducted (hysteresis) was
tried as well. It cut the rise to 2.7 us at tt, but the pull-up then ran past
the input and fired the pull-down (up to 73 pC at ff_cold).

Fix
---
The trip sweep gave a sigma of 1.3 mV on the pull-up's trip, so dI of the
charge comparator was cut from 20% to 10% of kI/2, by a copy of 3.28u/10u
(k = 0.55) against the same nine units. Its trip is 7.4 mV at tt with a sigma
of 1.45 mV, 5.1 sigma, and the rise is 2.68 us at tt (``make trips`` and the
settle bench of ``signoff run``, schematic).
