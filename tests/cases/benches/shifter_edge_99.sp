* Stand-in level shifter that rises 99 ns after the input, inside the window, and falls 101 ns after it, past the window
.subckt level_shifter A Y VDD VDDIO VSS
.param rise=149.5n
.param fall=251.5n
VY YDRIVE VSS PWL(0 0 {rise - 0.05n} 0 {rise + 0.05n} {vddio} {fall - 0.05n} {vddio} {fall + 0.05n} 0)
RY YDRIVE Y 100
.ends
