quiescent supply current, input at 0.85 V
.include spice/buffer_core.spice
.include benches/channel.spice

* DAC held at mid scale
vdac dac 0 0.85

xcore in out out iref vdd 0 vdd_aux vss_aux vss_sink buffer_core
xload out far ladder

.control
set num_threads=1
save vdd#branch vsink#branch iref
tran 20n 30u

* vdd carries the driver pins too, so it is the whole channel
meas tran supply avg vdd#branch from=25u to=30u
meas tran reference avg v(iref) from=25u to=30u
meas tran sink avg vsink#branch from=25u to=30u
let supply_ua = abs(supply)*1e6
let ref_diode_ua = 1 + reference/10e6*1e6
let sink_ua = abs(sink)*1e6
echo "supply_ua = $&supply_ua"
echo "ref_diode_ua = $&ref_diode_ua"
echo "sink_ua = $&sink_ua"
.endc
.end
