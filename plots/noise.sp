output noise density at the far end, input at 0.85 V, for the PNGs that plots/plots.py generates
.include spice/buffer_core.spice
.include benches/channel.spice

vdac dac 0 dc 0.85 ac 1

xcore in out out iref vdd 0 vdd_aux vss_aux vss_sink buffer_core
xload out far ladder

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=9
noise v(far) vdac dec 20 1 1meg

setplot noise2
let output_uvrms = onoise_total*1e6
echo "output_uvrms = $&output_uvrms"

setplot noise1
let density = onoise_spectrum
wrdata noise.txt density
.endc
.end
