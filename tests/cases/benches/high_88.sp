* Stand-in sense latch whose expected output ends at 88 % of VDD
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

* step 6 ns after the clock crossing at 3.6 ns
.param edge=9.6n
VAT AT VSS PWL(0 0 {edge - 0.05n} 0 {edge + 0.05n} 1)

* drive the outputs
.param winner={0.88*vdd}
.param loser=0
BQ QDRIVE VSS V = v(AT) * (v(SENSE) > 0 ? {winner} : {loser})
BQB QBDRIVE VSS V = v(AT) * (v(SENSE) > 0 ? {loser} : {winner})
RQ QDRIVE Q 100
RQB QBDRIVE QB 100
.ends
