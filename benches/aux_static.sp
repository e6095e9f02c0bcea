auxiliary driver current at rest, input held at 0.2, 0.85 and 1.5 V
.include spice/buffer_core.spice
.include benches/channel.spice

* each level held 40 us, currents averaged over its last 5 us
vdac dac 0 pwl(0 0.2 40u 0.2 40.01u 0.85 80u 0.85 80.01u 1.5 120u 1.5)

xcore in out out iref vdd 0 vdd_aux vss_aux vss_sink buffer_core
xload out far ladder

.control
set num_threads=1
save vpull_up#branch vpull_down#branch v(xcore.up_gate) v(xcore.down_gate)
tran 20n 120u
meas tran up_low avg vpull_up#branch from=35u to=40u
meas tran up_mid avg vpull_up#branch from=75u to=80u
meas tran up_high avg vpull_up#branch from=115u to=120u
meas tran down_low avg vpull_down#branch from=35u to=40u
meas tran down_mid avg vpull_down#branch from=75u to=80u
meas tran down_high avg vpull_down#branch from=115u to=120u
let currents = abs(vector(6))
let currents[0] = abs(up_low)
let currents[1] = abs(up_mid)
let currents[2] = abs(up_high)
let currents[3] = abs(down_low)
let currents[4] = abs(down_mid)
let currents[5] = abs(down_high)
let current_ua = vecmax(currents)*1e6
echo "current_ua = $&current_ua"

* gate margins at rest
meas tran up_gate_low min v(xcore.up_gate) from=35u to=40u
meas tran up_gate_mid min v(xcore.up_gate) from=75u to=80u
meas tran up_gate_high min v(xcore.up_gate) from=115u to=120u
meas tran down_gate_low max v(xcore.down_gate) from=35u to=40u
meas tran down_gate_mid max v(xcore.down_gate) from=75u to=80u
meas tran down_gate_high max v(xcore.down_gate) from=115u to=120u
let up_gate_rest_v = min(up_gate_low, min(up_gate_mid, up_gate_high))
let down_gate_rest_v = max(down_gate_low, max(down_gate_mid, down_gate_high))
echo "up_gate_rest_v = $&up_gate_rest_v"
echo "down_gate_rest_v = $&down_gate_rest_v"
.endc
.end
