model blocks with the loop open: first stage, drivers, comparator nodes, holds, output stage and passives
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include benches/channel.spice

* out held with inn tied to it, and vdac sits on out, so v(inp) - v(inn) is vdac's value
vout out 0 0.85
vdac dac out dc 0 pulse(0 0 20n 1n 1n 1 2)
xcore in out out iref vdd 0 vdd_aux vss_aux vss_sink buffer_core

* stage1 held, with miller tied to it through a 0 V source that carries the hold's current
vstage1 xcore.stage1 0 0.6
vmiller xcore.miller xcore.stage1 0

* test current into the mirror for the load's transconductance
imirror 0 xcore.mirror dc 0

* each comparator node can be held through 1 ohm, and 1 Tohm leaves it free
vforce_up force_up 0 0
rforce_up force_up xcore.up_gate 1e12
vforce_down force_down 0 0
rforce_down force_down xcore.down_gate 1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* stage1 at rest, where M9 and M10 cancel with the input balanced
dc vstage1 0.2 1.2 20m
meas dc coarse_rest when i(vout)=0 cross=1
let low = coarse_rest - 20m
let high = coarse_rest + 20m
dc vstage1 $&low $&high 1m
wrdata model_rest.txt i(vout)
meas dc stage1_rest when i(vout)=0 cross=1
set rest = "$&stage1_rest"
echo "block stage1_rest = $rest"
alter vstage1 dc = $rest

* first stage, and rough trips to place the drivers' fine windows
dc vdac -0.3 0.3 2m
let pair = i(vstage1) - i(vmiller)
wrdata model_first_stage.txt pair
meas dc up_rough when vpull_up#branch=1u rise=1
meas dc down_rough when vpull_down#branch=1u fall=last
let up_low = up_rough - 2m
let up_high = up_rough + 5.1m
let down_low = down_rough - 5m
let down_high = down_rough + 2.1m
let up_step = up_rough + 0.1
let down_step = down_rough - 0.1
set up_low = "$&up_low"
set up_high = "$&up_high"
set down_low = "$&down_low"
set down_high = "$&down_high"
set up_step = "$&up_step"
set down_step = "$&down_step"
echo "block up_window = $up_low $up_high"
echo "block down_window = $down_low $down_high"

* drivers at out = 0.2, 0.85 and 1.5 V: coarse, then fine across each trip
dc vdac -0.1 0.1 20m vout 0.2 1.5 0.65
wrdata model_drivers_coarse.txt v(out) vpull_up#branch vpull_down#branch
dc vdac $up_low $up_high 0.25m vout 0.2 1.5 0.65
wrdata model_drivers_up.txt v(out) vpull_up#branch vpull_down#branch
dc vdac $down_low $down_high 0.25m vout 0.2 1.5 0.65
wrdata model_drivers_down.txt v(out) vpull_up#branch vpull_down#branch

* comparator nodes, each held in turn: net current into it against the error and its voltage,
* its driver against its voltage and out, and its capacitance against its voltage. The capacitance
* is taken at 100 MHz, above the corners of the node and of the enables it drives, where the
* imaginary part is the capacitance alone (at 10 MHz the rise's follower turns it negative at
* the cold corners). The level lives in the const plot, which every analysis can read
let top = v(vdd)[0]
set top = "$&top"
alter vdac dc = 0
alter rforce_up resistance = 1
dc vdac -0.3 0.3 10m vforce_up 0 $top 50m
wrdata model_node_up_coarse.txt v(force_up) i(vforce_up)
dc vdac $up_low $up_high 0.25m vforce_up 0 $top 50m
wrdata model_node_up_fine.txt v(force_up) i(vforce_up)
alter vdac dc = 0
dc vforce_up 0 $top 50m vout 0.1 1.7 0.2
wrdata model_node_up_drive.txt v(out) vpull_up#branch
alter vout dc = 0.85
alter @vforce_up[acmag] = 1
setplot const
let level = 0
echo "node capacitance" > model_node_up_ac.txt
while level < $top
  alter vforce_up dc = $&level
  ac lin 1 100meg 100meg
  let capacitance = -imag(i(vforce_up))/6.283185307e8
  echo "$&level $&capacitance" >> model_node_up_ac.txt
  let level = level + 0.1
