* Stand-in level shifter that rises 101 ns after the input, past the window, and falls 99 ns after it, inside the window
.subckt level_shifter A Y VDD VDDIO VSS
.param rise=151.5n
.param fall=249.5n
VY YDRIVE VSS PWL(0 0 {rise - 0.05n} 0 {rise + 0.05n} {vddio} {fall - 0.05n} {vddio} {fall + 0.05n} 0)
RY YDRIVE Y 100
.ends
