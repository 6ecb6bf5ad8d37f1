* Stand-in level shifter that passes 10 uA from VDDIO into VDD in both states and draws nothing else
.subckt level_shifter A Y VDD VDDIO VSS
IFEED VDDIO VDD 10u
RY Y VSS 100k
.ends
