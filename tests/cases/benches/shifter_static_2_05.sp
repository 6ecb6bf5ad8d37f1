* Stand-in level shifter that draws 2.0 uA with the input low and 0.5 uA with it high, from both supplies
* The low current is 1.2 uA from VDD and 0.8 uA from VDDIO, the high current 0.2 uA and 0.3 uA.
.subckt level_shifter A Y VDD VDDIO VSS
IVDD VDD VSS 1.2u
GVDD VDD VSS A VSS {-1.0e-6 / vdd}
IVDDIO VDDIO VSS 0.8u
GVDDIO VDDIO VSS A VSS {-0.5e-6 / vdd}
RY Y VSS 100k
.ends
