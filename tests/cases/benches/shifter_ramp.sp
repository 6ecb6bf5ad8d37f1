* Stand-in level shifter whose output slews at 0.5 V/ns, so its crossing times follow the VDDIO/2 threshold
* Y starts to rise 1 ns after the input rises and to fall 3 ns after it falls, so the delays
* are 6 ns and 8 ns at VDDIO 5.0 V, and 5 ns and 7 ns at VDDIO 4.0 V.
.subckt level_shifter A Y VDD VDDIO VSS
.param rise=51.5n
.param fall=153.5n
.param slew={2n * vddio}
VY YDRIVE VSS PWL(0 0 {rise} 0 {rise + slew} {vddio} {fall} {vddio} {fall + slew} 0)
RY YDRIVE Y 100
.ends
