* Stand-in level shifter of the wrong sense, whose Y follows not A 5 ns after each input crossing
.subckt level_shifter A Y VDD VDDIO VSS
.param fall=55.5n
.param rise=155.5n
VY YDRIVE VSS PWL(0 {vddio} {fall - 0.05n} {vddio} {fall + 0.05n} 0 {rise - 0.05n} 0 {rise + 0.05n} {vddio})
RY YDRIVE Y 100
.ends
