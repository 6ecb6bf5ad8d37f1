# Level shifter hand calculation

The level shifter passes the input A from the 1.8 V domain (VDD, 1.62 to 1.98 V) to the output Y in the 5 V domain (VDDIO, 4.0 to 5.0 V). Y has the polarity of A and drives 100 fF. Two 1.8 V inverters make AB, the complement of A (MNC, MPC), and AT, the complement of AB (MNT, MPT). Two 5 V nfets pull X down when AT is high (MDX) and XB down when AB is high (MDXB). Two cross-coupled 5 V pfets at VDDIO hold the nodes up (MLX on X with its gate on XB, MLXB on XB with its gate on X), and a 5 V inverter (MON, MOP) drives Y from X.

When A rises, AB falls and AT rises, and MDX pulls X down against MLX, which stays fully on until XB rises. Y then rises through MOP. When A falls, AB rises and MDXB pulls XB down against MLXB, MLX then pulls X up, and Y falls through MON. Each edge therefore depends on a pull-down that must win against a load that is fully on when the edge starts.

This page gives the hand-equation start of the level shifter groups and the estimates behind it. The start is kept in `designs/encoder-5v/hand-start.toml`, and `siksize size` begins its search there. The sizing that the search chose, which `designs/encoder-5v/sizing.toml` holds since commit dc12250, is given in Searched sizing. Where the other sections say the committed sizing, netlist or layout, they mean this hand start, which the project held up to commit 668ac7f. Unless a section names another command, every figure comes from `.venv/bin/python doc/hand/shifter_figures.py`, run from the top of the checkout. The script reads the device sizes from `designs/encoder-5v/netlists/level_shifter.spice`, runs small op and ac decks on the kit's continuous models through the project's deck runner, and runs the delay and static testbenches on the schematic. It runs four simulations at once, takes about half a minute, writes its run folders under `build/shifter_figures/`, and exits non-zero when the hand estimate and the schematic disagree (see Comparison). The scripts of this page read the netlist or sizing of the checkout, which hold the searched sizing since commit dc12250, so you must run them on a checkout of commit 668ac7f to reproduce the figures of the hand start.

## Sizing

| Group | Devices | W/L (um) | Reason |
|---|---|---|---|
| complement_nfet, complement_pfet | MNC, MPC | 0.42/0.15, 0.84/0.15 | minimum, AB (4.9 fF) moves in 0.04 ns, far faster than the 1 ns input edge |
| true_nfet, true_pfet | MNT, MPT | 0.42/0.15, 0.84/0.15 | minimum, AT (3.5 fF) moves in 0.03 ns |
| pulldown | MDX, MDXB | 2.0/0.5 | current ratio of at least 1.61 over the load at VDDIO/2 (see Contention), 0.5 um is the shortest 5 V nfet |
| load | MLX, MLXB | 0.42/1.0 | minimum width and twice the shortest length, weak for the contention but still lifts X in 0.35 ns |
| output_nfet, output_pfet | MON, MOP | 1.0/0.5, 2.0/0.5 | 100 fF in 0.6 to 0.7 ns, the pfet twice as wide so that both edges get the same current (353 and 355 uA at ss, 125 °C, 4.0 V) |

Every device has one unit (m = 1). This is the hand-equation start in `designs/encoder-5v/hand-start.toml`, the first trial of `siksize size`. The calculation below finds no reason to change it to meet the limits, and the search changes it to save area.

## Searched sizing

`siksize size cfg/encoder-5v.toml` (seed 15, 24 trials of each cell) began at the hand start and chose this sizing, which passed Verify in its first round (Sizing search, section Result for encoder-5v). Commit dc12250 holds it in `designs/encoder-5v/sizing.toml` and in the netlist.

| Group | Devices | Hand start W/L (um) | Searched W/L (um) |
|---|---|---|---|
| complement_nfet, complement_pfet | MNC, MPC | 0.42/0.15, 0.84/0.15 | 0.80/0.15, 0.99/0.15 |
| true_nfet, true_pfet | MNT, MPT | 0.42/0.15, 0.84/0.15 | 0.75/0.15, 1.53/0.15 |
| pulldown | MDX, MDXB | 2.0/0.5 | 2.59/0.53 |
| load | MLX, MLXB | 0.42/1.0 | 0.67/0.57 |
| output_nfet, output_pfet | MON, MOP | 1.0/0.5, 2.0/0.5 | 1.02/0.5, 0.76/0.5 |

The drawn cell shrinks from 74.6 um² to 55.4 um² (4.15 × 13.36 um). The search minimizes the drawn area plus a weighted static current, and it stopped where its contention screen binds. Every delay and static row stays far inside its limit (see the table below), so the screen is the only constraint near its bound. The search shortened and widened the loads and narrowed the output pfet, and the stronger loads work against the pull-downs. At the trip point, with the pull-down weakened and the load strengthened by 3 sigma of their thresholds, the contention ratio at the weakest condition (fs, −40 °C, 1.62 V, 5.0 V) falls from 3.32 at the hand start to 1.60, just above the search's floor of 1.5.

At that condition the ratio at VDDIO/2 of the Contention section is no longer above 1. `siksize.size.equations.contention` gives 0.87 without a threshold shift and 0.82 with the 3 sigma shift, against 1.84 and 1.72 at the hand start. The pulled node therefore stops near its balance level (3.1 V in the equations) until the opposite load lifts the other node, as described in Fault shifter_pulldown_min_width, and the edge completes because the ratio at the trip point stays above 1. The equations put that stall at 0.07 ns without the wiring of X. Their ratio was 15 % above an op run at the hand start (see Narrow devices), and no op run of the searched pair was made. The equations miss the schematic delays most at this condition (rise −20.8 %, fall −26.5 %), and extraction lengthens the fall most here (level shifter results).

The check that `siksize size cfg/encoder-5v.toml` ran after Verify predicted every row of the searched sizing with the hand equations, simulated it on the schematic, and wrote both to `designs/encoder-5v/predictions.csv`. Its schematic runs print signoff's figures, nominal at the 40 conditions and with 40 samples at each of the twelve conditions of the mismatch rows.

| Row | Equations, worst | Where | Schematic, worst | Where | Difference |
|---|---|---|---|---|---|
| shifter_rise | 1.864 ns | ss, 125 °C, 1.62 V, 4.0 V | 2.037 ns | the same | −8.5 % |
| shifter_fall | 1.118 ns | ss, 125 °C, 1.62 V, 4.0 V | 1.226 ns | ss, −40 °C, 1.62 V, 5.0 V | −8.8 % |
| shifter_skew | 0.745 ns | ss, 125 °C, 1.62 V, 4.0 V | 0.826 ns | the same | −9.8 % |
| shifter_static_low | 0.2094 uA | ff, 125 °C, 1.98 V, 5.0 V | 0.2983 uA | the same | −29.8 % |
| shifter_static_high | 0.1368 uA | ff, 125 °C, 1.98 V, 5.0 V | 0.2185 uA | the same | −37.4 % |
| shifter_rise_mismatch | 1.908 ns | ss, 125 °C, 1.62 V, 4.0 V | 2.123 ns | the same, sample 15 | −10.1 % |
| shifter_fall_mismatch | 1.140 ns | ss, 125 °C, 1.62 V, 4.0 V | 1.272 ns | fs, −40 °C, 1.62 V, 5.0 V, sample 25 | −10.4 % |
| shifter_skew_mismatch | 0.795 ns | ss, 125 °C, 1.62 V, 4.0 V | 0.921 ns | the same, sample 15 | −13.7 % |
| area | 79.15 um² | area equation | 55.44 um² | drawn cell | +42.8 % |

