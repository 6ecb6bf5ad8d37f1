# a row that names a corner the file does not define
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "shifter_fall"
cell = "level_shifter"
figure = "delay.fall_ns"
max = 15
corners = ["tt", "slow"]
