Level shifter static testbench that stops with an error

* supplies and the device under test
.param vdd=1.8
.param vddio=5.0
VDD VDD 0 {vdd}
VDDIO VDDIO 0 {vddio}
VSS VSS 0 0
VA A 0 0
Xdut A Y VDD VDDIO VSS level_shifter

.control
op
* the vector named here does not exist, so ngspice reports an error
let low_ua = 1e6 * i(VNONE)
echo "low_ua = $&low_ua"
echo "high_ua = 0.1"
.endc

.end