Both the equations and the schematic find the rise slower than the fall at all 40 conditions, because MOP is now narrower than MON. The static rows are 30 % and 37 % low, for the reason given in Narrow devices. The leakage flows through the off 0.99 and 1.53 um pfets of the input inverters, and the tables are swept 5 um wide. Both misses stand as `siksize:prediction:shifter_static_low` and `siksize:prediction:shifter_static_high` in `signoff/pending`. The area equation is 43 % high, as in Area. The figures after extraction are in the level shifter results.

## Kit corners

The corner that weakens the contention is a slow nfet with a fast pfet. In the kit's continuous parameter files, the section named fs (`parameters_fet_fs.spice`, with corner_factor = 1) raises the threshold of nfet_01v8 by 27 mV and of nfet_g5v0d10v5 by 45 mV, and lowers the magnitude of the threshold of pfet_01v8 by 37 mV and of pfet_g5v0d10v5 by 80 mV, before the geometry factor that each device's subcircuit applies. The section sf does the opposite. The kit's fs is therefore slow nfet and fast pfet, the weakest combination for the contention, although the plan and the issue call that corner sf. This page uses the kit's names.

The same sections also set lower nfet and higher pfet mobility factors (sw_u0_*). In the kit's `models_fet.spice`, however, the subcircuits of all four device types used here leave their mulu0 and mulvsat lines commented out, so these factors have no effect. The corners act on these devices through delvto alone, and ss and ff also through the drawn-dimension offsets sw_polycd and sw_activecd.

The op runs confirm it. The table gives the thresholds and the currents at the contention bias (VGS = VDD, VDS = VDDIO/2 for MDX, VSG = VDDIO, VSD = VDDIO/2 for MLX) at 27 °C, 1.80 V and 5.0 V.

| Corner | MDX Vth (V) | MLX \|Vth\| (V) | MNC Vth (V) | MPC \|Vth\| (V) | MDX (uA) | MLX (uA) |
|---|---|---|---|---|---|---|
| tt | 0.838 | 0.904 | 0.783 | 0.595 | 216.9 | 71.2 |
| ss | 0.893 | 0.952 | 0.840 | 0.683 | 190.7 | 64.2 |
| ff | 0.784 | 0.856 | 0.745 | 0.486 | 245.1 | 78.6 |
| sf | 0.718 | 1.001 | 0.672 | 0.712 | 253.7 | 68.2 |
| fs | 0.958 | 0.807 | 0.894 | 0.478 | 181.1 | 74.1 |

At fs, the pull-down's threshold is 120 mV above tt and the load's is 97 mV below. These are the kit's 45 mV and 80 mV times the geometry factors of the 2/0.5 um nfet (2.67) and the 0.42/1 um pfet (1.22).

## Contention

While X falls, MDX must sink more current than MLX delivers. The measure used here is the pull-down current at VGS = VDD and VDS = VDDIO/2 over the load current at VSG = VDDIO and VSD = VDDIO/2. Above 1, the node falls through VDDIO/2, where both the output inverter and the opposite load switch. The table gives this ratio at VDD = 1.62 V, the lower supply, where the pull-down has the least gate drive.

| Corner | −40 °C, 4.0 V | −40 °C, 5.0 V | 125 °C, 4.0 V | 125 °C, 5.0 V |
|---|---|---|---|---|
| tt | 3.19 | 2.13 | 3.72 | 2.50 |
| ss | 3.02 | 2.01 | 3.61 | 2.41 |
| ff | 3.33 | 2.24 | 3.83 | 2.58 |
| sf | 4.14 | 2.72 | 4.71 | 3.12 |
| fs | 2.36 | 1.61 | 2.86 | 1.95 |

The weakest condition is fs, −40 °C, 1.62 V, 5.0 V, where MDX carries 142.9 uA against 88.9 uA in MLX, a ratio of 1.61. An op run of the pair alone (MDX at VGS = VDD, MLX with its gate at 0 V) settles there at 0.386 V, so X falls far below the switching point of the output inverter and of MLXB without help from the feedback. The higher VDDIO is worse because the load's gate drive grows with it, while the saturated pull-down gains little from its larger VDS. The cold end is worse because the load, with 4 to 5 V of gate drive, gains about 45 % in current from the higher mobility at fs and 5.0 V, while the pull-down, with only 1.62 V on its gate, gains 20 %, because its higher threshold takes back most of its mobility gain.

## Node capacitance

The node capacitances come from the admittance of each node at 100 MHz, on a flat copy of the netlist with the 100 fF load, once with A held low and once with A held high. The hand delay uses the mean of the two states. The schematic's devices carry no drain or source areas, and the kit's default for them is zero, so the figures hold gate and overlap capacitance only. As a check, the gate areas are multiplied by Cox, which is 2.98 fF/um² for the 11.6 nm oxide of the 5 V devices and 8.32 fF/um² for the 4.15 nm oxide of the 1.8 V devices. The model figures are at ss, 125 °C, 1.62 V, 4.0 V.

| Node | Gates on the node | Cox·W·L (fF) | Model, mean of both states (fF) |
|---|---|---|---|
| AB | MNT, MPT, MDXB | 0.52 + 1.05 + 2.98 = 4.55 | 4.85 |
| AT | MDX | 2.98 | 3.50 |
| X | MON, MOP, MLXB | 1.49 + 2.98 + 1.25 = 5.72 | 6.32 |
| XB | MLX | 1.25 | 2.54 |
| Y | 100 fF load | 100 | 101.87 |

The rest is overlap capacitance and the drain side of the devices on each node. The layout will add drain junctions, which this page does not estimate. X and XB are the nodes where they matter, because their own capacitance is small.

## Delays

Each stage is estimated as a node that moves by half its swing V at the current I of its driver, so it takes C·V/2/I. The driver is taken at full gate drive with its drain in the middle of that half swing (VDS = 3/4 of its supply). A contended stage uses the pull-down current at VDS = 3/4 VDDIO less the load current at VSD = VDDIO/4. A ramp at a stage's input adds a sixth of the input's transition time, which is 1 ns for A and twice the step time of the stage before for every later stage.

