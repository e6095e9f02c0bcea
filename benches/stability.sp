loop phase margin, drivers at rest, ladder and 100 pF lumped
.include spice/buffer_core.spice
.include benches/ladder.spice

vdd vdd 0 {vdd}
iref_ladder iref_ladder 0 1u
rref_ladder iref_ladder 0 10meg
iref_lumped iref_lumped 0 1u
rref_lumped iref_lumped 0 10meg
vdac dac 0 0.85
rdac dac in 20k

* loop broken at inn by a series source, one copy for each load
vbreak_ladder inn_ladder out_ladder dc 0 ac 1
xladder_core in inn_ladder out_ladder iref_ladder vdd 0 vdd 0 buffer_core
xladder out_ladder far ladder

vbreak_lumped inn_lumped out_lumped dc 0 ac 1
xlumped_core in inn_lumped out_lumped iref_lumped vdd 0 vdd 0 buffer_core
clumped out_lumped 0 100p

.control
set num_threads=1
let ladder_worst = 180
let lumped_worst = 180
let crossover_low = 1e12
foreach level 0.2 0.85 1.5
  alter vdac dc=$level
  ac dec 50 10 100meg

  * loop gain -v(out)/v(inn), margin at its unity crossing
  let ladder_gain = -v(out_ladder)/v(inn_ladder)
  let lumped_gain = -v(out_lumped)/v(inn_lumped)
  let ladder_mag = mag(ladder_gain)
  let lumped_mag = mag(lumped_gain)
  let ladder_phase = 180/pi*cph(ladder_gain)
  let lumped_phase = 180/pi*cph(lumped_gain)
  meas ac ladder_unity when ladder_mag=1 fall=1
  meas ac lumped_unity when lumped_mag=1 fall=1
  meas ac ladder_at find ladder_phase at=ladder_unity
  meas ac lumped_at find lumped_phase at=lumped_unity
  let ladder_margin = 180 + ladder_at
  let lumped_margin = 180 + lumped_at
  let ladder_khz = ladder_unity/1e3
  let lumped_khz = lumped_unity/1e3
  let dc_gain_db = db(ladder_mag[0])
  echo "level $level: ladder $&ladder_margin deg at $&ladder_khz kHz, lumped $&lumped_margin deg at $&lumped_khz kHz, gain $&dc_gain_db dB"
  if ladder_margin < ladder_worst
    let ladder_worst = ladder_margin
  end
  if lumped_margin < lumped_worst
    let lumped_worst = lumped_margin
  end
  if ladder_unity < crossover_low
    let crossover_low = ladder_unity
  end
end
let crossover_khz = crossover_low/1e3
echo "ladder_deg = $&ladder_worst"
echo "lumped_deg = $&lumped_worst"
echo "ladder_crossover_khz = $&crossover_khz"
.endc
.end
