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

* branch noise of the decision bench's density in a coarse step, so that the latch decides in every cycle
.include ../designs/encoder-5v/noise.sp
INL LEFT VSS dc 0 trrandom(2 5n 0 {inoise_sigma*sqrt(noise_step/5e-9)} 0)
INR RIGHT VSS dc 0 trrandom(2 5n 0 {inoise_sigma*sqrt(noise_step/5e-9)} 0)
IFL LEFT VSS dc 0 trrandom(2 1u 0 {iflicker_sigma} 0)
IFR RIGHT VSS dc 0 trrandom(2 1u 0 {iflicker_sigma} 0)

* The steering source stays at zero here. An ideal source pulling on a node held at 0 V
* draws its current from VSS through the latch and would corrupt the figure.
ISTEER LEFT RIGHT 0

* KLU halves the CPU time of a run with the same figures (doc/hand/klu_deck_compare.py)
.option klu

.control
tran 1n 5u
* mean currents over the last four cycles
meas tran supply_mean avg i(VDD) from=1u to=5u
meas tran left_mean avg i(VML) from=1u to=5u
meas tran right_mean avg i(VMR) from=1u to=5u
let latch = -supply_mean - left_mean - right_mean
let supply_ua = 1e6 * latch
echo "supply_ua = $&supply_ua"

* read both outputs just before every falling clock edge
* Each sample is taken 1 ns before the edge starts and interpolated between the two nearest time
* points, because the transient has none of its own there. The samples are one VCLK period (1 us) apart.
let supply = vecmax(v(vdd))
let points = vector(length(time))
let held = 1
foreach cycle 1 2 3 4 5
  let sample = $cycle * 1e-6 - 1e-9
  let before = vecmax((time le sample) * points)
  let after = before + 1
  let weight = (sample - time[before]) / (time[after] - time[before])
  let qlevel = v(q)[before] + weight * (v(q)[after] - v(q)[before])
  let qblevel = v(qb)[before] + weight * (v(qb)[after] - v(qb)[before])
  * accept either output above 90 % of supply with the other below 10 %
  let qset = (qlevel gt 0.9 * supply) and (qblevel lt 0.1 * supply)
  let qbset = (qblevel gt 0.9 * supply) and (qlevel lt 0.1 * supply)
  let decided = qset or qbset
  let held = held and decided
  echo "cycle $cycle at $&sample s: Q $&qlevel V, QB $&qblevel V, decided $&decided"
end
echo "held = $&held"
.endc

.end
