The function bench's DC sweep started from a failed operating point
===================================================================

Seen
----
With the Miller hold in the schematic, the function bench at ss_cold read a
line error of 199 mV, then 650 mV. The DC transfer that gives each level's
static offset put the output at 0 V, and later at 0.85 V, for a 0.2 V input.

Cause
-----
The sweep runs after the supply-ramp transient. Its first point took the
ramped sources at time zero, and once the sources were flat again its operating
point still failed (gmin and source stepping), so ngspice reported an old
solution. The hold's tail node has no DC path at rest, which made the problem
hard to solve.

Fix
---
The bench resets the circuit before the sweep, and the signoff configuration
sets rshunt to 1e12 ohm, 3 pA at 3.3 V, below every current that a row
measures.
