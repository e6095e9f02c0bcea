model blocks of the upper channel with the loop open: first stage, drivers, output stage, hold and passives
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include benches/high/channel.spice

* The sweeps are those of the lower channel's deck, seen from vdd. Every held source has its
* positive node on the vdd side, so that its value is vdd less the node's voltage and its current
* is the lower channel's, and every voltage is written as v(vdd,node).

* out held with inn tied to it, and vdac runs from out to dac, so v(out) - v(dac) is vdac's value
vout vdd out 0.85
vdac out dac dc 0 pulse(0 0 20n 1n 1n 1 2)
xcore in out out iref vdd vss vdd_aux vss_aux vdd_source buffer_core_high

* stage1 held, with miller tied to it through a 0 V source that carries the hold's current
vstage1 vdd xcore.stage1 0.6
vmiller xcore.stage1 xcore.miller 0

* test current out of the mirror for the load's transconductance
imirror xcore.mirror vdd dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* stage1 at rest, where M9n and M10p cancel with the input balanced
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

* first stage, and rough trips to place the drivers' fine windows (the pull-down trips first)
dc vdac -0.3 0.3 2m
let pair = i(vstage1) - i(vmiller)
wrdata model_first_stage.txt pair
meas dc up_rough when vpull_down#branch=1u rise=1
meas dc down_rough when vpull_up#branch=1u fall=last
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

* drivers at out = vdd - 0.2, 0.85 and 1.5 V: coarse, then fine across each trip
dc vdac -0.1 0.1 20m vout 0.2 1.5 0.65
wrdata model_drivers_coarse.txt v(vdd,out) vpull_up#branch vpull_down#branch
dc vdac $up_low $up_high 0.25m vout 0.2 1.5 0.65
wrdata model_drivers_up.txt v(vdd,out) vpull_up#branch vpull_down#branch
dc vdac $down_low $down_high 0.25m vout 0.2 1.5 0.65
wrdata model_drivers_down.txt v(vdd,out) vpull_up#branch vpull_down#branch

* Miller hold against error and miller, stage1 moved with miller so that Rz carries nothing
let miller_low = $rest - 0.5
let miller_high = $rest + 0.5005
set miller_low = "$&miller_low"
set miller_high = "$&miller_high"
dc vstage1 $miller_low $miller_high 0.1 vdac -0.1 0.1 20m
wrdata model_hold_coarse.txt v(vdd,dac) v(vdd,out) i(vmiller)
dc vstage1 $miller_low $miller_high 0.1 vdac $up_low $up_high 0.5m
wrdata model_hold_up.txt v(vdd,dac) v(vdd,out) i(vmiller)

* output stage, input balanced: stage1 coarse over vdd to vdd - 1.6 V, fine 0.15 V either side of rest
alter vdac dc = 0
let fine_low = $rest - 0.15
let fine_high = $rest + 0.1505
set fine_low = "$&fine_low"
set fine_high = "$&fine_high"
dc vstage1 0 1.6 0.1 vout 0.1 0.5 0.1
wrdata model_output_coarse_low.txt v(vdd,out) vsource#branch i(vout) vpull_up#branch vpull_down#branch
dc vstage1 0 1.6 0.1 vout 0.8 1.7 0.3
wrdata model_output_coarse_high.txt v(vdd,out) vsource#branch i(vout) vpull_up#branch vpull_down#branch
dc vstage1 $fine_low $fine_high 10m vout 0.1 0.5 0.1
wrdata model_output_fine_low.txt v(vdd,out) vsource#branch i(vout) vpull_up#branch vpull_down#branch
dc vstage1 $fine_low $fine_high 10m vout 0.8 1.7 0.3
wrdata model_output_fine_high.txt v(vdd,out) vsource#branch i(vout) vpull_up#branch vpull_down#branch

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
wrdata model_ac_mirror.txt i(vstage1) i(vmiller) v(vdd,xcore.mirror)

* comparator delays: inp steps 100 mV beyond each trip at 20 ns
alter @vdac[pulse] = [ 0 $up_step 20n 1n 1n 1 2 ]
tran 2n 0.35u
wrdata model_step_up.txt v(vdd,dac) v(vdd,out) vpull_down#branch
alter @vdac[pulse] = [ 0 $down_step 20n 1n 1n 1 2 ]
tran 2n 0.35u
wrdata model_step_down.txt v(vdd,dac) v(vdd,out) vpull_up#branch
.endc
.end
