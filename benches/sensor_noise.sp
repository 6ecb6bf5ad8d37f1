Sensor branch noise testbench

* conditions and band
.param vdd=1.8
.param window_ns=5.2
.param band_low_hz=1
VSS VSS 0 0

* sensor halves with their gate bias from a supply of their own
.include sensor_model.sp

* latch nodes held at the precharge level
* IBIAS has no AC value, so the left hold source serves as the noise input. Only the output noise is used.
VHL LEFT VSS dc {vdd} ac 1
VHR RIGHT VSS {vdd}

* differential drain current as a voltage, 1 V per A
* The bias diode's noise reaches both halves alike, so it cancels in the difference.
HL OUT MID VML 1
HR MID VSS VMR -1

* white point 1/(2T), the flatness point ten times lower, and the low end of the flicker band
* The body and terminal resistors of the model lift the density by 11 to 18 % a decade above the white
* point, so flatness is checked a decade below it.
.csparam fwhite={1/(2*window_ns*1e-9)}
.csparam fcheck={1/(20*window_ns*1e-9)}
.csparam flow={band_low_hz}

.control
* ngspice prints noise as V/sqrt(Hz) and its integrated total as V rms unless sqrnoise is set,
* so the deck squares both itself and keeps sqrnoise off to be sure of the units.
unset sqrnoise
let figures = vector(4)
let points = 20

* density at the white point and at the flatness point
noise v(out) VHL lin 2 $&fcheck $&fwhite
setplot previous
let figures[0] = onoise_spectrum[1] * onoise_spectrum[1]
let figures[1] = onoise_spectrum[0] * onoise_spectrum[0]

* flicker of both halves over the band, from the totals of their 1/f generators in each noise2 plot
* The band total is 300 to 700 times its flicker part, and the rest of the spectrum moves by 0.1 to 0.2 %
* across the band, so the total minus the white density times the band gave only 0.08 to 0.6 of the
* flicker at the decision conditions. The generators' own totals need no subtraction.
* A decade sweep stops at its last grid point below the top of the band, so a short linear sweep
* from that point to the white point adds the rest.
let fstop = fwhite / 10^(0.5 / points)
noise v(out) VHL dec $&points $&flow $&fstop 1
let left = onoise_total.m.xsl.msky130_fd_pr__nfet_01v8.1overf
let right = onoise_total.m.xsr.msky130_fd_pr__nfet_01v8.1overf
let figures[2] = left * left + right * right
setplot previous
let flast = frequency[length(frequency) - 1]
echo "band $&flow Hz to $&fwhite Hz, decade sweep to $&flast Hz"
noise v(out) VHL lin 4 $&flast $&fwhite 1
let left = onoise_total.m.xsl.msky130_fd_pr__nfet_01v8.1overf
let right = onoise_total.m.xsr.msky130_fd_pr__nfet_01v8.1overf
let figures[3] = left * left + right * right

* one branch: half of the differential figures
setplot const
let white_a2hz = figures[0] / 2
let white_check_a2hz = figures[1] / 2
let flicker_a2 = (figures[2] + figures[3]) / 2
print white_a2hz white_check_a2hz flicker_a2
.endc

.end
