Floating bias line in the first netlist
=======================================

Seen
----
In the first netlist the channel settled with the output at 0.58 V for a
0.85 V input and drew 8.9 mA. pbias sat at 0 V (schematic, tt, an early
draft of the quiescent bench).

Cause
-----
bias_mirror has iref and pbias as separate ports, and the diode's gate and
drain were tied to iref alone, so the bias line was left floating.

Fix
---
A short rppd (1u by 8u, about 2 kohm) joins the diode node to the bias line.
It carries no DC current, and it lets the two ports stay distinct nets in the
schematic. The resistor lies over the n-well at vdd, since the cell has no
vss pin.