The slowest edge of the schematic is at ss, 125 °C, 1.62 V, 4.0 V. The simulated stage times in the table are the intervals between the midswing crossings of the nodes, from a transient with the delay testbench's stimulus that the script runs alongside the hand figures.

| Edge | Stage | C (fF) | I (uA) | Step (ns) | Ramp (ns) | Hand (ns) | Simulated (ns) |
|---|---|---|---|---|---|---|---|
| rise | AB falls through MNC | 4.85 | 94.4 | 0.042 | 0.167 | 0.208 | 0.225 |
| rise | AT rises through MPT | 3.50 | 103.3 | 0.027 | 0.014 | 0.041 | 0.068 |
| rise | X falls through MDX against MLX | 6.32 | 109.7 | 0.115 | 0.009 | 0.124 | 0.167 |
| rise | Y rises through MOP | 101.87 | 353.0 | 0.577 | 0.038 | 0.616 | 0.677 |
| rise | total | | | | | 0.990 | 1.136 |
| fall | AB rises through MPC | 4.85 | 103.3 | 0.038 | 0.167 | 0.205 | 0.150 |
| fall | XB falls through MDXB against MLXB | 2.54 | 109.7 | 0.046 | 0.013 | 0.059 | 0.145 |
| fall | X rises through MLX | 6.32 | 38.2 | 0.331 | 0.015 | 0.347 | 0.482 |
| fall | Y falls through MON | 101.87 | 355.4 | 0.573 | 0.110 | 0.684 | 0.774 |
| fall | total | | | | | 1.294 | 1.550 |

The fall is the slower edge at all 40 conditions, in the hand estimate and in the schematic. Two stages make the difference. X rises through MLX, the weak load of the contention, which gives 38 uA, while X falls in the rise at the pull-down's net 110 uA. X is also the largest internal node, because it carries the output inverter's gates. The output inverter then sees the slow X, so its ramp term is three times that of the rise, while MON and MOP themselves give nearly the same current.

Over all 40 conditions the hand estimate is 0.80 to 1.11 times the delay testbench for the rise and 0.75 to 0.92 times for the fall, lowest at 1.62 V. Most of the shortfall comes from two simplifications. The input inverter's output follows the 1 ns ramp of A, so AB moves more slowly than twice its step time, and the stage after it starts with less drive than the hand assumes. MLX also charges X while its own gate XB is still falling, so it delivers less than its full-drive current.

The worst simulated figures over the 40 conditions are a rise of 1.147 ns and a fall of 1.547 ns at ss, 125 °C, 1.62 V, 4.0 V and a skew of 0.498 ns at sf, 125 °C, 1.98 V, 4.0 V.

## Comparison

At the schematic's slowest edge the hand estimate and the delay testbench give:

| Edge | Hand (ns) | Delay testbench (ns) | Ratio |
|---|---|---|---|
| rise | 0.990 | 1.147 | 0.86 |
| fall | 1.294 | 1.547 | 0.84 |

The comparison passes when both ratios lie within 0.67 to 1.5 and the hand estimate finds the same edge slower than the simulation does. When the two simulated edges lie within 10 % of each other, either order is accepted and only the ratios count, because an order that close is within the error of the hand estimate. Here the simulated edges are 26 % apart, so the order is checked. A hand estimate twice as large gives ratios of 1.73 and 1.67, and one with the edges swapped finds the rise slower, so the comparison refuses both.

`doc/hand/shifter_figures.py` provides `hand_delays(process, temp, vdd, vddio)`, which returns the hand estimate of rise_ns and fall_ns at one condition from two ngspice runs (an op deck and an ac deck), and `compare(hand, simulated)`, which raises `HandError` on disagreement. The script also fails when the sweep no longer puts the slowest edge at ss, 125 °C, 1.62 V, 4.0 V, which is the condition that the tests use. `.venv/bin/python -m pytest tests/test_shifter_hand.py` runs the comparison at that condition and checks that a doubled hand estimate, a hand estimate with swapped edges and a missing netlist are refused.

## Static current

The leakage is largest at ff and 125 °C. Op runs with A held low and held high give these supply currents (nA), summed over VDD and VDDIO:

| VDD | VDDIO | A low | A high |
|---|---|---|---|
| 1.62 V | 4.0 V | 81.2 | 82.5 |
| 1.62 V | 5.0 V | 81.8 | 83.5 |
| 1.98 V | 4.0 V | 146.5 | 147.8 |
| 1.98 V | 5.0 V | 147.2 | 148.8 |

At 1.98 V and 5.0 V the current is carried by these off devices:

| State | Off device | Current (nA) | Path |
|---|---|---|---|
| A low | MPT (pfet_01v8) | 144.8 | VDD to AT, through MNT |
| A low | MDX (nfet_g5v0d10v5) | 1.9 | VDDIO to X, through MLX |
| A high | MPC (pfet_01v8) | 144.8 | VDD to AB, through MNC |
| A high | MDXB (nfet_g5v0d10v5) | 1.9 | VDDIO to XB, through MLXB |
| A high | MON (nfet_g5v0d10v5) | 1.6 | VDDIO to Y, through MOP |

The other off devices (MNC or MNT, MLX or MLXB, MOP) leak 0.1 nA or less. The 0.84/0.15 um pfet of the 1.8 V inverter that is off carries 98 % of the current. At ff, pfet_01v8 has the lowest threshold of the four device types (0.486 V at 27 °C, see Kit corners), and it falls further at 125 °C. The models carry no gate tunnelling (igcmod = igbmod = 0), and the schematic has no junction areas, so junction leakage is not included. The static testbench at all 40 conditions gives its largest figures at ff, 125 °C, 1.98 V, 5.0 V, 0.147 uA (low_ua) and 0.149 uA (high_ua), the same as the op runs. The limit of 1 uA is 6.7 times higher.

## Mismatch

The kit gives each device a threshold deviation of σVth = A/√(W·L), every device here being a single unit, with A = 8.2 mV·um for nfet_g5v0d10v5, 12.0 mV·um for pfet_g5v0d10v5 (marked in the kit as estimated), 3.356 mV·um for nfet_01v8 and 5.856 mV·um for pfet_01v8. The nfet_01v8 subcircuit adds its mismatch inside swx_vth, which delvto then scales by the same geometry factor as the corner shift, 4.15 at 0.42/0.15 um. The other three device types add their mismatch after the factor. The Sense latch hand calculation (section Mismatch) leaves this factor out, which is 1.27 for its 1/2 um nfets. Its Monte Carlo results are not affected.

| Devices | W/L (um) | σVth from the kit (mV) | Measured σVth (mV) |
|---|---|---|---|
| MDX, MDXB | 2/0.5 | 8.2 | 9.3 |
| MLX, MLXB | 0.42/1 | 18.5 | 17.5 |
| MNC, MNT | 0.42/0.15 | 55.4 | 61.0 |
| MPC, MPT | 0.84/0.15 | 16.5 | 15.7 |
| MON | 1/0.5 | 11.6 | |
| MOP | 2/0.5 | 12.0 | |

