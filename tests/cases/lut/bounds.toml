# Length bounds on and just past the ends of the length axes
variant = "encoder-5v"

[bounds.sense_latch.foot]
l = [0.15, 20.0]

[bounds.sense_latch.pair_nfet]
l = [1.0, 20.5]

[bounds.level_shifter.pulldown]
l = [0.49, 2.0]

[bounds.level_shifter.load]
w = [0.42, 4.0]
l = [0.5, 20.0]
