Strong drivers hold stage1 away from rest
=========================================

Seen
----
The first cut had a 40u pull-up and a 16u pull-down (about 2.2 mA and 3 mA
at tt). On the 0.2 to 1.5 V rise the near end reached its level within
0.5 us, but stage1 was dragged up through Cc to 1.36 V against a rest value
of 0.68 V, so M10 sank most of the pull-up's current. The output then sat at
the dead band edge while stage1 walked back on 2dI, and the far end took
4.5 us to settle (fall 3.6 us). These figures come from an early draft of
the settle bench (edges at 10 and 35 us, no wire loads), schematic at tt.

Cause
-----
Cc must take Cc times the output step through the first stage, which gives at
most the tail current. A driver that moves the near end faster than I/Cc
(about 1.5 V/us) displaces stage1, and the displacement can only return at
the small current of the dead band edge.

Fix
---
The drivers were cut to the current that the ladder takes when it slews at
about I/Cc (pull-up 14u, pull-down 4u, which peak at 1.7 mA and 1.1 mA
at tt in the settle bench of ``signoff run``), and M10 was
widened to 160u/0.5u so that it stays near weak inversion at mA peaks. In the
settle bench of ``signoff run`` stage1 now sits within 14 mV of rest when the
pull-up releases and within 87 mV when the pull-down releases, at every
corner (schematic).
