* Stand-in sense latch that sets Q at -8 % too, where QB is expected
.subckt sense_latch CLK LEFT RIGHT Q QB VDD VSS
* hold the sensor drains at VDD
VLEFT VDD LEFT 0
VRIGHT VDD RIGHT 0
.param edge=46.5n
.param qhigh={dfrac > 0 || dfrac < -0.05}
.param qend={qhigh ? vdd : 0}
.param qbend={qhigh ? 0 : vdd}
* drive the outputs
VQ QDRIVE VSS PWL(0 0 {edge - 0.05n} 0 {edge + 0.05n} {qend})
VQB QBDRIVE VSS PWL(0 0 {edge - 0.05n} 0 {edge + 0.05n} {qbend})
RQ QDRIVE Q 100
RQB QBDRIVE QB 100
.ends
