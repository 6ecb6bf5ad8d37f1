Level shifter static current testbench

* supplies, and an input held low for 1 us and then high for 1 us
.param vdd=1.8
.param vddio=5.0
VDD VDD 0 {vdd}
VDDIO VDDIO 0 {vddio}
VSS VSS 0 0
VA A 0 PWL(0 0 1u 0 1.001u {vdd} 2u {vdd})

* The leakage is tens of picoamperes when cold. The default tolerances leave errors of that size
* in the current after the input edge, enough to turn the sum negative, so they are tightened here.
.option reltol=1e-5 abstol=1e-15

* device under test
Xdut A Y VDD VDDIO VSS level_shifter
CY Y VSS 100f

.control
tran 1n 2u
* current from both supplies over the last 100 ns of each state
meas tran vdd_low avg i(VDD) from=0.9u to=1u
meas tran vddio_low avg i(VDDIO) from=0.9u to=1u
meas tran vdd_high avg i(VDD) from=1.9u to=2u
meas tran vddio_high avg i(VDDIO) from=1.9u to=2u
* Each supply counts by the size of its current, so that a current from one into the other does not cancel.
let low_ua = 1e6 * (abs(vdd_low) + abs(vddio_low))
let high_ua = 1e6 * (abs(vdd_high) + abs(vddio_high))
echo "low_ua = $&low_ua"
echo "high_ua = $&high_ua"
.endc

.end
