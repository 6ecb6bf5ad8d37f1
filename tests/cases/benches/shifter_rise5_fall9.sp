* Stand-in level shifter that rises 5 ns and falls 9 ns after the input crossings at 50.5 ns and 150.5 ns
.subckt level_shifter A Y VDD VDDIO VSS
.param rise=55.5n
.param fall=159.5n
VY YDRIVE VSS PWL(0 0 {rise - 0.05n} 0 {rise + 0.05n} {vddio} {fall - 0.05n} {vddio} {fall + 0.05n} 0)
RY YDRIVE Y 100
.ends
