* Stand-in level shifter that draws 1.05 uA in both states, 0.6 uA from VDD and 0.45 uA from VDDIO
.subckt level_shifter A Y VDD VDDIO VSS
IVDD VDD VSS 0.6u
IVDDIO VDDIO VSS 0.45u
RY Y VSS 100k
.ends