The measured figures are the spread of the thresholds of 80 copies of each device, 40 in each of two mismatch op runs (seeds 1 and 2) at ss, 125 °C, 1.62 V, 4.0 V. With 80 samples, the estimate of σ is good to about 8 %.

Every stage after the input inverter goes as 1/I, so a threshold shift dV of one of its devices moves it by step·(gm/I)·dV, with I the net current of a contended stage. A 3σ threshold shift of a pull-down therefore barely moves the delays. At the slowest condition, a 3σ weak MDXB delays the fall by 2.2 ps and a 3σ weak MDX delays the rise by 5.5 ps. At the weakest contention (fs, −40 °C, 1.62 V, 5.0 V), a 3σ weak MDX against a 3σ strong MLX lowers the contention ratio from 1.61 to 1.50.

The input inverter dominates the spread instead. Its output follows the 1 ns ramp of A, which is 25 times slower than the stage itself, so it moves when the driving device's overdrive appears, and a threshold shift dV delays it by dV × 1 ns/VDD, 0.62 ps/mV at 1.62 V. MNC drives the rise and has the large σVth of the short nfet.

| Edge at ss, 125 °C, 1.62 V, 4.0 V | Largest term | Hand σ (ps) | Hand 3σ (ps) | Delay testbench, 40 mismatch samples |
|---|---|---|---|---|
| rise | MNC, 34.2 ps | 34.4 | 103 | mean 1.145 ns, σ 40.1 ps, largest 1.275 ns |
| fall | MPC, 10.2 ps | 10.9 | 33 | mean 1.557 ns, σ 15.4 ps, largest 1.597 ns |

A 3σ shift therefore moves the slowest edge, the fall, by about 33 ps in the hand estimate and by 46 ps (3σ) in the delay testbench, 3 % of the edge. The 15 ns limit of the mismatch rows is far away. The hand σ is 14 % low for the rise and 29 % low for the fall. The estimate of σ from 40 samples is good to about 11 %, so the rise agrees and the fall has spread that the hand terms miss. The script does not split the simulated spread by stage, so this page does not show where it arises.

## Fault shifter_pulldown_min_width

The fault sets both pull-downs to the kit's minimum width of 0.42 um and keeps their length of 0.5 um. The script writes the copy to `build/shifter_figures/level_shifter_pulldown_min_width.spice` and leaves the committed netlist untouched. The narrower pull-down carries 21 % to 25 % of the current of the committed one, and its corner shift at fs is larger (156 mV against 120 mV) because the geometry factor grows at small widths. The contention ratio at VDDIO/2 and 1.62 V becomes:

| Corner | −40 °C, 4.0 V | −40 °C, 5.0 V | 125 °C, 4.0 V | 125 °C, 5.0 V |
|---|---|---|---|---|
| tt | 0.74 | 0.50 | 0.84 | 0.56 |
| ss | 0.66 | 0.44 | 0.74 | 0.50 |
| ff | 0.83 | 0.56 | 0.93 | 0.63 |
| sf | 1.00 | 0.66 | 1.11 | 0.73 |
| fs | 0.52 | 0.36 | 0.61 | 0.42 |

A ratio below 1 only means that the pulled node stops at a balance level above VDDIO/2. Whether the edge still arrives then depends on the opposite load, whose gate sits at that level. The opposite load slowly lifts the opposite node (XB in the rise, X in the fall), which turns the stalled node's load down, until the pull-down wins at VDDIO/2. This is the trip point that decides the fault, and the prediction uses it in place of the ratio at VDDIO/2. The edge is lost where the balance level lies above VDDIO − \|Vtp\|, so that the opposite load is below its threshold. In terms of currents, that is a contention ratio below 1 taken at the trip point (VSD = \|Vtp\| for the load).

The hand estimate adds a stall of C·V/I to the contended stage. C is the capacitance of the opposite node. V is the gate level at which the load just balances the pull-down at VDDIO/2, found by an op run that closes the loop with a voltage-controlled source. I is the current of the opposite load with its gate at the balance level and its drain at 0 V. I is smallest at the start and grows as the node rises, so the stall is overestimated. The fall's stall charges X (5.5 fF in the fault) and the rise's charges XB (1.6 fF), so the fall stalls 3.5 times longer than the rise at every condition.

### Prediction

The script makes the prediction from these hand figures alone, before it runs the delay testbench on the fault copy. An exploratory sweep of the fault copy was run while the stall model was being written, so the prediction is not blind. The model has no constant fitted to that sweep.

| Condition (1.62 V) | Balance level (V) | Load \|Vth\| (V) | Opposite load (uA) | Predicted rise (ns) | Predicted fall (ns) | Simulated rise (ns) | Simulated fall (ns) |
|---|---|---|---|---|---|---|---|
| tt, −40 °C, 4.0 V | 2.76 | 1.043 | 0.698 | 2.29 | 5.54 | 5.39 | 7.01 |
| tt, −40 °C, 5.0 V | 4.02 | 1.049 | 0.0155 | 165 | 568 | 86.0 | never |
| tt, 125 °C, 4.0 V | 2.45 | 0.690 | 4.59 | 1.30 | 1.67 | 2.37 | 2.58 |
| tt, 125 °C, 5.0 V | 3.79 | 0.694 | 1.93 | 2.33 | 5.13 | 3.36 | 4.74 |
| ss, −40 °C, 4.0 V | 2.95 | 1.090 | 0.0257 | 48.3 | 163 | 82.1 | never |
| ss, −40 °C, 5.0 V | 4.15 | 1.096 | 0.000241 | 1.2e4 | 4.0e4 | never | never |
| ss, 125 °C, 4.0 V | 2.67 | 0.740 | 2.14 | 1.77 | 2.87 | 3.56 | 3.94 |
| ss, 125 °C, 5.0 V | 3.94 | 0.743 | 0.699 | 4.96 | 13.7 | 6.19 | 9.55 |
| ff, −40 °C, 4.0 V | 2.56 | 0.995 | 3.13 | 1.07 | 1.59 | 2.15 | 2.48 |
| ff, −40 °C, 5.0 V | 3.88 | 1.002 | 0.420 | 6.29 | 19.6 | 6.10 | 11.09 |
| ff, 125 °C, 4.0 V | 2.19 | 0.640 | 8.51 | 1.07 | 1.19 | 1.77 | 1.91 |
| ff, 125 °C, 5.0 V | 3.62 | 0.645 | 4.07 | 1.51 | 2.67 | 2.26 | 2.93 |
| sf, −40 °C, 4.0 V | 1.98 | 1.140 | 8.75 | 1.42 | 1.09 | 1.77 | 1.91 |
| sf, −40 °C, 5.0 V | 3.67 | 1.146 | 0.719 | 3.27 | 9.01 | 4.54 | 7.47 |
| sf, 125 °C, 4.0 V | 1.63 | 0.787 | 12.9 | 1.50 | 1.27 | 1.72 | 1.84 |
| sf, 125 °C, 5.0 V | 3.36 | 0.791 | 4.51 | 1.38 | 2.09 | 2.20 | 2.71 |
| fs, −40 °C, 4.0 V | 3.19 | 0.946 | 0.00285 | 636 | 2.2e3 | never | never |
| fs, −40 °C, 5.0 V | 4.30 | 0.952 | 0.000188 | 1.8e4 | 6.2e4 | never | never |
| fs, 125 °C, 4.0 V | 2.94 | 0.593 | 1.53 | 2.31 | 4.84 | 3.97 | 4.82 |
| fs, 125 °C, 5.0 V | 4.12 | 0.597 | 0.641 | 6.20 | 18.1 | 6.54 | 10.84 |

