loop phase margin, drivers at rest, ladder and 100 pF lumped, upper channel
.include spice/buffer_core_high.spice
.include benches/high/channel.spice

vdac dac 0 {vdd - 0.85}

* a second reference for the second copy
iref_lumped vdd iref_lumped 1u
rref_lumped vdd iref_lumped 10meg

* loop broken at inn by a series source, one copy for each load
vbreak_ladder inn_ladder out_ladder dc 0 ac 1
xladder_core in inn_ladder out_ladder iref vdd vss vdd_aux vss_aux vdd_source buffer_core_high
xladder out_ladder far ladder

vbreak_lumped inn_lumped out_lumped dc 0 ac 1
xlumped_core in inn_lumped out_lumped iref_lumped vdd vss vdd_aux vss_aux vdd_source buffer_core_high
clumped out_lumped 0 100p

.csparam supply = {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

* loop gain -v(out)/v(inn) with the input at each depth below vdd, margins taken by benches/phase_margin.py
foreach depth 0.2 0.85 1.5
  let level = supply - $depth
  alter vdac dc = $&level
  ac dec 50 10 100meg
  let ladder_mag = mag(-v(out_ladder)/v(inn_ladder))
  let ladder_phase = 180/pi*cph(-v(out_ladder)/v(inn_ladder))
  let lumped_mag = mag(-v(out_lumped)/v(inn_lumped))
  let lumped_phase = 180/pi*cph(-v(out_lumped)/v(inn_lumped))
  wrdata stability_{$depth}.txt ladder_mag ladder_phase lumped_mag lumped_phase
end
.endc
.end
