The upper rise overshoots while stage1 slews back
=================================================

Seen
----
With a tail of 30 units (7.5 uA) the upper channel's rise settled in 3.19 us at
tt, against the design's own aim of 3.0 us, and the fall in 3.02 us (settle
bench, schematic, the first sign-off run of the upper configuration). The far
end overshot by about 6 mV on the rise and came back through the main loop.

Cause
-----
M10p and the pull-up lift the output faster than the first stage can bring
stage1 back. Stage1 was still about 210 mV below rest when the output reached
the input, because the tail's 7.5 uA slews Cc at only 1.6 V/us. The discharge
comparator's hold acts only on the fall.

Attempts
--------
Each is a change to the 30-unit circuit with a 6u/1u enable, settle bench at
tt, schematic, while designing:

1. Input pair 160u/4u: rise 3.09 us, but the falling ramp into 100 pF then
   rippled 6.9 mV at tt against 2.6 mV.
2. Pull-up 10u/0.45u: rise 3.15 us.
3. Rz of two 35u rppd: rise 2.82 us, but the fall at ss_hot grew to 4.16 us
   and the pull-down carried 3.6% to 5.6% of the column's charge during the
   rise (tt and ss_hot). Two 40u rppd gave 3.13 us.
4. Charge comparator reference of 5 units: rise 3.21 us.

Fix
---
The tail is 40 units (10 uA), with the comparator references scaled to keep
their dI (8 and 12 units). Stage1 slews back a third faster, and the rise
takes 2.84 us at tt (settle bench, schematic, while designing). The rest
current grows by 2.5 uA. The larger tail also raised the pull-down's gain
enough to ripple 2.8 mV on the ramp into 680 pF at ss_hot and ff_cold, so
the pull-down's degeneration went from 125 to 170 ohm.