"Never" is an edge that did not arrive within the 100 ns window, for which the testbench prints 100. The load threshold is read in the op run at VSD = VDDIO/2. At 1.98 V the larger gate drive keeps every fault delay short, the largest being 4.1 ns predicted and 3.8 ns simulated (fall at fs, −40 °C, 5.0 V).

The prediction, as the hand figures give it:

- The contention is lost, so that the fall never arrives, at five conditions, all at −40 °C and 1.62 V: tt at 5.0 V, ss at 4.0 and 5.0 V, and fs at 4.0 and 5.0 V. These are exactly the conditions where the balance level leaves the opposite load less gate drive than its threshold (0.70 V against 0.95 V at fs, −40 °C, 5.0 V), so that it supplies only 0.2 nA to 26 nA.
- The rise also never arrives at four of them, and at ss, −40 °C, 4.0 V it arrives at about 48 ns and fails.
- The fall also fails, but arrives, at ff, −40 °C, 5.0 V (19.6 ns) and fs, 125 °C, 5.0 V (18.1 ns), both at 1.62 V. Every other condition passes 15 ns, the closest being the fall at ss, 125 °C, 1.62 V, 5.0 V with 1.3 ns to spare.
- The fall row fails first, because at every condition its stall is 3.5 times that of the rise. Its mildest failure is at ff, −40 °C, 1.62 V, 5.0 V, 4.6 ns over the limit. At the weakest condition, fs, −40 °C, 1.62 V, 5.0 V (ratio 0.36), neither edge arrives, which misses the limit by more than 85 ns.

### Check

The delay testbench on the fault copy at all 40 conditions fails the rise and the fall rows at the same five conditions that the prediction names for the lost contention. The fall never arrives at any of the five. The rise never arrives at three and arrives late at the other two (86.0 ns at tt, −40 °C, 5.0 V and 82.1 ns at ss, −40 °C, 4.0 V). The skew row fails at those two only (14.0 and 17.9 ns), because where neither edge arrives the skew is 0. Every other condition passes all three rows.

The prediction missed in three places:

| Condition | Predicted | Simulated | Miss |
|---|---|---|---|
| ff, −40 °C, 1.62 V, 5.0 V | fall 19.6 ns, fails | fall 11.09 ns, passes by 3.9 ns | row verdict |
| fs, 125 °C, 1.62 V, 5.0 V | fall 18.1 ns, fails | fall 10.84 ns, passes by 4.2 ns | row verdict |
| tt, −40 °C, 1.62 V, 5.0 V | rise 165 ns, never arrives | rise 86.0 ns, arrives and fails | arrival |

All three come from taking the opposite load's current at the start of the stall, which makes the stall about 1.5 to 2 times too long where it lasts several nanoseconds. Where the stall is short, the hand figure is low instead (2.3 ns against 5.4 ns for the rise at tt, −40 °C, 1.62 V, 4.0 V), because the hand takes the node down at the full pull-down current, while the net current vanishes as the node nears its balance level. The rows that the fault fails, and the conditions where it fails them, are those predicted, and the fall is the row that fails hardest. Among the conditions that pass, the fault's smallest margin is the fall at ff, −40 °C, 1.62 V, 5.0 V, 3.9 ns inside the limit.

The mismatch rows run at ss and fs at −40 °C and 1.62 V, where the fault's edges do not arrive even without mismatch. The mismatch runs of the fault were not made. The sign-off of the fault runs on the extracted layout, which adds junction and wiring capacitance to X and XB, and every stall grows in proportion to that capacitance. No extracted netlist was run for this page.

### After extraction

The sign-off run on commit 76f22a6 applied the fault to the layout and caught it with the `shifter_fall` row. The fall misses 15 ns at 10 of the 40 conditions: it never arrives at the five conditions named above, and it takes 15.3 to 22.7 ns at five more, all at 1.62 V. Two of those five are the conditions that this page predicted to fail and the schematic passed (ff, −40 °C, 5.0 V with 22.7 ns and fs, 125 °C, 5.0 V with 20.3 ns). The other three (ss, 125 °C, 5.0 V, tt, −40 °C, 4.0 V and sf, −40 °C, 5.0 V) were predicted to pass. That run's conditions are not listed any more, because the level shifter results now give the fault's run on the searched sizing (section Pull-down fault), where the fall misses at 36 of 40 conditions. The hand-start pull-downs keep a ratio of 1.61 at the weakest condition, so they can lose 38 % of their current before X stops above VDDIO/2 there.

## Fault best_corner_sizing

The fault's patch makes the worst-value function return the best condition of a row, which is the least value of a row with a maximum and the largest of a row with a minimum. The search's screens take their worst through the same function, so the contention screen also judges its best condition. The fault's build re-sizes only the level shifter from the hand start with the trial and start-up counts of `cfg/encoder-5v.toml` (24 trials, the first 10 drawn at random) and no Verify, and then redraws it. It is meant to be caught by `shifter_fall`.

### Prediction

To be caught, the search must choose a candidate that meets every row and the contention floor at their best conditions and misses a row at its worst.

On the schematic, every shifter row is 3.4 to 13 times inside its limit at both the hand start and the searched sizing (see Schematic results and Searched sizing). The spread between a delay row's best and worst conditions is far smaller than that margin. At the searched sizing, the rise spans 1.07 to 2.04 ns and the fall 0.75 to 1.23 ns on the schematic. A delay row is missed only where the contention is lost, as in Fault shifter_pulldown_min_width. The static rows leak through the off 1.8 V pfets, whose widths the search's bounds stop at 1.68 um. That is 10 % wider than the searched MPT, which leaks 0.298 uA, so no candidate is expected to reach 1 uA.

The contention decides the fault. With the 3 sigma shift, `siksize.size.equations.contention` gives a trip ratio 3.9 to 4.2 times higher at the best condition (ff, 125 °C, 1.98 V, 4.0 V) than at the worst (fs, −40 °C, 1.62 V, 5.0 V) at the 40 conditions of each of these sizings:

| Sizing | Best condition | Worst condition |
|---|---|---|
| hand start | 13.90 | 3.32 |
| searched | 6.25 | 1.60 |
| trial 2 of the eight-trial search | 9.29 | 2.40 |
| trial 21 of the configured search | 3.48 | 0.87 |

