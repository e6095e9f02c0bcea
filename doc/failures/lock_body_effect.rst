Body effect on the charge lock-out starves the pull-up at ss
============================================================

Seen
----
With the charge comparator's lock-out PMOS bulk on vdd, the settle bench
gave a rise of 5.78 us at ss_hot and 6.05 us at ss_cold (schematic,
``signoff sim ... settle`` at each corner), against 3.69 us at tt. The
pull-up peaked at only 0.45 mA at ss, stage1 fell 0.33 to 0.48 V below rest
before the pull-up released, and at ss_cold the pull-down fired during the
rise (17 pC through it).

Cause
-----
The lock-out PMOS sits between up_gate and the comparator's NMOS copy, so
up_gate cannot fall below down_gate plus its threshold. With its bulk at
vdd and its source near 1 V the body effect raised that threshold to about
1.3 V, and at 3.0 V supply the pull-up was left with a gate drive of
about 1.5 V.

Fix
---
The lock-out PMOS has its bulk on its own source (up_gate), in a well of its
own, and the pull-up was resized to 14u. The rise is now 3.2 to 3.55 us at
every corner, and the charge through the pull-down during the rise is at most
0.044 pC, the size of its leakage at ff_hot (schematic, ``signoff run``).
