auxiliary driver current at rest, input held at vdd - 1.5, vdd - 0.85 and vdd - 0.2 V, upper channel
.include spice/buffer_core_high.spice
.include benches/high/channel.spice

* each level held 40 us, currents averaged over its last 5 us
vdac dac 0 pwl(0 {vdd - 1.5} 40u {vdd - 1.5} 40.01u {vdd - 0.85} 80u {vdd - 0.85} 80.01u {vdd - 0.2} 120u {vdd - 0.2})

xcore in out out iref vdd vss vdd_aux vss_aux vdd_source buffer_core_high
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
