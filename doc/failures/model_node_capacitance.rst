A node capacitance fitted to the block step lets the comparators go late
========================================================================

Seen
----
With each comparator node a voltage charged by its block-swept net current,
model bench on both channels, schematic, every corner:

1. One capacitance per node, fitted so that the driver reaches half its
   current at the block step's delay. Rise within 3.0% on both channels, the
   lower fall 3.5% to 8.0% (ss_hot) and the upper fall 8.5% to 9.1% (ff_cold).
2. The capacitance against the node's voltage from AC runs at 10 MHz, scaled
   to the same delay. The lower up node's capacitance came out negative near
   0.9 V at ss_cold (-19 fF) and ff_cold, and the bench refused those two
   corners.
3. The same at 100 MHz. Rise within 3.0% and the upper fall 3.1% to 5.2%, but
   the lower fall 3.4% to 8.0% (ss_hot, 2.68 us against 2.48 us).

Cause
-----
At 10 MHz the rise's follower and its 1 pF load the up node near 0.9 V, so the
imaginary part is not the node's own capacitance. At 100 MHz it is.

The fitted scale (1.2 to 1.6 on the up nodes, 1.6 to 2.4 on the down nodes)
stood in for the lag of the pair's input and of the load mirror, which a held
node doesn't see. The same scale then slowed the node when it let go. On
transistors at ss_hot the lower down_gate falls from 1.9 V to 0.5 V in 0.3 us
once the error passes its trip, and in the model it took 0.5 us, so the fall's
hold and the pull-down stayed on longer.

Fix
---
The capacitance at 100 MHz is taken as it is, and the copy senses the error
through a lag of its own: the sensed share of the pair's current follows
tanh(gm1 e / I), and the lag (27 to 60 ns over the corners) makes the driver
reach half its current at the block step's delay. The lower fall is then within
3.9% at every corner.
