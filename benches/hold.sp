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
.subckt hold_core inp inn out iref vdd vss vdd_aux vss_aux vss_sink up_gate down_gate miller_hold miller_load
xbias vdd iref pbias bias_mirror
xpair vdd vss inp inn pbias mirror stage1 input_pair
xstage vdd vss stage1 pbias out vss_sink miller_load second_stage
xcharge vdd vss vdd_aux mirror pbias out up_gate down_gate miller_hold charge_comparator
xdischarge vdd vss vss_aux mirror pbias out down_gate up_gate discharge_comparator
.ends hold_core

* input, output level and both comparator nodes, set in the loop below
vdac dac 0 0.85
vlevel level 0 0.85
vup up_gate 0 0
vdown down_gate 0 0

* a second reference for the second copy
iref_lumped iref_lumped 0 1u
rref_lumped iref_lumped 0 10meg

* The output is held at its level through 1 GH, so the drivers' current has a DC path
* while the column or the lumped load and the output devices load out above a few Hz.
vbreak_ladder miller_load_ladder miller_hold_ladder dc 0 ac 1
xladder_core in out_ladder out_ladder iref vdd 0 vdd_aux vss_aux vss_sink up_gate down_gate miller_hold_ladder miller_load_ladder hold_core
lladder level out_ladder 1g
xladder out_ladder far ladder

vbreak_lumped miller_load_lumped miller_hold_lumped dc 0 ac 1
xlumped_core in out_lumped out_lumped iref_lumped vdd 0 vdd_aux vss_aux vss_sink up_gate down_gate miller_hold_lumped miller_load_lumped hold_core
llumped level out_lumped 1g
clumped out_lumped 0 100p

.csparam supply = {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

* Each edge's comparator node drives the hold: up_gate on a rise (input at the level or 0.2 V
* above it, down_gate off), down_gate on a fall (input at the level or 0.2 V below it, up_gate off).
* Full drive puts the node on its rail. Half drive puts it where the driver carries half of its
* full-drive current, found by a DC sweep, because the hold's enables follow the driver and a fixed
* voltage would leave the hold anywhere from off to full over the corners.
* Margins are taken by benches/hold_margin.py.
foreach sense 1 -1
  if $sense > 0
    set direction = up
  else
    set direction = down
  end
  foreach level 0.2 0.85 1.5
    foreach error 0 0.2
      let input = $level + $sense*$error
      alter vlevel dc = $level
      alter vdac dc = $&input
      if $sense > 0
        alter vdown dc = 0
        dc vup 0 $&supply 0.005
        let drive = vpull_up#branch
        let full_drive = drive[0]
        let half_current = full_drive/2
        let half_gate = -1
        meas dc half_gate when drive=$&half_current fall=1
      else
        alter vup dc = $&supply
        dc vdown 0 $&supply 0.005
        let drive = vpull_down#branch
        let full_drive = drive[length(drive) - 1]
        let half_current = full_drive/2
        let half_gate = -1
        meas dc half_gate when drive=$&half_current rise=1
      end
      set half_gate = $&half_gate
      set full_gate = 0
      if $sense < 0
        set full_gate = $&supply
      end

      * a half drive that was not found leaves its file out, so the post step fails
      foreach enable 1 0.5
        set gate = $full_gate
        if $enable < 1
          set gate = $half_gate
        end
        if $gate >= 0
          if $sense > 0
            alter vup dc = $gate
          else
            alter vdown dc = $gate
          end
          ac dec 50 1k 1g
          let ladder_mag = mag(-v(miller_load_ladder)/v(miller_hold_ladder))
          let ladder_phase = 180/pi*cph(-v(miller_load_ladder)/v(miller_hold_ladder))
          let lumped_mag = mag(-v(miller_load_lumped)/v(miller_hold_lumped))
          let lumped_phase = 180/pi*cph(-v(miller_load_lumped)/v(miller_hold_lumped))
          wrdata hold_{$direction}_{$level}_{$error}_{$enable}.txt ladder_mag ladder_phase lumped_mag lumped_phase
        end
      end
    end
  end
end
.endc
.end
