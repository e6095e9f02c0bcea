input offset over the input range
.include spice/buffer_core.spice
.include benches/channel.spice

vdac dac 0 0.85

xcore in out out iref vdd 0 vdd_aux vss_aux vss_sink buffer_core
xload out far ladder

.control
set num_threads=1
dc vdac 0.2 1.5 0.01

* offset, far end against the DAC
let offset_mv = (v(far) - v(dac))*1e3
let systematic_mv = vecmax(abs(offset_mv))
meas dc mid_mv find offset_mv at=0.85
meas dc low_mv find offset_mv at=0.2
meas dc high_mv find offset_mv at=1.5
echo "systematic_mv = $&systematic_mv"

* headroom at the ends of the range
let inp_vsd = v(xcore.xpair.tail) - v(xcore.stage1)
let inn_vsd = v(xcore.xpair.tail) - v(xcore.mirror)
let tail_vsd = v(vdd) - v(xcore.xpair.tail)
meas dc inp_vsd_low find inp_vsd at=0.2
meas dc inn_vsd_low find inn_vsd at=0.2
meas dc tail_vsd_v find tail_vsd at=1.5
let pair_vsd_v = min(inp_vsd_low, inn_vsd_low)
echo "pair_vsd_v = $&pair_vsd_v"
.endc
.end
