* Stand-in sense latch whose outputs cross back and forth before they settle
* The expected output rises 4 ns after the clock crossing, falls at 6 ns and rises
* for good at 8 ns. The other output rises at 3 ns and falls for good at 10 ns.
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

* shape both outputs from the clock crossing at 3.6 ns
.param t0=3.6n
VWIN WDRIVE VSS PWL(0 0 {t0 + 3.95n} 0 {t0 + 4.05n} {vdd} {t0 + 5.95n} {vdd} {t0 + 6.05n} 0 {t0 + 7.95n} 0 {t0 + 8.05n} {vdd})
VLOSE LDRIVE VSS PWL(0 0 {t0 + 2.95n} 0 {t0 + 3.05n} {vdd} {t0 + 9.95n} {vdd} {t0 + 10.05n} 0)

* drive the outputs
BQ QDRIVE VSS V = v(SENSE) > 0 ? v(WDRIVE) : v(LDRIVE)
BQB QBDRIVE VSS V = v(SENSE) > 0 ? v(LDRIVE) : v(WDRIVE)
RQ QDRIVE Q 100
RQB QBDRIVE QB 100
.ends
