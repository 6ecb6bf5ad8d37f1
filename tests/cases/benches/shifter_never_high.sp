* Stand-in level shifter that never switches, with Y held at VDDIO
.subckt level_shifter A Y VDD VDDIO VSS
RY Y VDDIO 100
.ends
