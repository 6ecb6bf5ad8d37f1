* Stand-in level shifter that never switches, with Y held low
.subckt level_shifter A Y VDD VDDIO VSS
RY Y VSS 100
.ends
