input offset over the input range
.include spice/column_buffer_low.spice
.include benches/ladder.spice

vdd vdd 0 {vdd}
iref iref 0 1u
rref iref 0 10meg
vdac dac 0 0.85
rdac dac in 20k

xdut in out iref vdd 0 column_buffer_low
xload out far ladder

.control
set num_threads=1
dc vdac 0.2 1.5 0.01

* offset, far end against the DAC
let offset_mv = (v(far) - v(dac))*1e3
let systematic_mv = vecmax(abs(offset_mv))
let mid_mv = offset_mv[65]
let low_mv = offset_mv[0]
let high_mv = offset_mv[130]
echo "systematic_mv = $&systematic_mv"
echo "mid_mv = $&mid_mv"
echo "low_mv = $&low_mv"
echo "high_mv = $&high_mv"

* headroom at the ends of the range
let inp_vsd = v(xdut.xcore.xpair.tail) - v(xdut.xcore.stage1)
let inn_vsd = v(xdut.xcore.xpair.tail) - v(xdut.xcore.mirror)
let pair_vsd_v = min(inp_vsd[0], inn_vsd[0])
let tail_vsd = v(vdd) - v(xdut.xcore.xpair.tail)
let tail_vsd_v = tail_vsd[130]
echo "pair_vsd_v = $&pair_vsd_v"
echo "tail_vsd_v = $&tail_vsd_v"
.endc
.end
