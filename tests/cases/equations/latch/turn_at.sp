* Stand-in sense latch that decides for Q only above dI = turn, a fraction of the branch current
.subckt sense_latch CLK LEFT RIGHT Q QB VDD VSS
* hold the sensor drains at VDD
VLEFT VDD LEFT 0
VRIGHT VDD RIGHT 0

* sense the steering as a fraction of the branch current
BFRAC FRAC VSS V = (i(VLEFT) - i(VRIGHT)) / {ibranch}

* drive the winning output with the clock
BQ QDRIVE VSS V = (v(FRAC) > {turn}) ? v(CLK) : 0
BQB QBDRIVE VSS V = (v(FRAC) > {turn}) ? 0 : v(CLK)
RQ QDRIVE Q 100
RQB QBDRIVE QB 100
.ends
