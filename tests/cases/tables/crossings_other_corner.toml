# A crossing named as in crossings_low.toml but at another supply, which the tables must refuse

[[corner]]
name = "sf_cold"
process = "sf"
vdd = 3.3
temp = -20

[[spec]]
name = "settling_fall"
figure = "settle.fall_us"
max = 5.0
unit = "us"
