The model's hold followed the pull-up's error, not its own enable
=================================================================

Seen
----
After both comparators took their new Miller holds, the model bench (signoff
sim, schematic) gave the lower rise at tt as 3.79 us against 2.78 us on
transistors (36.5%, the fall within 6.9%, gray error 0.027 mV), and the upper
rise at ss_cold as 2.86 us against 2.48 us (15.1%, the fall within 10.6%). The
other upper corners, run before this change, had the rise 7.3% to 15.1% and the
fall 9.3% to 13.8% off.

Cause
-----
We recorded the comparator nodes, rise_hold and the hold's enables in copies of
the settle deck and set them beside the model's record.

* The lower up_gate now carries a diode, so the model took its static driver
  table through a lag fitted to the 100 mV step. On transistors the node slews
  at 20 V/us whatever the step, and the pull-up carries 0.53 mA 0.1 us after a
  full-scale edge and 0.26 mA 1.25 us after it. The lag gave 0.35 mA and
  0.52 mA, also because the table stopped at 100 mV of error, where the pull-up
  carries 0.68 mA of its 0.78 mA. The model's near end overshot and its far end
  left the band once more.
* The hold was one static table against the error, read at the pull-up node's
  lagged error. The lower rise's hold engages only once the pull-up carries a
  few hundred uA and hangs on its 1 pF after the pull-up lets go, and the lower
  fall's hold has no place in such a table.
* The upper rise's keep switch latched in the static sweep, so the table held
  the rise's hold on until the frame's pull-up node, not the upper pull-up,
  came back. The model held miller flat for a microsecond after the transistors
  had let it go.

Fix
---
Each comparator node is now a voltage with its own net current, driver and
capacitance from block sweeps with the node held, and each hold has an enable
that follows its own node, with a lag and a hang from a block step (model bench
and model/comparators.py). The forms that led there are the notes "A node
capacitance fitted to the block step lets the comparators go late" and "An
enable fitted on the model's own node carries the node's error".
