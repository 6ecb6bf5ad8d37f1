* Stand-in sense latch whose low output rises 100 ns before the falling clock edge of cycle 3
.subckt sense_latch CLK LEFT RIGHT Q QB VDD VSS
* hold the sensor drains at VDD
VLEFT VDD LEFT 0
VRIGHT VDD RIGHT 0
* drive Q high in every evaluation and QB high at the end of cycle 3
VQ QDRIVE VSS PWL(0 0
+ 504.95n 0 505.05n {vdd} 1001.95n {vdd} 1002.05n 0
+ 1504.95n 0 1505.05n {vdd} 2001.95n {vdd} 2002.05n 0
+ 2504.95n 0 2505.05n {vdd} 3001.95n {vdd} 3002.05n 0
+ 3504.95n 0 3505.05n {vdd} 4001.95n {vdd} 4002.05n 0
+ 4504.95n 0 4505.05n {vdd} 5001.95n {vdd} 5002.05n 0)
VQB QBDRIVE VSS PWL(0 0 2899.95n 0 2900.05n {vdd} 3001.95n {vdd} 3002.05n 0)
RQ QDRIVE Q 100
RQB QBDRIVE QB 100
.ends
