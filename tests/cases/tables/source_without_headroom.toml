# An upper sign-off configuration without the inn_headroom row, for tests/test_configure.py
kind = "models"
kit = "ihp-sg13g2"

[library]
cells = ["input_pair_high"]
schematic = "build/{cell}.spice"
bench = "quiescent"
reason = "it has no logic"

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

[[bench]]
name = "quiescent"
deck = "benches/high/quiescent.sp"

[[bench]]
name = "settle"
deck = "benches/high/settle.sp"

[[bench]]
name = "offset"
deck = "benches/high/offset.sp"

[[bench]]
name = "stability"
deck = "benches/high/stability.sp"

[[bench]]
name = "function"
deck = "benches/high/function.sp"

[[spec]]
name = "settling_fall"
figure = "settle.fall_us"
max = 5.0
unit = "us"

[[spec]]
name = "inn_headroom_typical"
figure = "offset.inn_vds_v"
min = 0.15
unit = "V"
corners = ["tt"]
reason = "held at the typical corner only, which the crossings can't use"
