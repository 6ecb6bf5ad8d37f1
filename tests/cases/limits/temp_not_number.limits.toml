# a corner whose temperature is text
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = "hot"

[[spec]]
name = "shifter_fall"
cell = "level_shifter"
figure = "delay.fall_ns"
max = 15
