Upper model's rise slow at ff_hot
=================================

Seen
----
The model bench of the upper channel (signoff sim of column_buffer_high at
each corner, schematic leaves) met every row at tt, ss_cold, ss_hot and
ff_cold, with the rise within 2.3% and the fall within 2.3%. At ff_hot the
model's rise was 3.12 us against 2.05 us on transistors (rise_error_pct 52.8,
against the locked 15%), while its fall agreed within 1.5%.

Cause
-----
The rise is the upper channel's easy edge. M10p and the pull-up overshoot the
near end by about 14 mV at 26.6 us, which is 5 mV past the discharge
comparator's trip (9.4 mV at ff_hot). On transistors down_gate rises from 0.34
V to 0.54 V, the pull-down conducts up to 10 uA (about 2.5 pC) and the Miller
hold, whose enable sits on down_gate, pulls miller and with it M10p's gate
back faster (66 mV in 0.2 us against the model's 38 mV). In the model the
comparator node reaches only 13% of its travel, below the dead share of 35%
that the 100 mV step gives, so neither the pull-down nor the hold conducts. By
27 us the model has put 6 pC more into the column than the transistors, and
its far end overshoots by 6.7 mV against 1.2 mV, which leaves the 2.6 mV band
until 28.1 us. Up to the overshoot the model runs at most 0.05 us ahead of the
transistors, so the figure jumps because only one of the two overshoots leaves
the band.

Fix
---
Not found, so the row stays on the pending list. The discharge comparator's
down_gate carries a long-channel NMOS diode (Mgate_diode, 0.5u/10u), so its
driver and the hold's enable follow the copy's excess over the reference
statically, and the block sweep shows it: the driver goes from 1 uA at the trip
to half its current over about 50 mV of error, against 1 to 3 mV on every
integrating node. The model bench now marks such a node proportional in the
parameter file, and the model then takes the driver's and the hold's static
table current at a lagged error. The lag is fitted so that the 100 mV step of
the block sweep reaches half current at the measured delay (288 ns at ff_hot).

1. Static tables through that lag, the node held within the table's error axis
   (signoff sim of column_buffer_high, model bench, every corner, schematic).
   The rise is 3.02 us against 2.05 us at ff_hot (47.7%) and within 2.9% at the
   other corners. The fall, which the hold now follows through the lagged
   error, moved from within 2.3% to 7.8% (ff_cold) to 12.6% (ss_hot). The lower
   channel's figures are unchanged (tt and ff_hot, extracted).
2. The same model with the node's low rail at balance, or 2 mV below the trip,
   so that it starts an overshoot nearer its trip (model alone, on the parameter
   files of the earlier five-corner run). The rise at ff_hot is 3.01 and 3.06
   us, and at ff_cold it falls to 2.01 and 2.05 us against 2.71 us (25.7% and
   24.5%), because there the pull-down now trims an overshoot that the
   transistors leave. Half or a quarter of the lag gives 3.08 us at ff_hot.

In the transistors (settle deck at ff_hot with down_gate recorded) the node
stands at 0.34 V when the error reaches the trip, although the error had been
below balance 0.25 us before, and near the trip it moves with an effective lag
of 0.5 to 0.8 us in both directions. A lag fitted to the large step is about
three times shorter, and a static table gives nothing before the trip, so
neither model repeats that head start or the long hold-over. The model keeps
the first form, which is the nearer one at every corner but ff_hot.

3. After the circuit change (tail 40 units, references 8 and 12 units, 170 ohm
   degeneration, hold enable 14u/1u) the unchanged model gives 2.76 us against
   1.84 us at ff_hot (49.7%), the rise within 0.8% and the fall within 8.4% to
   12.4% at the other corners. We recorded down_gate, up_gate and the copy node
   in the settle deck at ff_hot and swept down_gate statically against the
   error (out held at vdd - 0.85 V). The node stands at 0.136 V at balance,
   0.207 V at 8 mV, 0.573 V at 12 mV and 1.45 V at 100 mV, so below the trip
   it sits on a slope and not at a rail 100 mV away. We tried a node whose
   state is down_gate itself, charged by k(I/2)(tanh(gm1 e/I) - tanh(gm1 x/I)),
   with x the error at which the static sweep holds the node at that voltage,
   and with the one scale fitted to the 100 mV step. It predicts a step to 5 mV
   past the trip (a block step we added) with the half current at 1.09 us
   against 0.89 us. Fed with the transistors' error, it gives the pull-down
   0.95 uA at its peak and 0.33 pC over the overshoot against 4.8 uA and 1.61
   pC on transistors (the present model gives 0.76 uA). In the channel at
   ff_hot the rise is 2.76 us (49.6%), and 2.74 us (48.4%) with the scale
   fitted to the small step, so it went no further than the model alone.

The transistors' node runs ahead of its static value before the trip. At
26.02 us the error is 5.0 mV and down_gate stands at 0.227 V, against 0.166 V
statically, and at 26.06 us (8.0 mV) at 0.248 V against 0.207 V. While the
pull-up conducts, up_gate is low and Mlock is off, so Mcopy pulls the copy node
to between 1.3 and 2.4 V. When up_gate rises (25.6 to 26.06 us) that charge
goes onto down_gate, and up_gate's 3 V rise also couples through Mlock. Even
when the node model starts at 26.0 us from the transistors' voltage, it
delivers only 0.85 pC, because it falls back at 5 to 8 mV of error where the
transistors' node keeps rising. So the node also takes a current in the closed
loop that the block sweeps with out held do not show. The common-mode slew of
the pair's tail node is a candidate, not yet separated from the lock's
coupling. A model that repeats the overshoot needs the lock (the copy node's
charge and its release with the pull-up) and a block step with out moving.

Later
-----
The rise's own Miller hold keeps the near end inside the discharge trip, so
the pull-down peaks at 0.05 uA at every corner, and the model now gives each
hold an enable that follows its own node (the failure note "The model's hold
followed the pull-up's error, not its own enable"). The upper rise agrees
within 2.75% at every corner (``signoff run``, model against schematic).
