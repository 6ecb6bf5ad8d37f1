Sense latch input offset by a sweep of the steering current

* Runs the decision testbench circuit without noise and steps dI from low to high in steps of step
* (fractions of the branch current). The offset is the dI at which the decision turns from QB to Q,
* and turns counts every change of the decision, so that a latch that turns twice is seen.
.param ibranch=5u
.param dfrac=0
.param low=-0.12
.param high=0.12
.param step=0.005
.csparam low={low}
.csparam high={high}
.csparam step={step}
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
let turns = 0
let previous = -1
let fraction = low
while fraction le high + step / 10
  alterparam dfrac = $&fraction
  reset
  tran 0.1n 100n 0 0.3n
  let last = length(time) - 1
  let winner = v(q)[last] gt v(qb)[last]
  if (previous ge 0) and (winner ne previous)
    let turns = turns + 1
    if winner
      let offset = fraction - step / 2
    end
  end
  let previous = winner
  let fraction = fraction + step
end
echo "turns = $&turns"
if offset = 1
  echo "the decision did not turn from QB to Q in the sweep"
else
  let offset_pct = 100 * offset
  echo "offset_pct = $&offset_pct"
end
.endc
.end
