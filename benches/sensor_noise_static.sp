Sensor branch noise static testbench

* supplies, with both sensor drains held at the supply
.param vdd=1.8
VSS VSS 0 0
VLEFT LEFT VSS {vdd}
VRIGHT RIGHT VSS {vdd}

* sensor halves with their gate bias from a supply of their own
.include sensor_model.sp

* branch noise, each source with a 0 V probe in series
* TYPE 2 is the Gaussian draw with PARAM1 as its sigma. TYPE 1 draws uniformly within +-PARAM1,
* which realises a third of the power with no tails, so it must not be used for the branch noise.
.include ../designs/encoder-5v/noise.sp
INL LEFT NL dc 0 trrandom(2 {noise_step} 0 {inoise_sigma} 0)
VNL NL VSS 0
INR RIGHT NR dc 0 trrandom(2 {noise_step} 0 {inoise_sigma} 0)
VNR NR VSS 0

* The per-cycle sources draw every two white steps here, not every 1 us as in the decision bench,
* so that one run holds thousands of draws. Their realised variance does not depend on the period.
IFL LEFT FL dc 0 trrandom(2 {2*noise_step} 0 {iflicker_sigma} 0)
VFL FL VSS 0
IFR RIGHT FR dc 0 trrandom(2 {2*noise_step} 0 {iflicker_sigma} 0)
VFR FR VSS 0

.option klu

.control
save vnl#branch vnr#branch vfl#branch vfr#branch
* same step ceiling as the decision bench
tran 0.1n 12u 0 0.3n

* probe currents at every time point, for siksize noise --check
set wr_singlescale
set wr_vecnames
wrdata noise_probes.txt i(vnl) i(vnr) i(vfl) i(vfr)
let points = length(time)
echo "points = $&points"
.endc

.end
