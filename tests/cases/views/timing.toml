# Written by siksize views from build/signoff/encoder-5v/report.json; edits are overwritten
[run]
signoff = "1.6c"
verdict = "OPEN"
commit = "fe65406"
[sense_latch]
resolve_ns = 20.15
[level_shifter]
rise_ns = 2.44
fall_ns = 1.99
