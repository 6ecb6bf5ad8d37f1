* Stand-in sense latch that draws 2.00 uA from VDD
.subckt sense_latch CLK LEFT RIGHT Q QB VDD VSS
* feed the sensor drains from VDD, so their current passes through the supply
VLEFT VDD LEFT 0
VRIGHT VDD RIGHT 0
* draw the latch current
ILATCH VDD VSS 2u
* tie the outputs low
RQ Q VSS 100k
RQB QB VSS 100k
.ends
