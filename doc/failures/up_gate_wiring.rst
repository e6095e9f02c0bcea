Wire on up_gate costs the rising ramp into 680 pF
=================================================

Seen
----
The first drawing of the new charge comparator kept the two charge reference
pieces at the right-hand ends of the array's top and bottom rows, where they
had always been, so their up_gate tracks ran about 80 and 70 um back to the
spine. On that extracted core every row of ``signoff run`` passed except
ramp_tracking, 3.79 mV at ff_hot against 2.6 mV, set by the rise into 680 pF
(1.20 / 1.50 / 1.76 / 1.35 mV at tt / ss_cold / ss_hot / ff_cold, ramp bench,
extracted). The schematic gives 1.06 mV at ff_hot.

Cause
-----
up_gate carried 48.6 fF of wire, against 44 fF on the core drawn before the
change. We ran a copy of the ramp deck with only the 680 pF channel, at ff_hot
on the extracted core, and edited the extracted capacitors:

============================================ ==================
capacitors on up_gate                        ripple (mV)
============================================ ==================
as extracted                                 3.79
scaled to 0.85 / 0.7 / 0.5                   2.82 / 2.51 / 1.96
dropped                                      0.65
only the coupling to out dropped             3.16
only the coupling to the pair's tail dropped 3.00
only the coupling to the copy node dropped   3.79
============================================ ==================

So it is the total load on up_gate that counts, not a coupling path. This is
the loop of the note "A Miller hold that follows the pull-up rings into
100 pF": capacitance on up_gate lowers the node's pole, which at 680 pF lies
near the crossover of the loop through the copy, the pull-up and the load.

Fix
---
The charge reference pieces now stand under the up_gate spine, between the
tail and M9 pieces of their rows, so each track spans only its own drains, and
the up_gate line to the pull-up and the lock runs at y = 16 um just above them
instead of 29 um. up_gate carries 28.9 fF, and the same deck gives 2.45 mV at
ff_hot and at most 1.93 mV at the nine crossing corners.

Attempts
--------
The up_gate spine on metal5 instead of metal4 took up_gate's wire from 28.9 to
28.3 fF and the ripple from 2.450 to 2.446 mV (same deck, ff_hot), because the
fringe to the substrate carries most of the spine's load, not the neighbouring
metal4 spines. It was dropped.

What is left is mostly the spine itself, 121 um from the top row to the
drivers. A shorter one would need both references in one row, which gives up
their top-and-bottom placement in the array.
