input offset over the input range, upper channel
.include spice/buffer_core_high.spice
.include benches/high/channel.spice

vdac dac 0 {vdd - 0.85}

xcore in out out iref vdd vss vdd_aux vss_aux vdd_source buffer_core_high
xload out far ladder

* the supply's value, for the sweep's ends
.csparam supply = {vdd}

.control
set num_threads=1
let bottom = supply - 1.5
let top = supply - 0.2
let middle = supply - 0.85
set bottom = "$&bottom"
set top = "$&top"
set middle = "$&middle"
dc vdac $bottom $top 0.01

* offset, far end against the DAC
let offset_mv = (v(far) - v(dac))*1e3
let systematic_mv = vecmax(abs(offset_mv))
meas dc mid_mv find offset_mv at=$middle
echo "systematic_mv = $&systematic_mv"

* headroom: the inn device at the top of the range, the tail at the bottom
let inn_vds = v(xcore.mirror) - v(xcore.xpair.tail)
let inp_vds = v(xcore.stage1) - v(xcore.xpair.tail)
let tail_vds = v(xcore.xpair.tail)
* the ends of the sweep, which a meas at= can miss by a rounding
let last = length(inn_vds) - 1
let inn_vds_v = inn_vds[last]
let inp_vds_v = inp_vds[last]
let tail_vds_v = tail_vds[0]
echo "inn_vds_v = $&inn_vds_v"
echo "inp_vds_v = $&inp_vds_v"
echo "tail_vds_v = $&tail_vds_v"
.endc
.end
