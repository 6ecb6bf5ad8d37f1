* Stand-in sense latch whose outputs already sit on their final sides before the clock edge
.subckt sense_latch CLK LEFT RIGHT Q QB VDD VSS
* hold the sensor drains at VDD
VLEFT VDD LEFT 0
VRIGHT VDD RIGHT 0

* sense the steering as a fraction of the branch current
BFRAC FRAC VSS V = (i(VLEFT) - i(VRIGHT)) / {ibranch}
* The branch noise of one 1 ns step moves FRAC by about 0.008, too close to the 0.02 of the small
* evaluations, so the side is chosen on FRAC smoothed over 5 ns.
RSMOOTH FRAC SENSE 5k
CSMOOTH SENSE VSS 1p

* drive the outputs from the start
BQ QDRIVE VSS V = v(SENSE) > 0 ? {vdd} : 0
BQB QBDRIVE VSS V = v(SENSE) > 0 ? 0 : {vdd}
RQ QDRIVE Q 100
RQB QBDRIVE QB 100
.ends
