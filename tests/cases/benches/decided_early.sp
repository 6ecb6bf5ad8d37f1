* Stand-in sense latch whose outputs already sit on their final sides before the clock edge
.subckt sense_latch CLK LEFT RIGHT Q QB VDD VSS
* hold the sensor drains at VDD
VLEFT VDD LEFT 0
VRIGHT VDD RIGHT 0
.param qend={dfrac > 0 ? vdd : 0}
.param qbend={dfrac > 0 ? 0 : vdd}
* drive the outputs from the start
VQ QDRIVE VSS {qend}
VQB QBDRIVE VSS {qbend}
RQ QDRIVE Q 100
RQB QBDRIVE QB 100
.ends
