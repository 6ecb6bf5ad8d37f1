* Stand-in level shifter whose output rises 5 ns after the input and falls back 20 ns after it
.subckt level_shifter A Y VDD VDDIO VSS
.param up=50.5n
VY YDRIVE VSS PWL(0 0 {up + 4.95n} 0 {up + 5.05n} {vddio} {up + 19.95n} {vddio} {up + 20.05n} 0)
RY YDRIVE Y 100
.ends
