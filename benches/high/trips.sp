trip voltages of both comparators, loop open with out held at vdd - 0.85 V, upper channel
.include spice/buffer_core_high.spice
.include benches/high/channel.spice

* out held, inn tied to it, inp swept through the dead band
vout out 0 {vdd - 0.85}
vdac dac 0 {vdd - 0.85}
xcore in out out iref vdd vss vdd_aux vss_aux vdd_source buffer_core_high

* stage1 is held at its rest value, because open loop it would rail. ngspice joins
* a top-level node named xcore.stage1 to the instance's inner net.
vstage1 xcore.stage1 0 {vdd - 0.6}

.csparam supply = {vdd}

.control
set num_threads=1

* stage1 at rest, where M10p and M9n cancel in out with the input balanced
let stage1_low = supply - 1.1
let stage1_high = supply - 0.2
set supply = "$&supply"
dc vstage1 $&stage1_low $&stage1_high 1m
meas dc stage1_rest when i(vout)=0 cross=1
alter vstage1 dc = $&stage1_rest
let stage1_depth_v = $supply - stage1_rest
echo "stage1_depth_v = $&stage1_depth_v"

* input 60 mV either side of inn, in 0.1 mV steps
let middle = supply - 0.85
let sweep_low = middle - 0.06
let sweep_high = middle + 0.06
set middle = "$&middle"
set sweep_low = "$&sweep_low"
set sweep_high = "$&sweep_high"
dc vdac $sweep_low $sweep_high 0.1m
let pull_up = vpull_up#branch
let pull_down = vpull_down#branch
meas dc up_at when pull_up=1u rise=1
meas dc down_at when pull_down=1u fall=last
meas dc rest_at when i(vstage1)=0 cross=1
let up_trip_mv = (up_at - $middle)*1e3
let down_trip_mv = (down_at - $middle)*1e3
let dead_band_mv = up_trip_mv - down_trip_mv
let rest_mv = (rest_at - $middle)*1e3
echo "up_trip_mv = $&up_trip_mv"
echo "down_trip_mv = $&down_trip_mv"
echo "dead_band_mv = $&dead_band_mv"
echo "rest_mv = $&rest_mv"
.endc
.end
