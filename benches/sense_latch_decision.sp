Sense latch decision testbench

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

* branch noise, white in held steps and flicker drawn once per cycle
* trrandom type 2 is Gaussian with PARAM1 as its sigma (type 1 is uniform). A trrandom current source draws
* only at time points that fall on its step boundaries. With no delay it sets each boundary as a breakpoint,
* so the delay must stay 0.
.include ../designs/encoder-5v/noise.sp
INL LEFT VSS dc 0 trrandom(2 {noise_step} 0 {inoise_sigma} 0)
INR RIGHT VSS dc 0 trrandom(2 {noise_step} 0 {inoise_sigma} 0)
IFL LEFT VSS dc 0 trrandom(2 1u 0 {iflicker_sigma} 0)
IFR RIGHT VSS dc 0 trrandom(2 1u 0 {iflicker_sigma} 0)

* steering source per unit fraction, altered to fraction * ibranch / 2 in each evaluation, so that
* I(left) - I(right) = fraction * ibranch
ISTEER LEFT RIGHT {ibranch/2}

.option klu

.control
let tclk = 3.6e-9
let window = 60e-9
let results = vector(4)
let resolved = vector(4)
let evaluation = 0
let unit = @isteer[dc]
foreach fraction 0.08 -0.08 0.02 -0.02
  * Alter the steering source without a reset, so the sample's mismatch is kept and each evaluation draws
  * noise of its own. Each transient starts from an operating point of its own, which carries the noise
  * sources' last draws as a precharged latch carries its noise.
  let steer = $fraction * unit
  alter isteer dc = $&steer
  * The 0.3 ns step ceiling sets the resolution of the resolve time
  save v(q) v(qb) v(vdd)
  tran 0.1n 63.1n 0 0.3n
  * final sides of both outputs at the end of the evaluation
  let half = vecmax(v(vdd)) / 2
  let last = length(time) - 1
  let qend = v(q)[last]
  let qbend = v(qb)[last]
  let qhigh = qend gt half
  let qbhigh = qbend gt half
  * resolve time: first time point after the last one with either output on its other side
  let wrong = ((v(q) gt half) ne qhigh) or ((v(qb) gt half) ne qbhigh)
  let point = vecmax(wrong * vector(length(time)))
  if point lt last
    let point = point + 1
  end
  let settle = time[point] - tclk
  if qhigh = qbhigh
    let settle = window
  end
  if settle gt window
    let settle = window
  end
  * expected output above 90 % of supply and the other below 10 %
  if $fraction gt 0
    let good = (qend gt 1.8 * half) and (qbend lt 0.2 * half)
  else
    let good = (qbend gt 1.8 * half) and (qend lt 0.2 * half)
  end
  let results[evaluation] = good
  let resolved[evaluation] = settle
  echo "evaluation at dI fraction $fraction: correct $&good, resolve $&settle s"
  let evaluation = evaluation + 1
end

* figures
let correct_8 = results[0] and results[1]
let resolve_8 = 1e9 * vecmax(resolved[0,1])
let correct_2 = results[2] and results[3]
let resolve_2 = 1e9 * vecmax(resolved[2,3])
echo "correct_8pct = $&correct_8"
echo "resolve_ns = $&resolve_8"
echo "correct_2pct = $&correct_2"
echo "resolve_2pct_ns = $&resolve_2"
.endc

.end
