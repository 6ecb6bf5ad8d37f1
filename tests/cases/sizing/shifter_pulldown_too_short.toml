# pulldown is shorter than the kit's 0.5 um for a 5 V nfet
[sense_latch.pair_nfet]
w = 1.0
l = 2.0
m = 2

[sense_latch.pair_pfet]
w = 1.0
l = 1.0
m = 2

[sense_latch.precharge]
w = 0.42
l = 0.15
m = 2

[sense_latch.foot]
w = 0.42
l = 4.0
m = 1

[sense_latch.clock_nfet]
w = 0.42
l = 0.15
m = 1

[sense_latch.clock_pfet]
w = 0.84
l = 0.15
m = 1

[sense_latch.output_nfet]
w = 0.42
l = 0.15
m = 1

[sense_latch.output_pfet]
w = 0.84
l = 0.15
m = 1

[level_shifter.complement_nfet]
w = 0.42
l = 0.15
m = 1

[level_shifter.complement_pfet]
w = 0.84
l = 0.15
m = 1

[level_shifter.true_nfet]
w = 0.42
l = 0.15
m = 1

[level_shifter.true_pfet]
w = 0.84
l = 0.15
m = 1

[level_shifter.pulldown]
w = 2.0
l = 0.4
m = 1

[level_shifter.load]
w = 0.42
l = 1.0
m = 1

[level_shifter.output_nfet]
w = 1.0
l = 0.5
m = 1

[level_shifter.output_pfet]
w = 2.0
l = 0.5
m = 1
