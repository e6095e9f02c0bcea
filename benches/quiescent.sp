quiescent supply current, input at 0.85 V
.include spice/column_buffer_low.spice
.include benches/ladder.spice

* supply and reference
vdd vdd 0 {vdd}
iref iref 0 1u
rref iref 0 10meg

* DAC held at mid scale
vdac dac 0 0.85
rdac dac in 20k

xdut in out iref vdd 0 column_buffer_low
xload out far ladder

.control
set num_threads=1
option method=gear reltol=1e-4
save vdd#branch iref @n.xdut.xcore.xpair.xmtail.nsg13_hv_pmos[ids] @n.xdut.xcore.xstage.xmsource.nsg13_hv_pmos[ids]
tran 20n 30u
meas tran supply avg vdd#branch from=25u to=30u
meas tran reference avg v(iref) from=25u to=30u
let supply_ua = abs(supply)*1e6
let ref_diode_ua = 1 + reference/10e6*1e6
echo "supply_ua = $&supply_ua"
echo "ref_diode_ua = $&ref_diode_ua"

* tail and second-stage source against their ratios of 6 and 15
meas tran tail avg @n.xdut.xcore.xpair.xmtail.nsg13_hv_pmos[ids] from=25u to=30u
meas tran source avg @n.xdut.xcore.xstage.xmsource.nsg13_hv_pmos[ids] from=25u to=30u
let tail_ua = abs(tail)*1e6
let source_ua = abs(source)*1e6
echo "tail_ua = $&tail_ua"
echo "source_ua = $&source_ua"

* junction areas come from the kit's model when left at zero, so check one
op
let pair_drain_area_um2 = @n.xdut.xcore.xpair.xminp.nsg13_hv_pmos[ad]*1e12
echo "pair_drain_area_um2 = $&pair_drain_area_um2"
.endc
.end
