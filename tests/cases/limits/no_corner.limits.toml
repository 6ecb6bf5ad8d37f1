# a limits file without corners
kind = "analog"
kit = "sky130"

[[spec]]
name = "shifter_fall"
cell = "level_shifter"
figure = "delay.fall_ns"
max = 15
