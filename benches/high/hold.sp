Miller hold loop gain, hold enabled, loop broken at miller between the hold and Rz, Cc, upper channel
.include build/bias_mirror_high.spice
.include build/input_pair_high.spice
.include build/second_stage_high.spice
.include build/charge_comparator_high.spice
.include build/discharge_comparator_high.spice
.include benches/high/channel.spice

* the five leaves of buffer_core_high, with miller split at the hold's port and both gate nodes brought out
.subckt hold_core_high inp inn out iref vdd vss vdd_aux vss_aux vdd_source up_gate down_gate miller_hold miller_load
xbias vss iref nbias bias_mirror_high
xpair vdd vss inp inn nbias mirror stage1 input_pair_high
xstage vdd vss vdd_source stage1 nbias out miller_load second_stage_high
xcharge vdd vss vdd_aux mirror nbias out up_gate down_gate charge_comparator_high
xdischarge vdd vss vss_aux mirror nbias out down_gate up_gate miller_hold discharge_comparator_high
.ends hold_core_high

* input, output level and enables, set in the loop below
vdac dac 0 {vdd - 0.85}
vlevel level 0 {vdd - 0.85}
vdown down_gate 0 {vdd}
vup up_gate 0 {vdd}

* a second reference for the second copy
iref_lumped vdd iref_lumped 1u
rref_lumped vdd iref_lumped 10meg

* out held at its level through 1 GH, as in the lower channel's hold bench
vbreak_ladder miller_load_ladder miller_hold_ladder dc 0 ac 1
xladder_core in out_ladder out_ladder iref vdd vss vdd_aux vss_aux vdd_source up_gate down_gate miller_hold_ladder miller_load_ladder hold_core_high
lladder level out_ladder 1g
xladder out_ladder far ladder

vbreak_lumped miller_load_lumped miller_hold_lumped dc 0 ac 1
xlumped_core in out_lumped out_lumped iref_lumped vdd vss vdd_aux vss_aux vdd_source up_gate down_gate miller_hold_lumped miller_load_lumped hold_core_high
llumped level out_lumped 1g
clumped out_lumped 0 100p

* The up_gate enable is set only by a deep pull-up gate and then kept until up_gate is back within
* about 1 V of vdd. At half drive the operating point is bistable, so we start it in the kept state.
.nodeset v(xladder_core.xdischarge.sense)=1 v(xlumped_core.xdischarge.sense)=1

.csparam supply = {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

* Output at each depth below vdd. Fall direction: down_gate at vdd or vdd/2, input at the level or
* 0.2 V below it. Rise direction: up_gate at vss or vdd/2, down_gate off, input at the level or 0.2 V
* above it, so that M10p is in strong inversion. Margins are taken by benches/hold_margin.py.
foreach depth 0.2 0.85 1.5
  foreach error 0 0.2
    foreach up 0 1
      foreach drive 1 0.5
        let level = supply - $depth
        if $up = 1
          set side = up
          let input = level + $error
          let up_gate = supply*(1 - $drive)
          let down_gate = 0
        else
          set side = down
          let input = level - $error
          let up_gate = supply
          let down_gate = supply*$drive
        end
        alter vlevel dc = $&level
        alter vdac dc = $&input
        alter vup dc = $&up_gate
        alter vdown dc = $&down_gate
        ac dec 50 1k 1g
        let ladder_mag = mag(-v(miller_load_ladder)/v(miller_hold_ladder))
        let ladder_phase = 180/pi*cph(-v(miller_load_ladder)/v(miller_hold_ladder))
        let lumped_mag = mag(-v(miller_load_lumped)/v(miller_hold_lumped))
        let lumped_phase = 180/pi*cph(-v(miller_load_lumped)/v(miller_hold_lumped))
        wrdata hold_{$side}_{$depth}_{$error}_{$drive}.txt ladder_mag ladder_phase lumped_mag lumped_phase
      end
    end
  end
end
.endc
.end
