* column_buffer_high: unity-gain upper channel, driver and output-stage pins on the channel supplies
.include buffer_core_high.spice

.subckt column_buffer_high in out iref vdd vss
xcore in out out iref vdd vss vdd vss vdd buffer_core_high
.ends column_buffer_high
