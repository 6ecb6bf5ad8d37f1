# Predictions study

This study compares the hand equations of `siksize/size/equations.py` with ngspice at the committed sizing of encoder-5v, row by row and condition by condition. It tells you which predictions a search can rely on, and by how much the others are off.

Every figure below comes from one run of

    siksize size cfg/encoder-5v.toml --check

on a clean clone of commit f14d618, with an empty table cache (`SIKSIZE_CACHE` pointing at an empty folder), on the 8-core machine with 8 workers. The run built the 20 gm/ID tables in 104 s, predicted the 60 cell conditions, ran 1,380 bench runs and 800 offset bisections on the schematic, and drew both cells. It took 8 min 41 s of wall-clock time and 2,610 s of user CPU time, and it exited 0. It wrote `designs/encoder-5v/predictions.csv`, which is committed as that run wrote it. doc/size.md describes the command and the file.

## Rows

| Row | Limit | Predicted worst | Where | Simulated worst | Where | Difference |
|---|---|---|---|---|---|---|
| latch_decision_8pct | at least 1 | 1 | | 1 | | offset σ −33.2 % (see below) |
| latch_resolve | at most 50 ns | 17.03 ns | ss, −40 °C, 1.62 V | 17.15 ns | sf, −40 °C, 1.62 V, sample 18 | −0.7 % |
| latch_supply | at most 5 uA | 1.191 uA | ff, 125 °C, 1.98 V | 1.203 uA | ff, 125 °C, 1.98 V | −1.0 % |
| latch_hold | at least 1 | 1 | | 1 | | same |
| shifter_rise | at most 15 ns | 1.002 ns | ss, 125 °C, 1.62 V, 4.0 V | 1.147 ns | the same | −12.6 % |
| shifter_fall | at most 15 ns | 1.417 ns | ss, 125 °C, 1.62 V, 4.0 V | 1.547 ns | the same | −8.4 % |
| shifter_skew | at most 6 ns | 0.498 ns | sf, 125 °C, 1.98 V, 4.0 V | 0.498 ns | the same | +0.1 % |
| shifter_static_low | at most 1 uA | 0.1155 uA | ff, 125 °C, 1.98 V, 5.0 V | 0.1472 uA | the same | −21.5 % |
| shifter_static_high | at most 1 uA | 0.1160 uA | ff, 125 °C, 1.98 V, 5.0 V | 0.1488 uA | the same | −22.0 % |
| shifter_rise_mismatch | at most 15 ns | 1.079 ns | ss, 125 °C, 1.62 V, 4.0 V | 1.275 ns | the same, sample 15 | −15.3 % |
| shifter_fall_mismatch | at most 15 ns | 1.441 ns | ss, 125 °C, 1.62 V, 4.0 V | 1.597 ns | the same, sample 18 | −9.7 % |
| shifter_skew_mismatch | at most 6 ns | 0.531 ns | sf, −40 °C, 1.62 V, 4.0 V | 0.542 ns | sf, 125 °C, 1.62 V, 4.0 V, sample 16 | −2.0 % |
| latch_decision_2pct (stretch) | at least 1 | 0 | | 0 | tt, −40 °C, 1.62 V, sample 2 | offset σ −33.2 % |
| latch_area (stretch) | at most 150 um² | 245.3 um² | | 245.3 um² | drawn | 0.0 % |
| level_shifter area (no row) | | 74.54 um² | | 74.56 um² | drawn | 0.0 % |

The difference is the predicted worst value less the simulated one, in percent of the simulated value. A decision row is compared on the standard deviation of the input offset, at the condition where the two differ most. Every binding row is met on the schematic, and the 2 % and area stretch rows are missed, as the sense latch results already record after extraction.

Four rows miss by more than 20 %: the two decision rows, through the offset standard deviation, and the two static rows. Each stands as a `siksize:prediction:ROW` row in `signoff/pending`. The area rows equal the drawn area at this sizing by construction, because each cell's overhead factor was measured on this layout. They test nothing here, and the section Area gives the test at other sizings.

## Offset of the sense latch

The bisection finds each sample's input offset with the branch noise off (`benches/sense_latch_offset.sp`), 40 samples at each of the 20 conditions. The predicted standard deviation is the root sum of the sensor halves, the pair nfets, the pair pfets and the precharge pfets, each referred to the input through a share of its transconductance that was measured once at tt, 27 °C, 1.8 V.

| Condition | Predicted σ (% of 5 uA) | Bisected σ | Difference |
|---|---|---|---|
| fs, −40 °C, 1.62 V | 1.097 | 1.104 | −0.7 % |
| tt, −40 °C, 1.62 V | 1.115 | 1.212 | −8.0 % |
| ss, 125 °C, 1.98 V | 0.765 | 0.916 | −16.5 % |
| ff, −40 °C, 1.98 V | 1.347 | 1.996 | −32.5 % |
| ss, 125 °C, 1.62 V | 0.681 | 1.020 | −33.2 % |

Over the 20 conditions the prediction is 0.68 % to 1.35 % against 0.92 % to 2.00 % bisected, and it lies more than 20 % low at 11 of them. Every difference is on the low side. The shares of the two pairs depend on the supply through the level at which both nodes hover before they split. The nfet pair's share rises with VDD and the pfet pair's falls, because at 1.62 V the hover level sits below the nfet threshold and the pfets alone hold the balance. Shares fixed at one condition therefore miss at both ends of the supply. The sense latch hand calculation (section Hand equations) gives the shares measured at all 20 conditions. Even with those, the linear root sum stays 1 % to 20 % below the Monte Carlo, most at 1.98 V, so the equation also leaves out an interaction between the pairs' offsets during regeneration. The standard deviation of 40 samples itself carries about 11 % of standard error.

