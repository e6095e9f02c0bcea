An enable fitted on the model's own node carries the node's error
=================================================================

Seen
----
With the node capacitance at 100 MHz and the mirror's lag, we first fitted each
hold enable's lag and hang by running the model's own node through the block
step. Model alone on the upper channel's block files of the five-corner run
(schematic, the same tables, the transistors' times from that run):

1. The upper rise at ff_hot took 3.93 us against 2.69 us (46.3%), the fall
   within 7.3% to 10.1%.
2. With the hold table fixed as below, the rise within 1.9% and the fall 7.3%
   to 10.6% (ff_hot, 3.26 us against 2.94 us).

Cause
-----
1. The hold's rows against the enable's share came from a sweep of miller at
   each node voltage. Swept towards its kept end, the upper rise's keep switch
   latched by itself, so at ff_hot the row at a share of 0.01 carried 29 uA at
   that end. After the rise the model's hold kept 0.8 uA falling to 0.2 uA on
   miller for 2 us, about the first stage's current at the last few mV of
   error, and the far end crept in.
2. The upper fall's enable sits on down_gate itself and has no hang of its own.
   The fit gave it 4.3 to 4.6 ns anyway, because in the block step the share
   that the model's own node asked for fell to a tenth sooner than the
   transistors' hold did. In the channel that hang then held the fall's hold on
   after the node had let go.

Fix
---
A row is kept only where the shares at its two miller ends agree within 0.05,
and the row at no share carries nothing. The block step records the node's
voltage, and each enable is fitted on that record. The upper fall's enable then
gets a hang of 1 ns or less, and the fall is within 6.4% at every corner.
