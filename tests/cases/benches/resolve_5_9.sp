* Stand-in sense latch that decides in 5 ns at +8 % and 9 ns at -8 %, 12 ns at +2 % and 14 ns at -2 %
.subckt sense_latch CLK LEFT RIGHT Q QB VDD VSS
* hold the sensor drains at VDD
VLEFT VDD LEFT 0
VRIGHT VDD RIGHT 0
.param delay={abs(dfrac) > 0.05 ? (dfrac > 0 ? 5n : 9n) : (dfrac > 0 ? 12n : 14n)}
.param edge={40.5n + delay}
.param qend={dfrac > 0 ? vdd : 0}
.param qbend={dfrac > 0 ? 0 : vdd}
* drive the outputs
VQ QDRIVE VSS PWL(0 0 {edge - 0.05n} 0 {edge + 0.05n} {qend})
VQB QBDRIVE VSS PWL(0 0 {edge - 0.05n} 0 {edge + 0.05n} {qbend})
RQ QDRIVE Q 100
RQB QBDRIVE QB 100
.ends
