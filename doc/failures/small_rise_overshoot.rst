A 100 mV rise trips the pull-down at the fast corners
=====================================================

Seen
----
With the narrower charge dead band, a 0.4 to 0.5 V line of the function bench
at ff_low_hot put 0.68 pC through the pull-down, 1.01% of the step's charge,
and 0.94% at ff_hot (function bench, schematic, crossing run while
designing).

Cause
-----
On a small step the pull-up is still turned fully on, and the comparator node
needs tens of ns to turn it off, so the near end overshoots by more than the
discharge comparator's 16 mV.

Fix
---
The discharge reference is five units instead of six, so its dI is 33% of kI/2
and it trips 28 mV below the input at tt (32 mV at ff_hot). The largest
opposite charge on any line is now 0.15% (function bench, ff_hot, schematic).
The fall is not slowed, since M10 sinks the last of a fall.
