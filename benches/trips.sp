trip voltages of both comparators, loop open with out held at 0.85 V
.include spice/buffer_core.spice
.include benches/channel.spice

* out held, inn tied to it, inp swept through the dead band
vout out 0 0.85
vdac dac 0 0.85
xcore in out out iref vdd 0 vdd_aux vss_aux vss_sink buffer_core

* stage1 is held at its rest value, because open loop it would rail and, when high,
* push the inp device into triode and force the pair to split evenly. ngspice joins
* a top-level node named xcore.stage1 to the instance's inner net.
vstage1 xcore.stage1 0 0.6

.control
set num_threads=1

* stage1 at rest, where M9 and M10 cancel in out with the input balanced
dc vstage1 0.2 1.2 1m
meas dc stage1_rest when i(vout)=0 cross=1
alter vstage1 dc = $&stage1_rest
echo "stage1_rest_v = $&stage1_rest"

* input 60 mV either side of inn, in 0.1 mV steps
dc vdac 0.79 0.91 0.1m
let pull_up = vpull_up#branch
let pull_down = vpull_down#branch
meas dc up_at when pull_up=1u rise=1
meas dc down_at when pull_down=1u fall=last
meas dc rest_at when i(vstage1)=0 cross=1
let up_trip_mv = (up_at - 0.85)*1e3
let down_trip_mv = (down_at - 0.85)*1e3
let dead_band_mv = up_trip_mv - down_trip_mv
let rest_mv = (rest_at - 0.85)*1e3
echo "up_trip_mv = $&up_trip_mv"
echo "down_trip_mv = $&down_trip_mv"
echo "dead_band_mv = $&dead_band_mv"
echo "rest_mv = $&rest_mv"
.endc
.end
