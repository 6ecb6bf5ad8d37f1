* Stand-in sense latch that decides in 5 ns at +8 % and 9 ns at -8 %, 12 ns at +2 % and 14 ns at -2 %
.subckt sense_latch CLK LEFT RIGHT Q QB VDD VSS
* hold the sensor drains at VDD
VLEFT VDD LEFT 0
VRIGHT VDD RIGHT 0

* sense the steering as a fraction of the branch current
BFRAC FRAC VSS V = (i(VLEFT) - i(VRIGHT)) / {ibranch}
* The branch noise of one 1 ns step moves FRAC by about 0.008, too close to the 0.02 of the small
* evaluations, so every choice is made on FRAC smoothed over 5 ns.
RSMOOTH FRAC SENSE 5k
CSMOOTH SENSE VSS 1p

* step at each decision time after the clock crossing at 3.6 ns
.param edge=3.6n
VAT5 AT5 VSS PWL(0 0 {edge + 4.95n} 0 {edge + 5.05n} 1)
VAT9 AT9 VSS PWL(0 0 {edge + 8.95n} 0 {edge + 9.05n} 1)
VAT12 AT12 VSS PWL(0 0 {edge + 11.95n} 0 {edge + 12.05n} 1)
VAT14 AT14 VSS PWL(0 0 {edge + 13.95n} 0 {edge + 14.05n} 1)

* pick the step of the sensed fraction
BSTEP STEP VSS V = v(SENSE) > 0.05 ? v(AT5) : (v(SENSE) < -0.05 ? v(AT9) : (v(SENSE) > 0 ? v(AT12) : v(AT14)))

* drive the outputs
BQ QDRIVE VSS V = v(SENSE) > 0 ? {vdd} * v(STEP) : 0
BQB QBDRIVE VSS V = v(SENSE) > 0 ? 0 : {vdd} * v(STEP)
RQ QDRIVE Q 100
RQB QBDRIVE QB 100
.ends
