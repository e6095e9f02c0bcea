settling of a full-scale rise and fall into the column, upper channel
.include spice/buffer_core_high.spice
.include benches/high/channel.spice

* DAC: vdd - 1.5 V, vdd - 0.2 V, vdd - 1.5 V, 25 us each, 10 ns edges
.param low = {vdd - 1.5}
.param high = {vdd - 0.2}
vdac dac 0 pwl(0 {low} 25u {low} 25.01u {high} 50u {high} 50.01u {low} 75u {low})

xcore in out out iref vdd vss vdd_aux vss_aux vdd_source buffer_core_high
xload out far ladder

.control
set num_threads=1
save v(far) v(xcore.stage1) vground#branch vpull_up#branch vpull_down#branch vsource#branch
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

* rest values at the low level
meas tran stage1_rest find v(xcore.stage1) at=74.9u
meas tran source_rest avg vsource#branch from=70u to=75u
meas tran ground_rest avg vground#branch from=70u to=75u

* stage1 below rest from the discharge comparator's trip to 5 us after the fall
meas tran down_trip when vpull_down#branch=10u rise=1 from=50u to=55u
meas tran stage1_low min v(xcore.stage1) from=down_trip to=55.005u
let stage1_below = (stage1_rest - stage1_low)*1e3
let stage1_fall_peak_mv = stage1_below * (stage1_below gt 0)
echo "stage1_fall_peak_mv = $&stage1_fall_peak_mv"

* M10p charge above rest over the same 5 us, excess only
let source_excess = vsource#branch - source_rest
let source_above = source_excess * (source_excess gt 0)
meas tran m10_fall integ source_above from=50.005u to=55.005u
let m10_fall_nc = m10_fall*1e9
echo "m10_fall_nc = $&m10_fall_nc"

* charge returned to vss and vss_aux above rest, over the column's C dV
let return_excess = vground#branch + vpull_down#branch - ground_rest
meas tran return_fall integ return_excess from=50.005u to=55.005u
let supply_fall_ratio = return_fall/(680p*(high - low))
echo "supply_fall_ratio = $&supply_fall_ratio"

* stage1 when the pull-up releases, against its rest at the high level
meas tran stage1_rest_high find v(xcore.stage1) at=49.9u
meas tran up_release when vpull_up#branch=10u fall=last from=25u to=50u
meas tran stage1_up_release find v(xcore.stage1) at=up_release
let stage1_rise_mv = abs(stage1_up_release - stage1_rest_high)*1e3
echo "stage1_rise_mv = $&stage1_rise_mv"

* output source and driver peaks
meas tran source_peak max vsource#branch from=25u to=75u
meas tran up_peak max vpull_up#branch from=25u to=50u
meas tran down_peak max vpull_down#branch from=50u to=75u
let source_peak_ma = source_peak*1e3
let up_peak_ma = up_peak*1e3
let down_peak_ma = down_peak*1e3
echo "source_peak_ma = $&source_peak_ma"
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
