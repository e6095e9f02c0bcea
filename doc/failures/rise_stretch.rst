The rise's stretch aim needs more pull-up gain than 680 pF allows
=================================================================

Seen
----
With every row met the rise takes 2.78 us at tt against the stretch row's
2.5 us (settle bench, schematic). A 24u pull-up over a 0.4u/12u gate diode,
about 1.5 times the gain from the copy's excess to the pull-up, brought it to
2.54 us at tt (2.94 us at ss_hot, 2.53 us at ff_hot), still short of 2.5 us, and
the ramp into 680 pF lumped rippled 15.5 / 14.3 / 34.0 mV at tt / ss_hot /
ff_hot against 2.6 mV (settle and ramp benches, schematic, ``signoff sim``).

Cause
-----
The rise ends on the pull-up's proportional approach: its current follows the
copy's excess over the reference, so the near end closes the last 10 to 40 mV
below the input on a current that falls with the error. More gain shortens that
approach, but the same gain sets the crossover of the driver's loop into a
lumped load, and at 680 pF the loop loses its margin first.

Fix
---
None. The rise stays at 2.78 us at tt with the 18u pull-up and the 0.5u/10u
diode, and the stretch row is printed as missed.