A candidate that the patched screen passes, with at least 1.5 at its best condition, loses its contention at the worst condition only if its best ratio lies between 1.5 and about 4. Weaker candidates are refused even by the patched screen. The 0.42 um pull-downs of Fault shifter_pulldown_min_width, with the searched loads, give at most 0.98. The hand start lies far above the band, and a random trial lands in it only by chance. The search's guided trials, however, drive the area down until the only binding constraint is the contention screen, as the search that re-sized encoder-5v did when it stopped at a ratio of 1.60 against the floor of 1.5. Under the patch that screen binds at a best-condition ratio of 1.5, where the worst-condition ratio is near 0.4, so a search that reaches its own constraint boundary chooses a shifter that stalls at its hardest condition.

The hand figure of the fault's margin is the worst-condition ratio of the chosen candidate against 1, the ratio at which the pulled node stops above VDDIO/2. Trial 21 falls 13 % short of it (0.87), and the second-worst condition (ss, −40 °C, 1.62 V, 5.0 V) 8 % (0.92). The third-worst condition (fs, −40 °C, 1.62 V, 4.0 V) keeps 1.01, and every other condition 1.03 or more.

### Application with the configured search

The fault's build was run once in a scratch clone of commit ba4f280 with the patch applied (`python -m siksize size encoder-5v --cell level_shifter --no-verify --workers 2`, then `siksize draw encoder-5v --cell level_shifter`). The search took 15 min 31 s of wall time and 1,021 s of user CPU on this 8-core machine, which other jobs shared. Trial 0 was the hand start (74.6 um²). The random trials 1 to 9 reached 60.8 um² at trial 2, as in the eight-trial search. Trials 10 to 23 were guided, and the search chose trial 21 (51.7 um², 4.25 by 12.16 um) with a contention constraint of −1.317, a best-condition ratio of 3.48:

| Group | W/L (um) |
|---|---|
| pulldown | 1.32/0.58 |
| load | 0.60/0.62 |
| output_nfet, output_pfet | 0.74/0.5, 0.79/0.5 |
| complement_nfet, complement_pfet | 0.79/0.15, 0.94/0.15 |
| true_nfet, true_pfet | 0.73/0.15, 1.58/0.15 |

The contention ratios in the table above come from `siksize.size.equations.contention` on this sizing with the 3.00 fF of X wiring that `signoff extract` gave for the trial's drawing, computed with the unpatched worst-value function. `signoff sim signoff/encoder-5v.toml delay --samples 0` on the redrawn cell, extracted with wire resistance, then gave these misses, and every other delay was at most 14.57 ns:

| Condition | Rise | Fall | Skew |
|---|---|---|---|
| fs, −40 °C, 1.62 V, 5.0 V | 90.98 ns | 100 ns (no edge) | 9.02 ns |
| ss, −40 °C, 1.62 V, 5.0 V | 61.54 ns | 63.48 ns | 1.94 ns |
| fs, −40 °C, 1.62 V, 4.0 V | 15.58 ns | 14.57 ns | 1.01 ns |

So `shifter_fall` fails at the two conditions where the hand equations put the ratio below 1, and `shifter_rise` at those two and one more. The fault entry keeps `shifter_fall`, which it named before this application. The faults check of the two-core CI run on a clean clone of commit fe5464a applied the fault with its own build and the same outcome: the search chose trial 21 in 784 s, and `shifter_fall` failed with 100 ns at fs, −40 °C, 1.62 V, 5.0 V and 2 of 40 values outside the limit (CI timing).

### Verify against the fault

The patched search was also run once with Verify, outside CI, in a second scratch clone of commit ba4f280 with the patch applied (`python -m siksize size encoder-5v --cell level_shifter --workers 6`, 15 min 35 s of wall time and 3,712 s of user CPU). Its first round chose trial 21 again, because the seed and the trials are the same. Verify drew it and ran `signoff run signoff/encoder-5v.toml --only drc,lvs,pex,spec`, whose worst values are signoff's own and not the patched ones. That run missed six rows:

| Row | Extracted worst | Where |
|---|---|---|
| shifter_rise | 90.98 ns | fs, −40 °C, 1.62 V, 5.0 V |
| shifter_fall | 100 ns (no edge) | fs, −40 °C, 1.62 V, 5.0 V |
| shifter_skew | 9.02 ns | fs, −40 °C, 1.62 V, 5.0 V |
| shifter_rise_mismatch | 100 ns, 100 of 480 runs past 15 ns | ss, −40 °C, 1.62 V, 5.0 V, sample 5 |
| shifter_fall_mismatch | 100 ns, 104 of 480 runs past 15 ns | ss, −40 °C, 1.62 V, 5.0 V, sample 5 |
| shifter_skew_mismatch | 71.27 ns, 71 of 480 runs past 6 ns | fs, −40 °C, 1.62 V, 5.0 V, sample 39 |

Verify therefore rejected the candidate. It then raised each missed row's guard band to the ratio of the extracted figure over the schematic one, and the patched function gave it the schematic figure of the best condition. The guard bands became 81.6 for the rise, 105.6 for the fall and 346,619 for the skew, whose best-condition schematic figure is 0.2 ps. Under those guard bands none of the 40 trials of the three rounds was feasible, so the search stopped with status 1 after its third round and wrote no sizing. Verify alone thus keeps the bug's shifter out of `designs/encoder-5v/sizing.toml`, but its messages blame parasitics, and only the fault's own check names the row that the bug breaks.

### Earlier application with eight trials

Before this change, the fault's build set its own count of eight trials. With a start-up of 10, those were the hand start and seven random trials. The whole sign-off run on commit dc12250 and the CI run on commit 8ce364b both chose trial 2 (pull-downs 3.31/0.6 um, loads 0.51/0.57 um, 60.8 um²), whose ratio is still 2.40 at the worst condition. After extraction its fall was at most 2.51 ns, so `shifter_fall` passed at all 40 conditions and the fault survived.

## Schematic results

The delay and static testbenches on the schematic at all 40 conditions, and the 40 mismatch samples at the slowest condition, gave these worst figures.

| Row | Limit | Schematic worst | Where |
|---|---|---|---|
| shifter_rise | at most 15 ns | 1.147 ns | ss, 125 °C, 1.62 V, 4.0 V |
| shifter_fall | at most 15 ns | 1.547 ns | ss, 125 °C, 1.62 V, 4.0 V |
| shifter_skew | at most 6 ns | 0.498 ns | sf, 125 °C, 1.98 V, 4.0 V |
| shifter_static_low | at most 1 uA | 0.147 uA | ff, 125 °C, 1.98 V, 5.0 V |
| shifter_static_high | at most 1 uA | 0.149 uA | ff, 125 °C, 1.98 V, 5.0 V |
| shifter_fall_mismatch | at most 15 ns | 1.597 ns | ss, 125 °C, 1.62 V, 4.0 V, 40 samples |
| shifter_rise_mismatch | at most 15 ns | 1.275 ns | ss, 125 °C, 1.62 V, 4.0 V, 40 samples |

