* Stand-in sense latch that decides for Q only above dI = turn, a fraction of the branch current
.subckt sense_latch CLK LEFT RIGHT Q QB VDD VSS
* hold the sensor drains at VDD
VLEFT VDD LEFT 0
VRIGHT VDD RIGHT 0
.param qend={dfrac > turn ? vdd : 0}
.param qbend={dfrac > turn ? 0 : vdd}
* drive the outputs after the clock edge
VQ QDRIVE VSS PWL(0 0 45n 0 45.1n {qend})
VQB QBDRIVE VSS PWL(0 0 45n 0 45.1n {qbend})
RQ QDRIVE Q 100
RQB QBDRIVE QB 100
.ends
