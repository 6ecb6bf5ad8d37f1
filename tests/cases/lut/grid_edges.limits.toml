# Rows on and just past the edges of the gm/ID grids
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
params = {vddio = 5.0}

[[spec]]
name = "thin_edge"
cell = "sense_latch"
figure = "decision.resolve_ns"
max = 50
at = {vdd = [2.0, 2.05]}

[[spec]]
name = "thin_edge_reversed"
cell = "sense_latch"
figure = "decision.resolve_ns"
max = 50
at = {vdd = [2.05, 2.0]}

[[spec]]
name = "thin_edge_sampled"
cell = "sense_latch"
figure = "decision.correct_8pct"
min = 1
samples = 3
at = {vdd = 2.05}

[[spec]]
name = "thick_vgs_edge"
cell = "level_shifter"
figure = "delay.rise_ns"
max = 15
at = {vddio = [5.2, 5.25]}

[[spec]]
name = "thick_vds_edge"
cell = "level_shifter"
figure = "delay.fall_ns"
max = 15
at = {vddio = [5.3, 5.25]}

[[spec]]
name = "hot"
cell = "level_shifter"
figure = "static.low_ua"
max = 1
at = {temp = [125, 126]}

[[spec]]
name = "cold"
cell = "level_shifter"
figure = "static.high_ua"
max = 1
at = {temp = [-41, -40]}
