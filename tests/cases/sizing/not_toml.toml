# a table header that is never closed
[sense_latch.pair_nfet]
w = 1.0
l = 2.0
m = 2

[sense_latch.pair_pfet]
w = 1.0
l = 1.0
m = 2

[sense_latch.precharge
w = 0.42
l = 0.15
m = 2

[sense_latch.foot]
w = 0.42
l = 2.0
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
