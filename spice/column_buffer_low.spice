* column_buffer_low: unity-gain channel, driver and output-stage pins on the channel supplies
.include buffer_core.spice

.subckt column_buffer_low in out iref vdd vss
xcore in out out iref vdd vss vdd vss vss buffer_core
.ends column_buffer_low
