model blocks with the loop closed: systematic offset and output noise
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include benches/channel.spice

vdac dac 0 dc 0.85 ac 1

xcore in out out iref vdd 0 vdd_aux vss_aux vss_sink buffer_core
xload out far ladder

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* systematic offset over the input range
dc vdac 0.2 1.5005 50m
wrdata model_offset.txt v(out)

* output noise density at the far end
noise v(far) vdac dec 20 1 1meg
setplot noise1
wrdata model_noise.txt onoise_spectrum
.endc
.end
