# one static row of the level shifter at a VDD above the 1.8 V tables
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "shifter_static_low"
cell = "level_shifter"
figure = "static.low_ua"
max = 1
unit = "uA"
at = {temp = [27], vdd = [2.05], vddio = [5.0]}
