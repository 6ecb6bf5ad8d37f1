* Stand-in sense latch that sets Q at -8 % too, where QB is expected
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

* set Q above 0 and below -5 %
BQHIGH QHIGH VSS V = (v(SENSE) > 0 || v(SENSE) < -0.05) ? 1 : 0

* drive the outputs
BQ QDRIVE VSS V = {vdd} * v(AT) * v(QHIGH)
BQB QBDRIVE VSS V = {vdd} * v(AT) * (1 - v(QHIGH))
RQ QDRIVE Q 100
RQB QBDRIVE QB 100
.ends
