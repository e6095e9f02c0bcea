whole channel from a supply ramp, then 16 gray levels at a 97.8 kHz line rate
.include spice/buffer_core.spice
.include benches/channel.spice

* 16 lines of 10.225 us from 30 us, steps from 20 mV to full scale both ways
vdac dac 0 dc 0.85 pwl(0 0.85 30.000u 0.85 30.010u 0.20 40.225u 0.20 40.235u 1.50
+ 50.450u 1.50 50.460u 0.20 60.675u 0.20 60.685u 0.22 70.900u 0.22 70.910u 0.20
+ 81.125u 0.20 81.135u 0.70 91.350u 0.70 91.360u 0.75 101.575u 0.75 101.585u 0.73
+ 111.800u 0.73 111.810u 1.45 122.025u 1.45 122.035u 1.47 132.250u 1.47 132.260u 1.20
+ 142.475u 1.20 142.485u 1.10 152.700u 1.10 152.710u 0.40 162.925u 0.40 162.935u 0.50
+ 173.150u 0.50 173.160u 1.00 183.375u 1.00 183.385u 0.96 193.600u 0.96)

xcore in out out iref vdd 0 vdd_aux vss_aux vss_sink buffer_core
xload out far ladder

* the supply's value, for the ramp
.csparam supply = {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

* supply ramps from 0 V, the reference sink starts once it is up
* (vdd and iref are the fixture's sources, outside the core)
alter vdd pwl = [ 0 0 10u $&supply ]
alter iref pwl = [ 0 0 10u 0 11u 1u ]

* no operating point: every node starts at 0 V with the supply
save v(far) v(dac) v(out) vpull_up#branch vpull_down#branch
tran 5n 193.6u 0 10n uic
wrdata function_tran.txt v(far) v(dac) i(vpull_up) i(vpull_down)
meas tran power_up_level find v(out) at=29.9u
echo "power_up_level_v = $&power_up_level"

* static transfer for the offset at each level, from the circuit as written
* (flat supply and reference) because the ramps confuse the sweep's first point
reset
dc vdac 0.2 1.5 0.01
wrdata function_dc.txt v(out)
.endc
.end
