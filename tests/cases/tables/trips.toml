# Trip sweep configuration for tests/test_tables.py, four samples at two corners

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 3.6
temp = 85
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[spec]]
name = "up_trip"
figure = "trips.up_trip_mv"
min = 0.0
samples = 4

[[spec]]
name = "down_trip"
figure = "trips.down_trip_mv"
max = 0.0
samples = 4

[[spec]]
name = "dead_band"
figure = "trips.dead_band_mv"
min = 0.0
samples = 4
