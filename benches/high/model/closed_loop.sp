model blocks of the upper channel with the loop closed: systematic offset and output noise
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include benches/high/channel.spice

* vdac's value is vdd less the DAC level, and every voltage is written from vdd, as in the open-loop deck
vdac vdd dac dc 0.85 ac 1

xcore in out out iref vdd vss vdd_aux vss_aux vdd_source buffer_core_high
xload out far ladder

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* systematic offset over the input range
dc vdac 0.2 1.5005 50m
wrdata model_offset.txt v(vdd,out)

* output noise density at the far end
noise v(far) vdac dec 20 1 1meg
setplot noise1
wrdata model_noise.txt onoise_spectrum
.endc
.end