The mismatch rows were run at the slowest condition only, not at all twelve of their conditions. This page gives no figure after extraction.

## Hand equations

`siksize.size.equations.shifter(devices, condition, tables)` predicts every shifter row at one condition from the gm/ID tables alone, without ngspice, so that `siksize size` can predict a candidate. You reach it through `siksize.size.equations.predict("level_shifter", devices, condition, tables)`, which returns these figures:

| Key | Unit | Prediction |
|---|---|---|
| `rise_ns`, `fall_ns` | ns | the four stages of each edge, each driven by a ramp |
| `skew_ns` | ns | the difference of the two predicted delays |
| `low_ua`, `high_ua` | uA | the summed off currents of the devices that have a supply across them with A low or high |
| `contention_ratio` | | MDX at VGS = VDD, VDS = VDDIO/2 over MLX at VSG = VDDIO, VSD = VDDIO/2 |
| `rise_sigma_ns`, `fall_sigma_ns`, `skew_sigma_ns` | ns | the spread from the threshold mismatch of every device, as in the Mismatch section |

### Currents and capacitances

The currents come from `id_w` times the device width, interpolated in log(ID) between the table's VGS points so that the off currents at VGS = 0 and the subthreshold currents of a stall keep their exponential shape. Each node capacitance is the mean over the two static states of `cgg_w` for every gate on the node and `cgd_w` for every drain on it. The tables hold the model's intrinsic capacitances only, and their `cgd_w` is zero in saturation, so the overlap of each gate edge is added from the kit's model cards (cgdo + cgdl + cf, 0.25, 0.07, 0.32 and 0.22 fF/um for nfet_01v8, pfet_01v8, nfet_g5v0d10v5 and pfet_g5v0d10v5).

### Stage delays

Each stage is driven by a linear ramp at its input. The driver's gate drive rises from 0 V to the full swing over the input's transition time, which is 1 ns for A. The net current is the driver's current at VDS = 3/4 of the output swing less the opposing current at VDS = 1/4 of it. In an inverter the opposing device is its partner, whose drive falls as the driver's rises. In a contended stage it is the load at full gate drive. The net current is integrated along the ramp until the node has taken C·V/2, and the stage delay runs from the input's midswing to that point. The stage hands on a transition time of C·V over its net current at that point, which is the ramp that the next stage sees. With a step at its input, the stage reduces to C·V/2/I of the Delays section.

Two charges are added to the node capacitances:

- The overlap between a stage's input and its output is counted twice, because the two nodes move in opposite directions (the inverters' own overlaps and the pull-down's on X or XB).
- When AT falls in the fall edge, MDX turns off from triode and pushes its channel charge and overlap charge out through its drain. X is left below ground, and MLX must return that charge before X starts to rise. The equations take it as the integral of `cgd_w` at the table's lowest VDS from VGS = 0 to VDD, plus the overlap times VDD.

A contended stage whose pull-down loses at VDDIO/2 gets the stall of the Fault shifter_pulldown_min_width section instead. An edge that would take longer than the delay testbench's 100 ns window is predicted at 100 ns, which is the figure that the testbench prints for an edge that does not arrive.

### Contention

`siksize.size.equations.contention(devices, condition, tables, x_cap_f=None, sigma_shift=0.0)` gives the contention for the search's constraint. It weakens MDX and strengthens MLX by `sigma_shift` standard deviations of their thresholds, using the kit's coefficients from the Mismatch section. It returns `ratio` at VDDIO/2, `trip_ratio` with the load at VSD = |Vtp|, and `stall_ns`, the stall of the fall with X at `x_cap_f` farads. The ratio itself does not depend on the capacitance of X. The capacitance enters only through the stall, which is zero while the pull-down wins at VDDIO/2.

### Stages against the schematic

`.venv/bin/python doc/hand/shifter_stages.py` compares the equations with op and ac runs of the devices at their drawn widths and with one transient of the delay testbench's stimulus, at ss, 125 °C, 1.62 V, 4.0 V. The figures below come from that command on the working tree of 2026-12-21.

| Device | \|VGS\| (V) | \|VDS\| (V) | Table at the drawn width (uA) | Op run (uA) |
|---|---|---|---|---|
| MNC | 1.62 | 1.22 | 131.5 | 94.4 |
| MPC, MPT | 1.62 | 1.22 | 105.2 | 103.3 |
| MON | 4.00 | 3.00 | 356.9 | 355.4 |
| MOP | 4.00 | 3.00 | 368.0 | 353.0 |
| MDX | 1.62 | 3.00 | 136.5 | 131.4 |
| MLX | 4.00 | 1.00 | 21.8 | 21.7 |
| MLX | 4.00 | 3.00 | 37.9 | 38.2 |

The node capacitances from the tables are 4 to 8 % below the ac run (4.59, 3.24, 6.22, 2.34 and 101.55 fF against 4.85, 3.50, 6.32, 2.54 and 101.87 fF for AB, AT, X, XB and Y). Apart from MNC, every current is within 4 % of the op run. The shortfall of the earlier estimate therefore came from the stage model and not from the tables.

| Edge | Stage | Equations (ns) | Simulated (ns) |
|---|---|---|---|
| rise | AB falls through MNC | 0.171 | 0.225 |
| rise | AT rises through MPT | 0.069 | 0.068 |
| rise | X falls through MDX against MLX | 0.150 | 0.167 |
| rise | Y rises through MOP | 0.611 | 0.677 |
| rise | total | 1.002 | 1.136 |
| fall | AB rises through MPC | 0.192 | 0.150 |
| fall | XB falls through MDXB against MLXB | 0.129 | 0.145 |
| fall | X rises through MLX | 0.394 | 0.482 |
| fall | Y falls through MON | 0.702 | 0.774 |
| fall | total | 1.417 | 1.550 |

With a step at each stage and the gate at full drive, the earlier equations gave 0.034 ns for AT, 0.053 ns for XB and 0.342 ns for X in the fall. The pull-downs are 5 V nfets with a threshold of about 0.8 V, half of VDD, so they conduct only late in the ramp of AT or AB. In the transient, MDXB carries 78 uA against 38 uA in MLXB when XB crosses VDDIO/2, while the op run gives 131 uA at full drive. XB then hands MLX a slow gate. X also sits at −0.33 V when XB crosses VDDIO/2, and it takes 0.14 ns of the stage's 0.48 ns from there until X passes 0.05 V. From 0.05 V to VDDIO/2, MLX charges X as 6.33 fF, the node capacitance of the ac run. The equations put 1.56 fC of feedthrough on X, which is 0.25 V on its 6.2 fF.