end
alter @vforce_up[acmag] = 0
alter rforce_up resistance = 1e12
alter rforce_down resistance = 1
dc vdac -0.3 0.3 10m vforce_down 0 $top 50m
wrdata model_node_down_coarse.txt v(force_down) i(vforce_down)
dc vdac $down_low $down_high 0.25m vforce_down 0 $top 50m
wrdata model_node_down_fine.txt v(force_down) i(vforce_down)
alter vdac dc = 0
dc vforce_down 0 $top 50m vout 0.1 1.7 0.2
wrdata model_node_down_drive.txt v(out) vpull_down#branch
alter vout dc = 0.85
alter @vforce_down[acmag] = 1
setplot const
let level = 0
echo "node capacitance" > model_node_down_ac.txt
while level < $top
  alter vforce_down dc = $&level
  ac lin 1 100meg 100meg
  let capacitance = -imag(i(vforce_down))/6.283185307e8
  echo "$&level $&capacitance" >> model_node_down_ac.txt
  let level = level + 0.1
end
alter @vforce_down[acmag] = 0

* Miller hold against each node and miller, stage1 moved with miller so that Rz carries nothing.
* Each node runs from rest towards its driver, and back with miller 0.3 V above rest, where the
* pair feeds its own mirror
let miller_low = $rest - 0.3
let miller_high = $rest + 0.3005
let kept_end = $rest + 0.3
set miller_low = "$&miller_low"
set miller_high = "$&miller_high"
set kept_end = "$&kept_end"
dc vstage1 $miller_low $miller_high 10m vforce_down 0 $top 50m
wrdata model_hold_fall.txt v(force_down) i(vmiller)
alter vstage1 dc = $kept_end
dc vforce_down $top 0 -50m
wrdata model_hold_fall_kept.txt i(vmiller)
alter rforce_down resistance = 1e12
alter rforce_up resistance = 1
dc vstage1 $miller_low $miller_high 10m vforce_up $top 0 -50m
wrdata model_hold_rise.txt v(force_up) i(vmiller)
alter vstage1 dc = $kept_end
dc vforce_up 0 $top 50m
wrdata model_hold_rise_kept.txt i(vmiller)
alter rforce_up resistance = 1e12
alter vstage1 dc = $rest

* output stage, input balanced: stage1 coarse over 0 to 1.6 V, fine 0.15 V either side of rest
alter vdac dc = 0
let fine_low = $rest - 0.15
let fine_high = $rest + 0.1505
set fine_low = "$&fine_low"
set fine_high = "$&fine_high"
dc vstage1 0 1.6 0.1 vout 0.1 0.5 0.1
wrdata model_output_coarse_low.txt v(out) vsink#branch i(vout) vpull_up#branch vpull_down#branch
dc vstage1 0 1.6 0.1 vout 0.8 1.7 0.3
wrdata model_output_coarse_high.txt v(out) vsink#branch i(vout) vpull_up#branch vpull_down#branch
dc vstage1 $fine_low $fine_high 10m vout 0.1 0.5 0.1
wrdata model_output_fine_low.txt v(out) vsink#branch i(vout) vpull_up#branch vpull_down#branch
dc vstage1 $fine_low $fine_high 10m vout 0.8 1.7 0.3
wrdata model_output_fine_high.txt v(out) vsink#branch i(vout) vpull_up#branch vpull_down#branch

* passives at 100 kHz, every node held and one driven in each run
alter vstage1 dc = $rest
alter vout dc = 0.85
alter @vstage1[acmag] = 1
alter @vmiller[acmag] = 1
alter @vmiller[acphase] = 180
ac lin 1 100k 100k
wrdata model_ac_stage1.txt i(vstage1) i(vmiller) i(vout)
alter @vstage1[acmag] = 0
alter @vmiller[acphase] = 0
ac lin 1 100k 100k
wrdata model_ac_miller.txt i(vstage1) i(vmiller) i(vout)
alter @vmiller[acmag] = 0
alter @vout[acmag] = 1
alter @vdac[acmag] = 1
alter @vdac[acphase] = 180
ac lin 1 100k 100k
wrdata model_ac_out.txt i(vstage1) i(vmiller) i(vout)
alter @vout[acmag] = 0
alter @vdac[acmag] = 0
alter @imirror[acmag] = 1u
ac lin 1 100k 100k
wrdata model_ac_mirror.txt i(vstage1) i(vmiller) v(xcore.mirror)

* comparator steps: inp 100 mV beyond each trip at 20 ns and back 1.5 us later, miller held
* where the hold shows its tail, with the node that the hold's enable follows
alter vstage1 dc = $kept_end
alter @vdac[pulse] = [ 0 $up_step 20n 1n 1n 1.5u 10u ]
tran 2n 3.5u
wrdata model_step_up.txt v(dac) v(out) vpull_up#branch i(vmiller) v(xcore.up_gate)
alter @vdac[pulse] = [ 0 $down_step 20n 1n 1n 1.5u 10u ]
tran 2n 3.5u
wrdata model_step_down.txt v(dac) v(out) vpull_down#branch i(vmiller) v(xcore.down_gate)
.endc
.end
