whole upper channel from a supply ramp, then 16 gray levels at a 97.8 kHz line rate
.include spice/buffer_core_high.spice
.include benches/high/channel.spice

* the lower channel's 16 lines mirrored below vdd, steps from 20 mV to full scale both ways
vdac dac 0 dc {vdd-0.85} pwl(0 {vdd-0.85} 30.000u {vdd-0.85} 30.010u {vdd-0.20} 40.225u {vdd-0.20}
+ 40.235u {vdd-1.50} 50.450u {vdd-1.50} 50.460u {vdd-0.20} 60.675u {vdd-0.20} 60.685u {vdd-0.22}
+ 70.900u {vdd-0.22} 70.910u {vdd-0.20} 81.125u {vdd-0.20} 81.135u {vdd-0.70} 91.350u {vdd-0.70}
+ 91.360u {vdd-0.75} 101.575u {vdd-0.75} 101.585u {vdd-0.73} 111.800u {vdd-0.73} 111.810u {vdd-1.45}
+ 122.025u {vdd-1.45} 122.035u {vdd-1.47} 132.250u {vdd-1.47} 132.260u {vdd-1.20} 142.475u {vdd-1.20}
+ 142.485u {vdd-1.10} 152.700u {vdd-1.10} 152.710u {vdd-0.40} 162.925u {vdd-0.40} 162.935u {vdd-0.50}
+ 173.150u {vdd-0.50} 173.160u {vdd-1.00} 183.375u {vdd-1.00} 183.385u {vdd-0.96} 193.600u {vdd-0.96})

xcore in out out iref vdd vss vdd_aux vss_aux vdd_source buffer_core_high
xload out far ladder

* the supply's value, for the ramp and the sweep
.csparam supply = {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

* supply ramps from 0 V, the reference source starts once it is up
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
let bottom = supply - 1.5
let top = supply - 0.2
dc vdac $&bottom $&top 0.01
wrdata function_dc.txt v(out)
.endc
.end
