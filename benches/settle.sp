settling of a full-scale rise and fall into the column
.include spice/buffer_core.spice
.include benches/ladder.spice

* supply, reference and driver pins
vdd vdd 0 {vdd}
vpull_up vdd vdd_aux 0
vpull_down vss_aux 0 0
iref iref 0 1u
rref iref 0 10meg

* DAC: 0.2 V, 1.5 V, 0.2 V, 25 us each, 10 ns edges
vdac dac 0 pwl(0 0.2 25u 0.2 25.01u 1.5 50u 1.5 50.01u 0.2 75u 0.2)
rdac dac in 20k

xcore in out out iref vdd 0 vdd_aux vss_aux buffer_core
xload out far ladder

.control
set num_threads=1
save v(far) v(xcore.stage1) vpull_up#branch vpull_down#branch @n.xcore.xstage.xmsink.nsg13_hv_nmos[ids]
tran 5n 75u 0 10n

* settled levels and settling times from the 50% point of each DAC edge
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

* stage1 at driver release against its rest value
meas tran stage1_rest_low find v(xcore.stage1) at=24.9u
meas tran stage1_rest_high find v(xcore.stage1) at=49.9u
meas tran up_release when vpull_up#branch=10u fall=last from=25u to=50u
meas tran down_release when vpull_down#branch=10u fall=last from=50u to=75u
meas tran stage1_up_release find v(xcore.stage1) at=up_release
meas tran stage1_down_release find v(xcore.stage1) at=down_release
let stage1_rise_mv = abs(stage1_up_release - stage1_rest_high)*1e3
let stage1_fall_mv = abs(stage1_down_release - stage1_rest_low)*1e3
echo "stage1_rise_mv = $&stage1_rise_mv"
echo "stage1_fall_mv = $&stage1_fall_mv"

* output sink and driver peaks
meas tran sink_peak max @n.xcore.xstage.xmsink.nsg13_hv_nmos[ids] from=25u to=75u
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
.endc
.end
