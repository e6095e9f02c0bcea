settling of a full-scale rise and fall into the column
.include spice/buffer_core.spice
.include benches/channel.spice

* DAC: 0.2 V, 1.5 V, 0.2 V, 25 us each, 10 ns edges
vdac dac 0 pwl(0 0.2 25u 0.2 25.01u 1.5 50u 1.5 50.01u 0.2 75u 0.2)

xcore in out out iref vdd 0 vdd_aux vss_aux vss_sink buffer_core
xload out far ladder

.control
set num_threads=1
save v(far) v(xcore.stage1) vdd#branch vpull_up#branch vpull_down#branch vsink#branch
tran 5n 75u 0 10n

* settled levels and settling times from the 50% point of each DAC edge
meas tran start find v(far) at=24.99u
meas tran high find v(far) at=49.99u
meas tran low find v(far) at=74.99u
let rise_error = abs(v(far) - high)
let fall_error = abs(v(far) - low)
meas tran rise_end when rise_error=2.6m fall=last from=25u to=50u
meas tran fall_end when fall_error=2.6m fall=last from=50u to=75u
let rise_us = (rise_end - 25.005u)*1e6
let fall_us = (fall_end - 50.005u)*1e6
echo "rise_us = $&rise_us"
echo "fall_us = $&fall_us"

* rest values at the high level
meas tran stage1_rest find v(xcore.stage1) at=49.9u
meas tran sink_rest avg vsink#branch from=45u to=50u
meas tran supply_rest avg vdd#branch from=45u to=50u

* stage1 above rest from the charge comparator's trip to 5 us after the rise
meas tran up_trip when vpull_up#branch=10u rise=1 from=25u to=30u
meas tran stage1_peak max v(xcore.stage1) from=up_trip to=30.005u
let stage1_above = (stage1_peak - stage1_rest)*1e3
let stage1_rise_peak_mv = stage1_above * (stage1_above gt 0)
echo "stage1_rise_peak_mv = $&stage1_rise_peak_mv"

* M10 charge above rest over the same 5 us, excess only
let sink_excess = vsink#branch - sink_rest
let sink_above = sink_excess * (sink_excess gt 0)
meas tran m10_rise integ sink_above from=25.005u to=30.005u
let m10_rise_nc = m10_rise*1e9
echo "m10_rise_nc = $&m10_rise_nc"

* supply charge of the rise, rest current out, over the column's C dV
let supply_excess = supply_rest - vdd#branch
meas tran supply_rise integ supply_excess from=25.005u to=30.005u
let supply_rise_ratio = supply_rise/(680p*(high - start))
echo "supply_rise_ratio = $&supply_rise_ratio"

* stage1 when the pull-down releases, against its rest at the low level
meas tran stage1_rest_low find v(xcore.stage1) at=74.9u
meas tran down_release when vpull_down#branch=10u fall=last from=50u to=75u
meas tran stage1_down_release find v(xcore.stage1) at=down_release
let stage1_fall_mv = abs(stage1_down_release - stage1_rest_low)*1e3
echo "stage1_fall_mv = $&stage1_fall_mv"

* output sink and driver peaks
meas tran sink_peak max vsink#branch from=25u to=75u
meas tran up_peak max vpull_up#branch from=25u to=50u
meas tran down_peak max vpull_down#branch from=50u to=75u
let sink_peak_ma = sink_peak*1e3
let up_peak_ma = up_peak*1e3
let down_peak_ma = down_peak*1e3
echo "sink_peak_ma = $&sink_peak_ma"
echo "up_peak_ma = $&up_peak_ma"
echo "down_peak_ma = $&down_peak_ma"

* charge through the opposite driver on each edge
meas tran down_on_rise integ vpull_down#branch from=25u to=50u
meas tran up_on_fall integ vpull_up#branch from=50u to=75u
let opposite_rise_pc = abs(down_on_rise)*1e12
let opposite_fall_pc = abs(up_on_fall)*1e12
echo "opposite_rise_pc = $&opposite_rise_pc"
echo "opposite_fall_pc = $&opposite_fall_pc"

* far end past the final level after each edge, zero when it never passes
let rise_over = v(far) - high
let fall_under = low - v(far)
meas tran rise_over_max max rise_over from=25.01u to=50u
meas tran fall_under_max max fall_under from=50.01u to=75u
let far_rise_excursion_mv = 1e3*rise_over_max*(rise_over_max gt 0)
let far_fall_excursion_mv = 1e3*fall_under_max*(fall_under_max gt 0)
echo "far_rise_excursion_mv = $&far_rise_excursion_mv"
echo "far_fall_excursion_mv = $&far_fall_excursion_mv"

* peak of the opposite driver on each edge, either sign
let down_magnitude = abs(vpull_down#branch)
let up_magnitude = abs(vpull_up#branch)
meas tran down_rise_peak max down_magnitude from=25u to=50u
meas tran up_fall_peak max up_magnitude from=50u to=75u
let opposite_rise_ua = down_rise_peak*1e6
let opposite_fall_ua = up_fall_peak*1e6
echo "opposite_rise_ua = $&opposite_rise_ua"
echo "opposite_fall_ua = $&opposite_fall_ua"
.endc
.end
