Sense latch decision testbench of commit 6c520c8, with its 25 nA noise size written in

* supplies and clock
.param vdd=1.8
.param ibranch=5u
.param dfrac=0.08
VDD VDD 0 {vdd}
VSS VSS 0 0
VCLK CLK 0 PULSE(0 {vdd} 40n 1n 1n 200n 400n)

* device under test
Xdut CLK LEFT RIGHT Q QB VDD VSS sense_latch
CQ Q VSS 10f
CQB QB VSS 10f

* sensor halves with their gate bias from a supply of their own
.include ../../benches/sensor_model.sp

* branch noise, starting 3 ns before the clock edge
.param inoise_sigma=25n
INL LEFT VSS dc 0 trrandom(1 0.3n 37n {inoise_sigma} 0)
INR RIGHT VSS dc 0 trrandom(1 0.3n 37n {inoise_sigma} 0)

* steering source, so that I(left) - I(right) = dfrac * ibranch
ISTEER LEFT RIGHT {dfrac*ibranch/2}

.control
let tclk = 40.5e-9
let window = 60e-9
let results = vector(4)
let resolved = vector(4)
let evaluation = 0
foreach fraction 0.08 -0.08 0.02 -0.02
  alterparam dfrac = $fraction
  reset
  * a 0.3 ns step ceiling keeps the noise steps resolved without stepping the whole precharge finely
  tran 0.1n 100n 0 0.3n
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
