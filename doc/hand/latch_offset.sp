Sense latch input offset by a sweep of the steering current

* Runs the decision testbench circuit without noise and steps dI from -12 % to +12 %
* of the branch current. The offset is the dI at which the decision turns from QB to Q.
.param vdd=1.8
.param ibranch=5u
.param dfrac=0
VDD VDD 0 {vdd}
VSS VSS 0 0
VCLK CLK 0 PULSE(0 {vdd} 40n 1n 1n 200n 400n)
Xdut CLK LEFT RIGHT Q QB VDD VSS sense_latch
CQ Q VSS 10f
CQB QB VSS 10f
.include ../../benches/sensor_model.sp
ISTEER LEFT RIGHT {dfrac*ibranch/2}

.control
let offset = 1
let previous = -1
let fraction = -0.12
while fraction le 0.1201
  alterparam dfrac = $&fraction
  reset
  tran 0.1n 100n 0 0.3n
  let last = length(time) - 1
  let winner = v(q)[last] gt v(qb)[last]
  if winner and (previous = 0)
    let offset = fraction - 0.0025
  end
  let previous = winner
  let fraction = fraction + 0.005
end
* print the figure only where the decision turned, so that a latch that never turns fails the run
if offset = 1
  echo "the decision did not turn from QB to Q between -12 % and +12 %"
else
  let offset_pct = 100 * offset
  echo "offset_pct = $&offset_pct"
end
.endc
.end
