* Stand-in sense latch whose high output ends the last cycle at 91 % of VDD
* Q is the high output for qwins > 0, else QB.
.subckt sense_latch CLK LEFT RIGHT Q QB VDD VSS
* hold the sensor drains at VDD
VLEFT VDD LEFT 0
VRIGHT VDD RIGHT 0
.param qlevel={qwins > 0 ? vdd : 0}
.param qblevel={qwins > 0 ? 0 : vdd}
.param qlast={qwins > 0 ? 0.91*vdd : 0}
.param qblast={qwins > 0 ? 0 : 0.91*vdd}
* drive the outputs after every rising clock edge and low in every precharge
VQ QDRIVE VSS PWL(0 0
+ 504.95n 0 505.05n {qlevel} 1001.95n {qlevel} 1002.05n 0
+ 1504.95n 0 1505.05n {qlevel} 2001.95n {qlevel} 2002.05n 0
+ 2504.95n 0 2505.05n {qlevel} 3001.95n {qlevel} 3002.05n 0
+ 3504.95n 0 3505.05n {qlevel} 4001.95n {qlevel} 4002.05n 0
+ 4504.95n 0 4505.05n {qlast} 5001.95n {qlast} 5002.05n 0)
VQB QBDRIVE VSS PWL(0 0
+ 504.95n 0 505.05n {qblevel} 1001.95n {qblevel} 1002.05n 0
+ 1504.95n 0 1505.05n {qblevel} 2001.95n {qblevel} 2002.05n 0
+ 2504.95n 0 2505.05n {qblevel} 3001.95n {qblevel} 3002.05n 0
+ 3504.95n 0 3505.05n {qblevel} 4001.95n {qblevel} 4002.05n 0
+ 4504.95n 0 4505.05n {qblast} 5001.95n {qblast} 5002.05n 0)
RQ QDRIVE Q 100
RQB QBDRIVE QB 100
.ends
