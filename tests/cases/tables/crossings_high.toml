# Upper channel's crossing configuration for tests/test_tables.py, schematic only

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
name = "settling_fall"
figure = "settle.fall_us"
max = 5.0
unit = "us"

[[spec]]
name = "inn_headroom"
figure = "offset.inn_vds_v"
min = 0.15
unit = "V"
