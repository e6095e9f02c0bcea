Miller hold loop gain, hold enabled, loop broken at miller between the hold and Rz, Cc, upper channel
.include build/bias_mirror_high.spice
.include build/input_pair_high.spice
.include build/second_stage_high.spice
.include build/charge_comparator_high.spice
.include build/discharge_comparator_high.spice
.include benches/high/channel.spice

* the five leaves of buffer_core_high, with miller split at the hold's port
.subckt hold_core_high inp inn out iref vdd vss vdd_aux vss_aux vdd_source down_gate miller_hold miller_load
xbias vss iref nbias bias_mirror_high
xpair vdd vss inp inn nbias mirror stage1 input_pair_high
xstage vdd vss vdd_source stage1 nbias out miller_load second_stage_high
xcharge vdd vss vdd_aux mirror nbias out up_gate down_gate charge_comparator_high
xdischarge vdd vss vss_aux mirror nbias out down_gate up_gate miller_hold discharge_comparator_high
.ends hold_core_high

* input, output level and enable, set in the loop below
vdac dac 0 {vdd - 0.85}
vlevel level 0 {vdd - 0.85}
vgate down_gate 0 {vdd}

* a second reference for the second copy
iref_lumped vdd iref_lumped 1u
rref_lumped vdd iref_lumped 10meg

* out held at its level through 1 GH, as in the lower channel's hold bench
vbreak_ladder miller_load_ladder miller_hold_ladder dc 0 ac 1
xladder_core in out_ladder out_ladder iref vdd vss vdd_aux vss_aux vdd_source down_gate miller_hold_ladder miller_load_ladder hold_core_high
lladder level out_ladder 1g
xladder out_ladder far ladder

vbreak_lumped miller_load_lumped miller_hold_lumped dc 0 ac 1
xlumped_core in out_lumped out_lumped iref_lumped vdd vss vdd_aux vss_aux vdd_source down_gate miller_hold_lumped miller_load_lumped hold_core_high
llumped level out_lumped 1g
clumped out_lumped 0 100p

.csparam supply = {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

* Output at each depth below vdd, input at the level (end of a fall) or 0.2 V below it (pair steered),
* down_gate at vdd (full enable) or at vdd/2. Margins are taken by benches/hold_margin.py.
foreach depth 0.2 0.85 1.5
  foreach error 0 0.2
    foreach enable 1 0.5
      let level = supply - $depth
      let input = level - $error
      let gate = supply*$enable
      alter vlevel dc = $&level
      alter vdac dc = $&input
      alter vgate dc = $&gate
      ac dec 50 1k 1g
      let ladder_mag = mag(-v(miller_load_ladder)/v(miller_hold_ladder))
      let ladder_phase = 180/pi*cph(-v(miller_load_ladder)/v(miller_hold_ladder))
      let lumped_mag = mag(-v(miller_load_lumped)/v(miller_hold_lumped))
      let lumped_phase = 180/pi*cph(-v(miller_load_lumped)/v(miller_hold_lumped))
      wrdata hold_{$depth}_{$error}_{$enable}.txt ladder_mag ladder_phase lumped_mag lumped_phase
    end
  end
end
.endc
.end
