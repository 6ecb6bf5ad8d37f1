* Stand-in level shifter with VDDIO shorted to VDD, which ngspice cannot solve
.subckt level_shifter A Y VDD VDDIO VSS
VSHORT VDDIO VDD 0
RY Y VSS 100
.ends
