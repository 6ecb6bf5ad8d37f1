# a corner with a process that no kit has
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "nokit"
vdd = 1.8
temp = 27

[[spec]]
name = "shifter_fall"
cell = "level_shifter"
figure = "delay.fall_ns"
max = 15
