Sense latch input offset by bisection

* supplies and clock
.param vdd=1.8
.param ibranch=5u
VDD VDD 0 {vdd}
VSS VSS 0 0
* The operating point is the precharge state, so the clock rises after a short precharge
VCLK CLK 0 PULSE(0 {vdd} 3.1n 1n 1n 200n 400n)

* device under test
Xdut CLK LEFT RIGHT Q QB VDD VSS sense_latch
CQ Q VSS 10f
CQB QB VSS 10f

* sensor halves with their gate bias from a supply of their own
.include sensor_model.sp

* steering source per unit fraction, altered to fraction * ibranch / 2 in each evaluation, so that
* I(left) - I(right) = fraction * ibranch
ISTEER LEFT RIGHT {ibranch/2}

* The branch noise sources of the decision bench are left out, so the turning point is the offset of
* the sample's mismatch alone.

.option klu

.control
let bracket = 0.2
let resolution = 0.0005
let low = -bracket
let high = bracket
let fraction = low
let stage = 0
let steps = 0
let bracketed = 1
let undecided = 0
let finished = 0
let unit = @isteer[dc]
while finished = 0
  * Alter the steering source without a reset, which keeps the sample's mismatch
  let steer = fraction * unit
  alter isteer dc = $&steer
  save v(q) v(qb) v(vdd)
  tran 0.1n 63.1n 0 0.3n
  let steps = steps + 1

  * classify the decision by the outputs at the end of the evaluation
  let half = vecmax(v(vdd)) / 2
  let last = length(time) - 1
  let swing = v(q)[last] - v(qb)[last]
  let forq = swing gt half
  let forqb = swing lt (0 - half)
  echo "evaluation $&steps at dI fraction $&fraction: output difference $&swing V"

  * check the bracket ends, QB at the low end and Q at the high end
  if stage lt 2
    if (forq = 0) and (forqb = 0)
      let undecided = undecided + 1
    end
    if stage = 0
      let good = forqb
    else
      let good = forq
    end
    if good = 0
      let bracketed = 0
      let finished = 1
    end
    let stage = stage + 1
    let fraction = high
  else
    * halve the bracket around the turning point
    if (forq = 0) and (forqb = 0)
      let undecided = undecided + 1
      let low = fraction
      let high = fraction
    end
    if forq
      let high = fraction
    end
    if forqb
      let low = fraction
    end
  end
  if (stage ge 2) and (finished = 0)
    if high - low le resolution * 1.001
      let finished = 1
    else
      let fraction = (low + high) / 2
    end
  end
end

* figures
if bracketed
  let offset = 100 * (low + high) / 2
else
  * An unbracketed run prints the bracket end that failed, signed, and the caller refuses it.
  if stage = 1
    let offset = -100 * bracket
  else
    let offset = 100 * bracket
  end
end
echo "offset_pct = $&offset"
echo "bracketed = $&bracketed"
echo "undecided = $&undecided"
echo "steps = $&steps"
.endc

.end
