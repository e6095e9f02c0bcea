The rise's hold lets go before the near end arrives
===================================================

Seen
----
With the Miller hold also enabled from up_gate (a 1u/4u PMOS on up_gate into a
2u/1u NMOS diode, mirrored by a 16u/1u enable into the hold's tail), the upper
rise settled in 2.30 / 2.42 / 2.36 us at tt / ss_hot / ff_hot, but the far end
still passed the level by 1.24 / 2.05 / 1.35 mV against the 1.3 mV row
(``fast_edge_excursion``, settle bench, schematic, while designing). Miller
stood 42 / 47 / 45 mV below its rest value when the near end arrived.

Cause
-----
We recorded miller, stage1, up_gate, down_gate and the hold's tail current in a
copy of the settle deck at the same corners. The 42 to 47 mV split into three
parts:

* the replica (Mrest, 7u/0.5u diode) sits 13 to 15 mV below M10p's rest gate
  voltage with out at vdd - 0.2 V,
* the hold's tail fades as up_gate rises, and miller sags a further 10 to 16 mV
  while the first stage still sinks current,
* the pull-up's 20% dead band lets go with the near end still 10 to 12 mV
  below the input, and over the 0.4 to 0.5 us that the near end then needs to
  arrive the first stage winds miller down by another 16 to 21 mV.

So the replica's error is the smallest of the three. The release comes too early
and too softly.

Attempts
--------
Each on the settle bench at tt / ss_hot / ff_hot, schematic, while designing:

1. A replica of M10p's density (9u/0.5u), so the hold aims within 1 mV of rest
   at the top level: far end 1.07 / 1.74 / 1.18 mV.
2. A separate input pair for the rise's hold, skewed 2:1 and 4:1 to aim above
   rest: far end 0.76 / 1.25 / 0.91 mV and 0.58 / 0.97 / 0.77 mV, but the rise
   slowed to 2.65 / 2.88 / 2.75 us and 2.98 / 3.34 / 3.09 us, because miller
   held high starves M10p during the approach and the drift after the release
   grew with it.
3. With the 9u replica, an ideal enable (20 uA into the sense diode while
   up_gate is below 2.8 V), so the tail stays full until the pull-up has let
   go: far end 0.84 / 1.15 / 1.13 mV.

Fix
---
The rise's enable is set by a full-scale pull-up and then kept at the limit
until up_gate is about 1 V below vdd, so it lets go with the pull-up and not
before. Its own input pair (14u against 10u) holds miller 28 to 31 mV above the
replica (hold bench operating point, tt, ss_hot and ff_hot), about 15 mV above
M10p's rest gate voltage at the top level. The far end now passes the level by
at most 0.75 mV at the five corners (``fast_edge_excursion``, settle bench,
ss_hot, schematic).
