full-scale rise and fall into the column, waveforms for the PNGs that plots/plots.py generates
.include spice/buffer_core.spice
.include benches/channel.spice

* the settle bench's DAC: 0.2 V, 1.5 V, 0.2 V, 25 us each, 10 ns edges
vdac dac 0 pwl(0 0.2 25u 0.2 25.01u 1.5 50u 1.5 50.01u 0.2 75u 0.2)

xcore in out out iref vdd 0 vdd_aux vss_aux vss_sink buffer_core
xload out far ladder

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=9
save v(dac) v(out) v(far) vpull_up#branch vpull_down#branch vsink#branch
tran 5n 75u 0 10n

* settling times as the settle bench takes them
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

* driver and M10 currents, each positive as it conducts
let dac = v(dac)
let near = v(out)
let far = v(far)
let pull_up = vpull_up#branch
let pull_down = vpull_down#branch
let sink = vsink#branch
wrdata waves.txt dac near far pull_up pull_down sink
.endc
.end