The rise is still 13 % short. Most of it is AB, where the table gives the 0.42/0.15 um MNC 39 % more current than the op run, and Y, whose 0.61 ns is 10 % short.

### Narrow devices

The tables are swept 5 um wide, and the kit scales each corner's threshold shift and its drawn-dimension offsets by factors that grow at small widths. `.venv/bin/python doc/hand/shifter_widths.py` compares the current per um of each narrow device with a 5 um device in op runs at all five corners, at −40, 27 and 125 °C and at 1.62 V with 4.0 V and 1.98 V with 5.0 V. The 5 um runs agree with the tables within 1 % wherever the current is above a few picoamperes.

| Device and bias | Narrow over 5 um, range over the 30 runs | At ff, 125 °C |
|---|---|---|
| nfet_01v8 0.42/0.15, VGS = VDD, VDS = 3/4 VDD | 0.71 to 1.08 | 1.07 to 1.08 |
| pfet_01v8 0.84/0.15, VGS = VDD, VDS = 3/4 VDD | 0.90 to 1.04 | 1.01 |
| pfet_01v8 0.84/0.15, VGS = 0, VDS = VDD | 1.28 to 11.2 | 1.28 to 1.39 |
| pfet_g5v0d10v5 0.42/1, VSG = VDDIO, VSD = 1/4 VDDIO | 0.99 to 1.16 | 1.15 |

The ratio depends on the corner as much as on the width. At 125 °C the off current of the 0.84/0.15 um pfet_01v8 is 1.3 to 1.4 times the table at ff, 2.0 at tt and 3.3 to 3.4 at ss. A single width factor measured at one corner would therefore be wrong by up to a factor of 2.6 at another, so the equations carry none. The static rows stay 22 % low at ff, 125 °C, 1.98 V, 5.0 V, where the off current of MPT or MPC carries 98 % of the current, and 0.3 to 0.8 times the testbench at the other 125 °C conditions. For the same reason the predicted contention ratio at the weakest condition (1.843) is 15 % above the op run (1.608), and a floor on the ratio for the search must allow for it. A table swept at the cell's own widths would remove the error.

The stall of a lost contention depends on the subthreshold current of the opposite load, where the width error is largest. Treat a predicted stall as a sign that the contention is lost, not as a delay.

### Predictions at the 40 conditions

`.venv/bin/python doc/hand/shifter_predictions.py` prints the equations' figures at the 40 nominal conditions next to the simulated figures that `siksize size cfg/encoder-5v.toml --check --workers 6` wrote to `designs/encoder-5v/predictions.csv` on commit c496e1f. The equations are those of the working tree of 2026-12-21. The mismatch rows are the nominal prediction plus 2.25 times the predicted spread, evaluated at their own conditions with the same equations, against the simulated worst values of that file.

| Row | Equations, worst | Where | Schematic, worst | Difference | Equations over schematic, 40 conditions |
|---|---|---|---|---|---|
| shifter_rise | 1.002 ns | ss, 125 °C, 1.62 V, 4.0 V | 1.147 ns | −12.7 % | 0.83 to 0.96 |
| shifter_fall | 1.417 ns | ss, 125 °C, 1.62 V, 4.0 V | 1.547 ns | −8.4 % | 0.92 to 1.04 |
| shifter_skew | 0.498 ns | sf, 125 °C, 1.98 V, 4.0 V | 0.498 ns | +0.1 % | 0.94 to 1.55 |
| shifter_static_low | 0.1155 uA | ff, 125 °C, 1.98 V, 5.0 V | 0.1472 uA | −21.6 % | 0.00 to 0.79 |
| shifter_static_high | 0.1160 uA | ff, 125 °C, 1.98 V, 5.0 V | 0.1488 uA | −22.0 % | 0.00 to 0.78 |
| shifter_rise_mismatch | 1.079 ns | ss, 125 °C, 1.62 V, 4.0 V | 1.275 ns | −15.4 % | |
| shifter_fall_mismatch | 1.441 ns | ss, 125 °C, 1.62 V, 4.0 V | 1.597 ns | −9.8 % | |
| shifter_skew_mismatch | 0.531 ns | sf, −40 °C, 1.62 V, 4.0 V | 0.542 ns | −2.0 % | |

The static ratios near 0 are the cold conditions, where the table's off current of pfet_01v8 is far below a 5 um op run and both figures are below 0.1 nA. Both the equations and the schematic find the fall slower at all 40 conditions. The equations take about 0.1 s for one condition.

### Tests

`.venv/bin/python -m pytest -s tests/test_equations_shifter.py` compares each figure at one condition with a run on the schematic netlist and takes about 16 s on four workers. On the working tree of 2026-12-21 it gave:

| Figure | Condition | Equations | Schematic | Test tolerance |
|---|---|---|---|---|
| rise_ns | ss, 125 °C, 1.62 V, 4.0 V | 1.002 ns | 1.147 ns (delay testbench) | ±35 %, same slower edge |
| fall_ns | ss, 125 °C, 1.62 V, 4.0 V | 1.417 ns | 1.547 ns (delay testbench) | ±35 %, same slower edge |
| low_ua | ff, 125 °C, 1.98 V, 5.0 V | 0.1155 uA | 0.1472 uA (static testbench) | ±30 % |
| high_ua | ff, 125 °C, 1.98 V, 5.0 V | 0.1160 uA | 0.1488 uA (static testbench) | ±30 % |
| contention_ratio | fs, −40 °C, 1.62 V, 5.0 V | 1.843 (148.4 over 80.6 uA) | 1.608 (142.9 over 88.9 uA, op run) | ±25 % |
| rise_sigma_ns | ss, 125 °C, 1.62 V, 4.0 V | 34.4 ps | 40.1 ps (40 mismatch samples) | factor 1.6 |
| fall_sigma_ns | ss, 125 °C, 1.62 V, 4.0 V | 10.9 ps | 15.4 ps (40 mismatch samples) | factor 1.6 |
| skew_sigma_ns | ss, 125 °C, 1.62 V, 4.0 V | 36.1 ps | 42.4 ps (40 mismatch samples) | factor 1.6 |

A ramp stage with a step at its input must give C·V/2/I within 0.1 %. A 3σ shift at the weakest contention lowers the ratio from 1.843 to 1.724, to 0.936 of its nominal value, against 0.932 in the Mismatch section. The tests also refuse a prediction with the edges swapped or doubled, and they check that a missing table, a condition without vddio, a vddio outside the tables, a cell without MLXB and a stage without net current raise `EquationError`.

### Area

The area equation multiplies the summed gate area by the overhead factor measured on the committed layout (15.80). A test draws the level shifter with pull-downs at 4/0.5 um and loads at 0.84/1 um. The drawn cell is 5.01 × 15.41 um (77.20 um²), while the equation gives 119.42 um², 55 % too much. The drawn cell grew by 2.6 um² for 2.8 um² of added gate area, because its wells and spacings do not grow with the devices. The test stays in as the expected failure `siksize:miss:shifter_area_equation`.
