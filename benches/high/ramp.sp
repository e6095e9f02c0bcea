tracking of a 100 kHz triangle into 100 pF, 680 pF and the column, upper channel
.include spice/buffer_core_high.spice
.include benches/high/channel.spice

* vdd - 1.5 V for 20 us, then two periods of a triangle up to vdd - 0.2 V, 5 us each way
vdac dac 0 pwl(0 {vdd-1.5} 20u {vdd-1.5} 25u {vdd-0.2} 30u {vdd-1.5} 35u {vdd-0.2} 40u {vdd-1.5})

* one channel for each load, each with its own reference and input
xcolumn_core in out_column out_column iref vdd vss vdd_aux vss_aux vdd_source buffer_core_high
xcolumn out_column far ladder

iref_small vdd iref_small 1u
rref_small vdd iref_small 10meg
rdac_small dac in_small 20k
xsmall_core in_small out_small out_small iref_small vdd vss vdd_aux vss_aux vdd_source buffer_core_high
csmall out_small 0 100p

iref_large vdd iref_large 1u
rref_large vdd iref_large 10meg
rdac_large dac in_large 20k
xlarge_core in_large out_large out_large iref_large vdd vss vdd_aux vss_aux vdd_source buffer_core_high
clarge out_large 0 680p

.control
set num_threads=1
save v(in) v(out_column) v(in_small) v(out_small) v(in_large) v(out_large)
tran 5n 40u 0 10n

* out - in over the second half of the second rise and the second fall
let column_error = v(out_column) - v(in)
let small_error = v(out_small) - v(in_small)
let large_error = v(out_large) - v(in_large)
meas tran column_rise_max max column_error from=32.5u to=35u
meas tran column_rise_min min column_error from=32.5u to=35u
meas tran column_fall_max max column_error from=37.5u to=40u
meas tran column_fall_min min column_error from=37.5u to=40u
meas tran small_rise_max max small_error from=32.5u to=35u
meas tran small_rise_min min small_error from=32.5u to=35u
meas tran small_fall_max max small_error from=37.5u to=40u
meas tran small_fall_min min small_error from=37.5u to=40u
meas tran large_rise_max max large_error from=32.5u to=35u
meas tran large_rise_min min large_error from=32.5u to=35u
meas tran large_fall_max max large_error from=37.5u to=40u
meas tran large_fall_min min large_error from=37.5u to=40u
let column_rise_mv = (column_rise_max - column_rise_min)*1e3
let column_fall_mv = (column_fall_max - column_fall_min)*1e3
let small_rise_mv = (small_rise_max - small_rise_min)*1e3
let small_fall_mv = (small_fall_max - small_fall_min)*1e3
let large_rise_mv = (large_rise_max - large_rise_min)*1e3
let large_fall_mv = (large_fall_max - large_fall_min)*1e3
echo "column_rise_mv = $&column_rise_mv"
echo "column_fall_mv = $&column_fall_mv"
echo "small_rise_mv = $&small_rise_mv"
echo "small_fall_mv = $&small_fall_mv"
echo "large_rise_mv = $&large_rise_mv"
echo "large_fall_mv = $&large_fall_mv"

* worst of the six
let spans = vector(6)
let spans[0] = column_rise_mv
let spans[1] = column_fall_mv
let spans[2] = small_rise_mv
let spans[3] = small_fall_mv
let spans[4] = large_rise_mv
let spans[5] = large_fall_mv
let ripple_mv = vecmax(spans)
echo "ripple_mv = $&ripple_mv"
.endc
.end
