A wide hold tail spends supply charge at the fast crossing
=========================================================

Seen
----
With Menable at 3u/0.45u, the crossing run on the extracted core gave a supply
charge of 1.404 times the column's charge on the full-scale rise at ff, 3.6 V,
-20 C with wcs passives, against the budget of 1.4 (``make crossings``,
extracted). The five corners of ``signoff run`` reached 1.37 at ff_cold.

Cause
-----
Menable's source is on vdd, not behind the pull-up's 500 ohm, so at the fast
corners it carried several hundred uA while the pull-up was fully on, far more
than the 20 to 40 uA that Cc needs.

Fix
---
Menable is 1.5u/0.45u. The supply charge is now at most 1.21 on the five
corners, and stage1's peak fell from 147 to 139 mV at ff_hot, because the hold
no longer pulls miller below its reference at the start of the edge
(``signoff run``, extracted). A 1u device left the tail too weak at ss_hot,
where the rise grew to 4.03 us (schematic, while designing).
