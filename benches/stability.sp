loop phase margin, drivers at rest, ladder and 100 pF lumped
.include spice/buffer_core.spice
.include benches/channel.spice

vdac dac 0 0.85

* a second reference for the second copy
iref_lumped iref_lumped 0 1u
rref_lumped iref_lumped 0 10meg

* loop broken at inn by a series source, one copy for each load
vbreak_ladder inn_ladder out_ladder dc 0 ac 1
xladder_core in inn_ladder out_ladder iref vdd 0 vdd_aux vss_aux vss_sink buffer_core
xladder out_ladder far ladder

vbreak_lumped inn_lumped out_lumped dc 0 ac 1
xlumped_core in inn_lumped out_lumped iref_lumped vdd 0 vdd_aux vss_aux vss_sink buffer_core
clumped out_lumped 0 100p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

* loop gain -v(out)/v(inn) at each input level, margins taken by benches/phase_margin.py
foreach level 0.2 0.85 1.5
  alter vdac dc=$level
  ac dec 50 10 100meg
  let ladder_mag = mag(-v(out_ladder)/v(inn_ladder))
  let ladder_phase = 180/pi*cph(-v(out_ladder)/v(inn_ladder))
  let lumped_mag = mag(-v(out_lumped)/v(inn_lumped))
  let lumped_phase = 180/pi*cph(-v(out_lumped)/v(inn_lumped))
  wrdata stability_{$level}.txt ladder_mag ladder_phase lumped_mag lumped_phase
end
.endc
.end
