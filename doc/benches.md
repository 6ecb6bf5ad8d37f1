# Testbenches

The sense latch is measured by two ngspice decks in `benches/`, and the level shifter by two more (see Level shifter delay bench). siksize and `signoff` run the same decks. Each deck instantiates the cell by name (`Xdut CLK LEFT RIGHT Q QB VDD VSS sense_latch`), feeds it from `{vdd}`, and prints every figure as `name = number` in every run. `signoff` supplies the models, the temperature, the mismatch seed and the cell netlist, either the schematic or the extracted layout.

## Sensor model

ngspice has no Hall effect, so both decks include the sensor model of the specification from `benches/sensor_model.sp`.

| Element | Value |
|---|---|
| Sensor halves | two nfet_01v8, W = 10 um, L = 20 um, shared gate, sources at VSS |
| Gate bias | a diode-connected nfet_01v8 of the same size, fed with 5 uA from a supply of its own (`VBIAS`) |
| Drain probes | 0 V sources `VML` and `VMR` between LEFT and RIGHT and the drains |
| Wiring | 10 fF from each of LEFT and RIGHT to VSS |
| Output load | 10 fF on each of Q and QB |
| Steering | `ISTEER` of dI/2 from LEFT to RIGHT, so that I(left) − I(right) = dI |
| Branch noise | on each of LEFT and RIGHT, a white `trrandom` Gaussian current source held for `noise_step` and a second one drawn once per clock cycle |

The sensor halves carry the kit's mismatch in every Monte Carlo sample, like every other device, so the decision figures include the sensor's own offset.

The decision rows assume equal capacitance on LEFT and RIGHT, as in this model. A difference between them acts as an input current (Sense latch hand calculation, section Layout symmetry), so you must wire the sensor drains to LEFT and RIGHT as a matched pair.

The branch noise sizes come from `.noise` on the sensor model. `siksize noise encoder-5v` runs `benches/sensor_noise.sp` at every condition of the decision rows and writes `designs/encoder-5v/noise.sp`, which both latch decks include. It holds the white density of one branch, its sigma for a 1 ns step, and the flicker noise of one branch integrated over the read-out band as the sigma of a draw per cycle. `siksize noise encoder-5v --check` runs `benches/sensor_noise_static.sp` and compares the noise that ngspice realises with the include. The noise study (`doc/studies/noise.md`) gives the figures. `trrandom` is used because it repeats under a fixed seed and `trnoise` does not.

Two properties of ngspice 45 decide how the sources are written. `trrandom` type 1 is uniform between ±PARAM1, so only type 2 gives a Gaussian with PARAM1 as its sigma. A `trrandom` current source draws a new value only at a time point that falls on a step boundary, and only a delay of 0 makes it set those boundaries as breakpoints. With any other delay it may never draw at all.

## Decision bench

`benches/sense_latch_decision.sp` runs four evaluations in one ngspice session, with dI at +8 %, −8 %, +2 % and −2 % of the 5 uA branch current. `alter` sets the steering source between them without a `reset`, so that the sample's mismatch is kept, the models load once, and each evaluation draws noise of its own. Each transient starts from its own operating point, which is the precharge state, so 3.1 ns of precharge are enough before the 1 ns clock edge. CLK crosses VDD/2 at 3.6 ns, and the evaluation runs for 59.5 ns after it, to 63.1 ns. The noise sources run from 0 ns. The deck uses the KLU solver and saves only Q, QB and VDD.

| Figure | Meaning |
|---|---|
| `correct_8pct` | 1 if both 8 % evaluations end with the expected output above 90 % of VDD and the other below 10 %, else 0 |
| `resolve_ns` | the larger resolve time of the two 8 % evaluations |
| `correct_2pct` | as `correct_8pct`, for the 2 % evaluations |
| `resolve_2pct_ns` | as `resolve_ns`, for the 2 % evaluations |

