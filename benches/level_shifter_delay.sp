Level shifter delay testbench

* supplies and an input with 1 ns edges and a 200 ns period
.param vdd=1.8
.param vddio=5.0
VDD VDD 0 {vdd}
VDDIO VDDIO 0 {vddio}
VSS VSS 0 0
VA A 0 PULSE(0 {vdd} 50n 1n 1n 99n 200n)

* device under test
Xdut A Y VDD VDDIO VSS level_shifter
CY Y VSS 100f

* KLU and saving only the measured nodes cut the CPU time of a run by about a tenth, with the same figures
* (doc/hand/klu_deck_compare.py on the 520 delay runs of a whole mcu-3v3 sign-off)
.option klu

.control
save a y vdd vddio
tran 0.02n 252n 0 0.1n
let window = 100e-9
let last = length(time) - 1
let index = vector(last)
let early = time[0,last-1]
let late = time[1,last]
let inhalf = vecmax(v(vdd)) / 2
let outhalf = vecmax(v(vddio)) / 2
let ain = v(a)[0,last-1]
let aout = v(a)[1,last]
let yin = v(y)[0,last-1]
let yout = v(y)[1,last]

* input crossings, one each way
let crossing = (ain lt inhalf) and (aout ge inhalf)
let point = vecmin(crossing * index + (1 - crossing) * last)
let arise = early[point] + (inhalf - ain[point]) * (late[point] - early[point]) / (aout[point] - ain[point])
let crossing = (ain gt inhalf) and (aout le inhalf) and (late gt arise)
let point = vecmin(crossing * index + (1 - crossing) * last)
let afall = early[point] + (inhalf - ain[point]) * (late[point] - early[point]) / (aout[point] - ain[point])

* Each delay runs to the last output crossing the same way within the half period, and counts only if
* the output is still past VDDIO/2 at the end of it, so that a glitch is not taken for the edge. An edge
* that does not arrive prints the window, so that the run still gives every figure and fails its row.
let inside = (late gt arise) and (late le arise + window)
let final = vecmax(inside * index)
let crossing = (yin lt outhalf) and (yout ge outhalf) and inside
let rise = window
if vecmax(crossing) gt 0
  if yout[final] ge outhalf
    let point = vecmax(crossing * index)
    let rise = early[point] + (outhalf - yin[point]) * (late[point] - early[point]) / (yout[point] - yin[point]) - arise
  end
end
let inside = (late gt afall) and (late le afall + window)
let final = vecmax(inside * index)
let crossing = (yin gt outhalf) and (yout le outhalf) and inside
let fall = window
if vecmax(crossing) gt 0
  if yout[final] le outhalf
    let point = vecmax(crossing * index)
    let fall = early[point] + (outhalf - yin[point]) * (late[point] - early[point]) / (yout[point] - yin[point]) - afall
  end
end

* figures
let rise_ns = 1e9 * rise
let fall_ns = 1e9 * fall
let skew_ns = abs(rise_ns - fall_ns)
echo "input crossings at $&arise s and $&afall s"
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "skew_ns = $&skew_ns"
.endc

.end
