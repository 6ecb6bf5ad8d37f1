Sense latch supply current testbench

* supplies and a 1 MHz clock with 50 % duty cycle
.param vdd=1.8
VDD VDD 0 {vdd}
VSS VSS 0 0
VCLK CLK 0 PULSE(0 {vdd} 500n 1n 1n 499n 1u)

* device under test
Xdut CLK LEFT RIGHT Q QB VDD VSS sense_latch
CQ Q VSS 10f
CQB QB VSS 10f

* sensor halves with their gate bias from a supply of their own
.include sensor_model.sp

* branch noise with a coarse step, so that the latch decides in every cycle
.include ../designs/encoder-5v/noise.sp
INL LEFT VSS dc 0 trrandom(1 5n 0 {inoise_sigma} 0)
INR RIGHT VSS dc 0 trrandom(1 5n 0 {inoise_sigma} 0)

* The steering source stays at zero here. An ideal source pulling on a node held at 0 V
* draws its current from VSS through the latch and would corrupt the figure.
ISTEER LEFT RIGHT 0

.control
tran 1n 5u
* mean currents over the last four cycles
meas tran supply_mean avg i(VDD) from=1u to=5u
meas tran left_mean avg i(VML) from=1u to=5u
meas tran right_mean avg i(VMR) from=1u to=5u
let latch = -supply_mean - left_mean - right_mean
let supply_ua = 1e6 * latch
echo "supply_ua = $&supply_ua"
.endc

.end