Q is expected high for a positive dI, because the left node then falls first. A resolve time runs from CLK crossing VDD/2 to the first time point after which both outputs stay on their final sides of VDD/2 until the end of the evaluation. Taking the first point after the last wrong one makes the figure an upper bound, by at most one time step. An evaluation that ends with both outputs on the same side of VDD/2 prints 60 ns, which fails the 50 ns row. A latch whose outputs already sat on their final sides before the clock edge, because it never precharged, prints a negative resolve time. `signoff` refuses a figure that meets a lone maximum only by being negative, so that case fails too.

The transient uses a 0.3 ns step ceiling, which also sets the resolution of the resolve time. A resolve time of 5 ns at 1.98 V is therefore known to about 6 %, and any change of the time steps, such as the noise's breakpoints, moves it by up to one step. The cost of one run is given in Bench run cost, section Decision run.

## Power bench

`benches/sense_latch_power.sp` clocks the cell at 1 MHz with a 50 % duty cycle for five cycles. The steering source is at zero, because an ideal source that pulls on a node held at 0 V draws its current from VSS through the latch. The branch noise stays on with the density of the decision bench in 5 ns steps, so that the latch decides in every cycle instead of hanging at its balance point, and the per-cycle draw changes at every clock cycle.

`supply_ua` is the mean current from VDD over the last four cycles minus the mean drain currents of both sensor halves over the same time, read at `VML` and `VMR`.

`held` is 1 if one of Q and QB is above 90 % of VDD and the other below 10 % at 1 ns before each of the five falling clock edges starts (999 ns, 1999 ns and so on up to 4999 ns), and 0 otherwise. Because the latch decides on noise in every cycle, the high output may change sides from one cycle to the next. The `latch_hold` row of the specification needs `held` = 1 at every corner and condition, and the deck prints the levels of every cycle to help you find a failing one.

## Level shifter delay bench

`benches/level_shifter_delay.sp` instantiates `Xdut A Y VDD VDDIO VSS level_shifter`, feeds it from `{vdd}` and `{vddio}`, loads Y with 100 fF, and drives A with 1 ns edges and a 200 ns period. A crosses VDD/2 rising at 50.5 ns and falling at 150.5 ns, and each delay is measured in the 100 ns half period that follows its input edge.

| Figure | Meaning |
|---|---|
| `rise_ns` | A crossing VDD/2 rising to the last rising crossing of VDDIO/2 by Y in the half period |
| `fall_ns` | the same for the falling edges |
| `skew_ns` | the absolute difference of the two printed delays |

The crossings are found in the saved vectors and interpolated between time points, so no `meas` can fail and void the run. A delay counts only if Y is still past VDDIO/2 at the end of its half period, so a glitch through VDDIO/2 and back is not taken for the edge, and the figure runs to the last crossing. An edge that does not arrive, or that arrives and falls back, prints 100 ns, and `skew_ns` is then taken from the printed values. A shifter that never switches therefore prints 100 ns for both delays and 0 ns of skew, and it fails the delay rows instead of voiding the run. The transient has a 0.1 ns step ceiling, so an edge within about 0.1 ns of the end of its half period may print 100 ns.

## Level shifter static bench

`benches/level_shifter_static.sp` holds A low for 1 us and then high for 1 us. `low_ua` and `high_ua` are the currents of VDD and VDDIO averaged over the last 100 ns of each state, each supply counted by the size of its current, so that a current fed from VDDIO into VDD adds instead of cancelling. The leakage is tens of picoamperes when cold, and the default tolerances left errors of that size after the input edge, which turned the sum of signed currents negative at ss and −40 °C. The deck therefore sets `reltol=1e-5` and `abstol=1e-15`.

## Running a bench

While you design, `signoff sim` prints all that a bench prints, on the schematic or on the layout:

    signoff sim signoff/encoder-5v.toml decision --schematic --corner tt --samples 0
    signoff sim signoff/encoder-5v.toml power --schematic --corner tt --at temp=27 --at vdd=1.8
    signoff sim signoff/encoder-5v.toml delay --corner fs --at temp=-40 --at vdd=1.62 --at vddio=5.0

Each run leaves its deck and log under `build/signoff/encoder-5v.sim.BENCH/spec/`.
