offset over the input range, curve for the PNGs that plots/plots.py generates
.include spice/buffer_core.spice
.include benches/channel.spice

vdac dac 0 0.85

xcore in out out iref vdd 0 vdd_aux vss_aux vss_sink buffer_core
xload out far ladder

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=9
dc vdac 0.2 1.5 0.01

* no DC current flows in the DAC resistor or the ladder, so this is also far end less DAC level
let offset_mv = (v(out) - v(in))*1e3
let systematic_mv = vecmax(abs(offset_mv))
echo "systematic_mv = $&systematic_mv"
wrdata offset.txt offset_mv
.endc
.end
