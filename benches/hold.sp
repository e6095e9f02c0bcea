Miller hold loop gain, hold enabled, loop broken at miller between the hold and Rz, Cc
.include build/bias_mirror.spice
.include build/input_pair.spice
.include build/second_stage.spice
.include build/charge_comparator.spice
.include build/discharge_comparator.spice
.include benches/channel.spice

* The extracted core has one miller net, so we wire the five leaves here and split miller at the
* hold's port. T = -v(load side)/v(hold side) is then the hold's admittance times the load's impedance.
* On a copy of the leaf broken at the gate of Mhold_miller instead, the margin agreed within 1 deg at tt.
.subckt hold_core inp inn out iref vdd vss vdd_aux vss_aux vss_sink up_gate miller_hold miller_load
xbias vdd iref pbias bias_mirror
xpair vdd vss inp inn pbias mirror stage1 input_pair
xstage vdd vss stage1 pbias out vss_sink miller_load second_stage
xcharge vdd vss vdd_aux mirror pbias out up_gate down_gate miller_hold charge_comparator
xdischarge vdd vss vss_aux mirror pbias out down_gate up_gate discharge_comparator
.ends hold_core

* input, output level and enable, set in the loop below
vdac dac 0 0.85
vlevel level 0 0.85
vgate up_gate 0 0

* a second reference for the second copy
iref_lumped iref_lumped 0 1u
rref_lumped iref_lumped 0 10meg

* The output is held at its level through 1 GH, so the pull-up's current has a DC path
* while the column or the lumped load and the output devices load out above a few Hz.
vbreak_ladder miller_load_ladder miller_hold_ladder dc 0 ac 1
xladder_core in out_ladder out_ladder iref vdd 0 vdd_aux vss_aux vss_sink up_gate miller_hold_ladder miller_load_ladder hold_core
lladder level out_ladder 1g
xladder out_ladder far ladder

vbreak_lumped miller_load_lumped miller_hold_lumped dc 0 ac 1
xlumped_core in out_lumped out_lumped iref_lumped vdd 0 vdd_aux vss_aux vss_sink up_gate miller_hold_lumped miller_load_lumped hold_core
llumped level out_lumped 1g
clumped out_lumped 0 100p

.csparam supply = {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

* Output at each level, input at the level (end of a rise) or 0.2 V above it (pair steered),
* up_gate at vss (full enable) or at vdd/2. Margins are taken by benches/hold_margin.py.
foreach level 0.2 0.85 1.5
  foreach error 0 0.2
    foreach enable 1 0.5
      let input = $level + $error
      let gate = supply*(1 - $enable)
      alter vlevel dc = $level
      alter vdac dc = $&input
      alter vgate dc = $&gate
      ac dec 50 1k 1g
      let ladder_mag = mag(-v(miller_load_ladder)/v(miller_hold_ladder))
      let ladder_phase = 180/pi*cph(-v(miller_load_ladder)/v(miller_hold_ladder))
      let lumped_mag = mag(-v(miller_load_lumped)/v(miller_hold_lumped))
      let lumped_phase = 180/pi*cph(-v(miller_load_lumped)/v(miller_hold_lumped))
      wrdata hold_{$level}_{$error}_{$enable}.txt ladder_mag ladder_phase lumped_mag lumped_phase
    end
  end
end
.endc
.end
