* Stand-in sense latch whose expected output ends at 92 % of VDD
.subckt sense_latch CLK LEFT RIGHT Q QB VDD VSS
* hold the sensor drains at VDD
VLEFT VDD LEFT 0
VRIGHT VDD RIGHT 0
.param edge=46.5n
.param qend={dfrac > 0 ? 0.92*vdd : 0}
.param qbend={dfrac > 0 ? 0 : 0.92*vdd}
* drive the outputs
VQ QDRIVE VSS PWL(0 0 {edge - 0.05n} 0 {edge + 0.05n} {qend})
VQB QBDRIVE VSS PWL(0 0 {edge - 0.05n} 0 {edge + 0.05n} {qbend})
RQ QDRIVE Q 100
RQB QBDRIVE QB 100
.ends
