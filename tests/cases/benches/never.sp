* Stand-in sense latch that never decides
.subckt sense_latch CLK LEFT RIGHT Q QB VDD VSS
* hold the sensor drains at VDD
VLEFT VDD LEFT 0
VRIGHT VDD RIGHT 0
* hold both outputs low
RQ Q VSS 100
RQB QB VSS 100
.ends
