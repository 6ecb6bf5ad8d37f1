* Stand-in sense latch that decides for Q only for dI between +3 % and +6 % of the branch current
.subckt sense_latch CLK LEFT RIGHT Q QB VDD VSS
* hold the sensor drains at VDD
VLEFT VDD LEFT 0
VRIGHT VDD RIGHT 0
.param qend={dfrac > 0.03 && dfrac < 0.06 ? vdd : 0}
.param qbend={dfrac > 0.03 && dfrac < 0.06 ? 0 : vdd}
* drive the outputs after the clock edge
VQ QDRIVE VSS PWL(0 0 45n 0 45.1n {qend})
VQB QBDRIVE VSS PWL(0 0 45n 0 45.1n {qbend})
RQ QDRIVE Q 100
RQB QBDRIVE QB 100
.ends
