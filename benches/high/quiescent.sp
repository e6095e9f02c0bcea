quiescent supply current, input at vdd - 0.85 V, upper channel
.include spice/buffer_core_high.spice
.include benches/high/channel.spice

* DAC held at mid scale
vdac dac 0 {vdd - 0.85}

xcore in out out iref vdd vss vdd_aux vss_aux vdd_source buffer_core_high
xload out far ladder

.control
set num_threads=1
save vdd#branch vsource#branch v(iref) v(vdd)
tran 20n 30u

* vdd carries the driver and output pins and the reference source, so it is the whole channel
meas tran supply avg vdd#branch from=25u to=30u
meas tran reference avg v(iref) from=25u to=30u
meas tran rail avg v(vdd) from=25u to=30u
meas tran source avg vsource#branch from=25u to=30u
let supply_ua = abs(supply)*1e6
let ref_diode_ua = 1 + (rail - reference)/10e6*1e6
let source_ua = abs(source)*1e6
echo "supply_ua = $&supply_ua"
echo "ref_diode_ua = $&ref_diode_ua"
echo "source_ua = $&source_ua"
.endc
.end
