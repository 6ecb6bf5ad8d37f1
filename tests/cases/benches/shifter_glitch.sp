* Stand-in level shifter whose output glitches through VDDIO/2 and back before it settles
* Each edge starts with a runt to 40 % of the swing that stays short of VDDIO/2. Y then rises
* through VDDIO/2 at 3 ns, falls back at 4 ns and rises for good at 7 ns after the input rises,
* and falls through at 5 ns, comes back at 6 ns and falls for good at 9 ns after it falls.
.subckt level_shifter A Y VDD VDDIO VSS
.param up=50.5n
.param down=150.5n
.param low={0.4 * vddio}
.param high={0.6 * vddio}
VY YDRIVE VSS PWL(0 0
+ {up + 0.95n} 0 {up + 1.05n} {low} {up + 1.95n} {low} {up + 2.05n} 0
+ {up + 2.95n} 0 {up + 3.05n} {vddio} {up + 3.95n} {vddio} {up + 4.05n} 0
+ {up + 6.95n} 0 {up + 7.05n} {vddio}
+ {down + 0.95n} {vddio} {down + 1.05n} {high} {down + 1.95n} {high} {down + 2.05n} {vddio}
+ {down + 4.95n} {vddio} {down + 5.05n} 0 {down + 5.95n} 0 {down + 6.05n} {vddio}
+ {down + 8.95n} {vddio} {down + 9.05n} 0)
RY YDRIVE Y 100
.ends
