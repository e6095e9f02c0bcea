Switched tail and delayed enable for the Miller hold
====================================================

Seen
----
The two-sided hold was first fed by a pbias source switched on by the pull-up
gate. Its 2 uA tail could not match the first stage (7.6 uA), and in the tail
of the rise its switch, driven by up_gate near 2.5 V, barely conducted. The
rise stayed at 3.9 to 4.2 us at tt. A later form kept the hold on until the
pull-up had stopped, through a sense device, a 200 um bleed and an inverter.
It held miller better, but left the tail node and the switched supply floating
at rest, and the DC sweeps of the function bench no longer converged at
ss_cold (gmin and source stepping failed, the line error read 650 mV). The rise
was still 3.6 to 4.0 us (settle bench, tt, schematic, sweeps with
``signoff sim --at`` while designing).

Cause
-----
The hold was not what limited the rise. With a 20% dI the near end waits
16 mV below the input until the ladder needs less than M9's 19 uA, and M9 then
closes the last dead band (see the note on the dead band tail). The delayed
enable only moved that wait.

Fix
---
The tail comes from a copy of the pull-up (Menable, now 1.5u/0.45u), so the hold is as
strong as the edge needs and is off at rest, with no switch and no delay. The
dead band was narrowed instead.
