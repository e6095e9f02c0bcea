The driver loops ring into lumped loads between the ramp bench's two
====================================================================

Seen
----
The ramp bench loads the channel with 100 pF and 680 pF lumped and with the
column, and the lower channel tracks all three within 1.06 mV. The same 0.26
V/us rising ramp into other lumped loads gave, at tt, 0.16 / 7.7 / 18.4 /
5.0 mV at 150 / 220 / 330 / 470 pF, and at ff_hot 24.3 / 45.0 / 39.1 /
13.8 mV (copies of the ramp deck with the 680 pF changed, schematic). The upper
channel's falling ramp, on its signed-off schematic, gave 4.4 / 11.0 / 11.7 /
6.1 mV at tt and 5.3 / 11.9 / 12.7 / 7.4 mV at ff_hot at the same loads. Before
the gate diode the lower channel rippled 32 to 103 mV at every load from 100 to
680 pF.

Cause
-----
Above up_gate's pole the loop through the copy, the proportional gate node, the
pull-up and a lumped load is two integrators. At 100 pF M10 sinks against the
pull-up and damps it, and at 680 pF the pull-up's 160 uA puts the node's pole
near the crossover. In between the pole lies well below it. AC runs at each
load's ramp operating point (the ramp's current drawn from out, Cc's current
into miller, loop broken at inn) gave 22 / 20 / 17 / 12 / 10 / 23 deg at 100 /
150 / 220 / 330 / 470 / 680 pF at tt, and 17 / 10 / 4 / 1 / 6 / 17 deg at
ff_hot.

Attempts
--------
A series 0.1 pF cap_cmim and 1 Mohm rhigh (0.5u by 310u) from out to up_gate,
with a 22u pull-up, put a zero near 1.6 MHz in that loop. The ramp stayed within
1.2 mV at every load from 100 to 680 pF at tt, ss_hot, ff_cold and ff_hot, but at
ss_cold it drifted 2.59 / 2.68 / 2.76 / 2.70 mV over the second half of the ramp
at 100 / 150 / 220 / 330 pF, the first of them on the ramp row's limit, because
the compensated loop settles the main loop's slow mode later into the ramp. A 6u
square (about 0.06 pF) with 1 Mohm gave 2.00 mV at ss_cold and 100 pF but
3.37 mV at ff_hot and 330 pF (ramp bench and its copies, schematic, while
designing).

Fix
---
Not found. The row covers 100 pF and 680 pF, which both channels meet, and the
range in between is open for both.
