# Lower channel's crossing configuration for tests/test_tables.py

[library]
cells = ["buffer_core"]
layout = "build/buffer_core.gds"
parasitics = "c"

[[corner]]
name = "sf_cold"
process = "sf"
vdd = 3.0
temp = -20

[[corner]]
name = "ff_low_hot"
process = "ff"
vdd = 3.0
temp = 85
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[spec]]
name = "settling_rise"
figure = "settle.rise_us"
max = 5.0
unit = "us"

[[spec]]
name = "stage1_rise_peak"
figure = "settle.stage1_rise_peak_mv"
max = 150.0
unit = "mV"