The predicted decision figures are right at every condition despite the miss. At 8 % the smallest predicted margin is far above the 2.43 σ that the worst of 40 samples needs, and at 2 % the prediction fails as the schematic does.

## Supply current of the sense latch

The row's worst value agrees within 1 %, and 17 of the 20 conditions agree within 20 %. Three conditions miss: sf, 125 °C, 1.62 V (−28.3 %), sf, 125 °C, 1.98 V (−29.6 %) and fs, 125 °C, 1.62 V (−25.0 %). Three more sit at −19.7 %. At 125 °C most of the figure is the crowbar of the output inverters while both latch nodes hover near their thresholds, and that crowbar rises steeply with the hover level, which the equations place slightly low. The leakage of the 0.84 um pfets comes from a threshold shift that was measured at tt, while the kit shifts each width bin differently at each corner. These conditions are not the row's worst, so the row is not listed as a miss.

## Resolve time of the sense latch

The row's worst value agrees within 1 %. At a single condition the prediction is a nominal figure, while the simulated one is the slowest of 40 Monte Carlo samples. At 125 °C and 1.62 V the prediction is 21 % to 37 % below the slowest sample, because a sample whose offset cancels much of the 8 % input resolves later than the nominal latch, and the resolve equation gives no spread over samples. At 125 °C and 1.98 V it is 24 % to 39 % above even the slowest sample, so the equation overstates the fast, hot resolve time. Neither case is near the row's worst value or its 50 ns limit.

## Level shifter

The delay rows are all within 20 %. Over the 40 nominal conditions the predicted rise is 0.83 to 0.96 times the delay testbench and the predicted fall 0.92 to 1.04 times. The rest of the rise's shortfall is at AB, where the table gives the 0.42/0.15 um MNC 39 % more current than an op run at its drawn width, and at Y (level shifter hand calculation, section Hand equations).

The static rows are 22 % low at their worst condition, ff, 125 °C, 1.98 V, 5.0 V. There 98 % of the current is the off current of the 0.84/0.15 um pfet_01v8 (MPT or MPC), and the gm/ID tables are swept on devices 5 um wide. The kit scales its corner threshold shift and its dimension offsets more strongly at small widths, so at 125 °C this pfet leaks 1.3 to 1.4 times the table at ff, 2.0 times at tt and 3.4 times at ss. The other 125 °C conditions are 28 % to 67 % low for the same reason. No single width factor holds across the corners, and tables swept at the cells' own widths would remove the error.

At −40 °C the simulated static figure is 16 to 25 pA, while the predicted device leakage is at most 0.2 pA. The testbench's figure there is set by ngspice's minimum conductance across the junctions (gmin = 1e-12 S) and not by the devices. A copy of the static testbench with `gmin=1e-15` gave 0.82 pA instead of 16.0 pA at tt, −40 °C, 1.62 V, 4.0 V, in one run through `siksize.spice.run_deck` outside the repository. Both figures are five orders of magnitude below the 1 uA limit.

## Area

The area equation multiplies the summed gate areas by an overhead factor measured on the committed layout. Two tests draw other sizings with the layout writer. A sense latch with its pair pfets at 2/1 um draws 267.2 um² against 312.1 um² predicted (+17 %). A level shifter with pull-downs at 4/0.5 um and loads at 0.84/1 um draws 77.2 um² against 119.4 um² predicted (+55 %), which stays in `tests/test_equations_shifter.py` as the listed miss `siksize:miss:shifter_area_equation`. The bounding box is set by the widest row of the placement, and a larger device often fits into a row that another device already sets, so the area grows much less than the gate area. A search must take its area from the layout writer, as the plan has it, and not from this equation.

## Check with the restructured decks

The decision, offset and power decks changed in the noise study: a 3.1 ns precharge, KLU, `alter` between evaluations, and the branch noise from `.noise`, which the hand equations now read from `designs/encoder-5v/noise.sp`. `siksize size encoder-5v --check --workers 6` was run again on commit bffbbc9's tree (4 min 31 s, 1,380 bench runs and 800 offset bisections on the schematic, exit 0) and wrote the committed `predictions.csv` and `offsets.csv` of commit e4ce017.

The same four predictions miss by more than 20 %, by the same amounts: the offset sigma of both decision rows (−33.2 %) and the shifter's two static currents (−29.8 % and −37.4 %). The latch's resolve row moved from −0.7 % to +2.5 % (16.61 ns simulated against 17.15 ns before) and its supply row from −1.0 % to −5.2 % (1.276 uA against 1.203 uA). 799 of the 800 bisected offsets are the same as before, and the last one moved by 0.039 %, less than one bisection step of 0.05 %, so the offset deck agrees with the new decision deck's timing.

## What was not run

The predictions were compared with the schematic only, not with extracted netlists. The branch noise term (0.15 % at tt, 27 °C, 1.8 V) was not compared with a separate simulation. The shares of the offset equation and the threshold shifts of the narrow devices were measured once at the conditions that the hand calculations name and were not refitted here.
