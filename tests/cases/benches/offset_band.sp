* Stand-in sense latch that decides for Q only for dI between +3 % and +6 % of the branch current
.subckt sense_latch CLK LEFT RIGHT Q QB VDD VSS
* hold the sensor drains at VDD
VLEFT VDD LEFT 0
VRIGHT VDD RIGHT 0

* sense the steering as a fraction of the branch current
BFRAC FRAC VSS V = (i(VLEFT) - i(VRIGHT)) / {ibranch}

* The outputs follow the clock instead of a ramp at a fixed time, because the clock rises at 3.6 ns in
* the offset bench and at 40.5 ns in the offset study.
BQ QDRIVE VSS V = (v(FRAC) > 0.03 && v(FRAC) < 0.06) ? v(CLK) : 0
BQB QBDRIVE VSS V = (v(FRAC) > 0.03 && v(FRAC) < 0.06) ? 0 : v(CLK)
RQ QDRIVE Q 100
RQB QBDRIVE QB 100
.ends
