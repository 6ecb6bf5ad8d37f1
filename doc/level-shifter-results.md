# Level shifter results

These are the figures of the searched level shifter after extraction, from the whole sign-off run `signoff run signoff/encoder-5v.toml` on commit dc12250. The sizing is the one that `siksize size cfg/encoder-5v.toml` chose with seed 15 and 24 trials of each cell, and it passed Verify in the first round (Sizing search, section Result for encoder-5v). The run's verdict was `SIGNOFF OPEN`. Every shifter row met its limit and every other check passed, but the `best_corner_sizing` fault survived its eight-trial search and stood as `encoder-5v:faults:best_corner_sizing` in `signoff/pending`. With the configuration's counts it is caught (see Best-corner sizing fault). From commit cf8d2ab on, the shifter signs off with wire resistance as well, and the section Wire resistance gives those figures.

`signoff` extracts the GDS with Magic (wiring capacitance only, its default) and runs the delay and static testbenches on that netlist at the five process corners, −40 and 125 °C, VDD of 1.62 and 1.98 V and VDDIO of 4.0 and 5.0 V. The three mismatch rows add 40 fixed-seed samples at ss, sf and fs, −40 and 125 °C, VDD 1.62 V and both VDDIO values. The schematic column is the worst simulated figure of each row in `designs/encoder-5v/predictions.csv`, which the check after Verify wrote. Its runs are siksize's runs of the same testbenches on the schematic netlist, which print signoff's figures, at the 40 nominal conditions and with 40 samples at each of the twelve mismatch conditions.

| Row | Limit | After extraction | Where | Schematic |
|---|---|---|---|---|
| shifter_rise | at most 15 ns | 2.39 ns | ss, 125 °C, 1.62 V, 4.0 V | 2.04 ns |
| shifter_fall | at most 15 ns | 1.84 ns | fs, −40 °C, 1.62 V, 5.0 V | 1.23 ns at ss, −40 °C, 1.62 V, 5.0 V |
| shifter_skew | at most 6 ns | 0.69 ns | ss, 125 °C, 1.62 V, 4.0 V | 0.83 ns |
| shifter_static_low | at most 1 uA | 0.2984 uA | ff, 125 °C, 1.98 V, 5.0 V | 0.2983 uA |
| shifter_static_high | at most 1 uA | 0.2186 uA | ff, 125 °C, 1.98 V, 5.0 V | 0.2185 uA |
| shifter_rise_mismatch | at most 15 ns | 2.43 ns | ss, 125 °C, 1.62 V, 4.0 V, sample 34 | 2.12 ns at the same condition, sample 15 |
| shifter_fall_mismatch | at most 15 ns | 1.98 ns | fs, −40 °C, 1.62 V, 5.0 V, sample 34 | 1.27 ns at the same condition, sample 25 |
| shifter_skew_mismatch | at most 6 ns | 0.75 ns | ss, 125 °C, 1.62 V, 4.0 V, sample 33 | 0.92 ns at the same condition, sample 15 |

The cell measures 4.15 by 13.36 um (55.4 um²), against 74.6 um² for the hand start. It passes the kit's KLayout DRC deck and Magic's full rules, matches the schematic in LVS (10 devices and 5 ports), and carries 15.6 fF of extracted wiring capacitance.

Every row holds with a wide margin. The slowest edge is now the rise, at 16 % of its limit, and the static current is under a third of its limit. The search narrowed the output pfet from 2.0 to 0.76 um, so Y rises more slowly than it falls, and the rise is the slower edge at all 40 conditions on both netlists. Condition by condition, extraction lengthens the fall by 30 to 53 % and the rise by 10 to 43 %. Both grow most at fs, −40 °C, 1.62 V, 5.0 V, the weakest contention, where the search's contention screen binds. X gains 3.4 fF of wiring and XB 2.9 fF, besides the drain junctions that the schematic has none of. Because the fall grows more than the rise, the skew is smaller after extraction than on the schematic. The leakage is the same on both netlists, because it flows through the off 1.8 V pfet of an input inverter, which the wiring does not change. It has grown from 0.147 and 0.149 uA at the hand start, because the search widened those pfets to 1.53 um (MPT, off with A low) and 0.99 um (MPC, off with A high) from 0.84 um.

At the hand start, the whole run on commit 76f22a6 gave 1.52 ns for the rise and 2.40 ns for the fall after extraction.

## Wire resistance

The shifter signs off with wire resistance as well (`parasitics = "rc"` on its `[[cell]]` in `signoff/encoder-5v.toml`), because resistance moved some of its worst figures by more than 2 %. The figures above come from the run with wiring capacitance only. A run with resistance on both cells, `signoff run signoff/encoder-5v.toml --only drc,lvs,pex,spec` on a copy of commit dc12250's tree, gave these worst figures:

| Row | Capacitance only | With resistance | Change |
|---|---|---|---|
| shifter_rise | 2.388 ns | 2.468 ns | +3.3 % |
| shifter_fall | 1.838 ns | 1.873 ns | +1.9 % |
| shifter_skew | 0.690 ns | 0.728 ns | +5.4 % |
| shifter_static_low | 0.2984 uA | 0.2980 uA | −0.1 % |
| shifter_static_high | 0.2186 uA | 0.2183 uA | −0.1 % |
| shifter_rise_mismatch | 2.430 ns | 2.510 ns | +3.3 % |
| shifter_fall_mismatch | 1.984 ns | 1.982 ns | −0.1 % |
| shifter_skew_mismatch | 0.748 ns | 0.783 ns | +4.7 % |

Every figure kept its condition. The delay rows remain at least six times inside their limits, and the static rows more than three times.

## Layout

The cell is built from rows between three tap rails. At the bottom, an n tap ties the 1.8 V well (VDD) under the row of 1.8 V pfets. The 1.8 V nfets sit above them and face a substrate tap (VSS) in the middle of the cell. Above that tap lie the 5 V nfets (the pull-downs and the output nfet) and the 5 V pfets (the loads and the output pfet), under a well tap (VDDIO) at the top. One thick-oxide marker covers the 5 V rows and the VDDIO tap across the whole width of the cell, and its lower edge runs in the channel between the substrate tap and the 5 V nfets, so it crosses no device. The two wells are 7.94 um apart, against 2.0 um that the kit needs between a 5 V well and a 1.8 V well.

The 5 V well reaches the sides of the cell, and the cell is widened so that it encloses the 5 V p diffusion by 0.33 um. The row of the loads and the output pfet is the widest, with 3.49 um of diffusion, so it sets the cell's width of 4.15 um. The pull-down row has 3.41 um and each 1.8 V row 1.73 um. The thick-oxide markers that the kit's generator draws around the searched 5 V devices reach 0.185 um past their diffusion, which stays inside the 0.33 um margin. These dimensions were read from the GDS that the run checked.

## Pull-down fault

The `shifter_pulldown_min_width` fault draws both pull-downs at the kit's least width of 0.42 um in both views. At the searched sizing they are 0.42/0.53 um against loads of 0.67/0.57 um, and the fault's cell is 4.15 by 11.79 um. The `shifter_fall` row catches it in the same sign-off run. After extraction the fall misses 15 ns at 36 of the 40 conditions. It never arrives within the 100 ns window at 30 of them, which are all 20 conditions at −40 °C, the nine at 125 °C and 1.62 V other than ff at 4.0 V, and ss, 125 °C, 1.98 V, 5.0 V. The rise, which the same runs print, never arrives at those 30 either. The other ten conditions, all at 125 °C, give these falls.

| Condition (125 °C) | Fall after extraction | Row |
|---|---|---|
| ff, 1.62 V, 4.0 V | 85.0 ns | missed |
| ss, 1.98 V, 4.0 V | 71.3 ns | missed |
| fs, 1.98 V, 5.0 V | 68.6 ns | missed |
| tt, 1.98 V, 5.0 V | 55.6 ns | missed |
| sf, 1.98 V, 5.0 V | 35.6 ns | missed |
| fs, 1.98 V, 4.0 V | 24.4 ns | missed |
| tt, 1.98 V, 4.0 V | 14.8 ns | met |
| ff, 1.98 V, 5.0 V | 13.5 ns | met |
| sf, 1.98 V, 4.0 V | 7.48 ns | met |
| ff, 1.98 V, 4.0 V | 5.32 ns | met |

The figures are read from the fault's own run logs under `build/signoff/encoder-5v/faults/shifter_pulldown_min_width/run/`, one delay run per condition. The fault was not run on the schematic at the searched sizing, so the table has no schematic column. At the hand start the same fault missed at 10 of the 40 conditions (run on commit 76f22a6, level shifter hand calculation, section Fault shifter_pulldown_min_width). It fails far more widely now because the searched loads are shorter and wider. The hand equations give them 2.6 times the current of the hand start's loads at the contention bias (211 against 81 uA at fs, −40 °C, 1.62 V, 5.0 V), so a 0.42 um pull-down loses the contention almost everywhere. The searched pull-downs, 2.59/0.53 um, keep a contention ratio of 1.60 at the trip point with a 3 sigma threshold shift at the weakest condition (fs, −40 °C, 1.62 V, 5.0 V).

## Best-corner sizing fault

The `best_corner_sizing` fault makes the worst-value function take the best condition of every row. Its build re-sizes only the level shifter from the hand start with the configuration's 24 trials, the first 10 at random, and no Verify, then redraws it. In a scratch application on commit ba4f280 the search chose trial 21, a guided trial (51.7 um², pull-downs 1.32/0.58 um, loads 0.60/0.62 um). Its contention ratio at the trip point with a 3 sigma shift is 3.48 at its best condition but 0.87 at its worst (fs, −40 °C, 1.62 V, 5.0 V). After extraction with wire resistance its fall never arrives there (100 ns), and takes 63.48 ns at ss, −40 °C, 1.62 V, 5.0 V, so `shifter_fall` fails at 2 of 40 conditions and the fault is caught (level shifter hand calculation, section Fault best_corner_sizing).

Until commit fe5464a the build set its own count of eight trials, all of them inside the sampler's 10 random start-up trials. In the run on commit dc12250 that search chose trial 2 (60.8 um², pull-downs 3.31/0.6 um, loads 0.51/0.57 um), whose contention ratio is still 2.40 at the worst condition. After extraction its fall was at most 2.51 ns (ss, 125 °C, 1.62 V, 4.0 V) against 15 ns, so `shifter_fall` passed at all 40 conditions and the fault survived.

## Simulation cost

In the run on commit dc12250 on this 8-core machine, the spec check took 240 s for all rows of both cells, and the faults check took 1247 s for the five faults. The faults ran side by side, each of their spec runs on one core. Of the faults check, the `latch_nfet_half_width` fault's 800 decision runs took 1181 s. The `best_corner_sizing` fault's eight-trial search took 177 s on two workers, and its spec run took 37 s. The `shifter_pulldown_min_width` fault simulates only the 40 conditions of the `shifter_fall` row, in 33 s. The whole run took 24 min 51 s of wall time and 53 min 39 s of user CPU. Another sign-off run of the project shared the machine during the last nine minutes of the faults check, so that check would be shorter on an idle machine.

## mcu-3v3

The mcu-3v3 variant draws its own level shifter for VDDIO 3.0 to 3.6 V, with the devices, load, benches and rows of encoder-5v at the new supply (`signoff/mcu-3v3.limits.toml`). Its sense latch is the encoder-5v cell, which encoder-5v signs off. The figures below come from these runs, in order:

| Run | What it gave |
|---|---|
| `.venv/bin/python doc/hand/shifter_start.py cfg/mcu-3v3.toml --write` | the hand start, committed in e7c7e39 |
| `siksize size cfg/mcu-3v3.toml --check` on the hand start (tree of e7c7e39) | the predictions at the hand start |
| `signoff run signoff/mcu-3v3.toml --only drc,lvs,pex,spec` on the hand start (tree of e7c7e39) | the first extraction, for the guard bands |
| `signoff sim signoff/mcu-3v3.toml delay` and `static`, each `--schematic --samples 0`, on the same tree | the schematic worsts of the guard bands |
| `siksize size cfg/mcu-3v3.toml` (seed 15, 24 trials) on that tree | the searched sizing, its Verify and its check, committed in 200cacb |
| `signoff run signoff/mcu-3v3.toml` on the tree of 200cacb | the sign-off figures below, `SIGNOFF PASS` |

### Hand start

The hand start applies the rules of the encoder-5v hand start at the new VDDIO (Variants, and the docstring of `doc/hand/shifter_start.py`). The pull-down is the smallest width whose current at VDDIO/2 is 1.61 times the load's at every condition. At 3.6 V the loads have 1.4 V less gate drive than at 5.0 V, so 0.97/0.5 um is enough, against 2.0/0.5 um in encoder-5v. The one step narrower, 0.96 um, gives 1.594 at the weakest condition, fs, −40 °C, 1.62 V, 3.6 V. The output pfet of 2.01/0.5 um gives the 1.0/0.5 um output nfet's current (209 uA) where that nfet is slowest, fs, 125 °C, 1.62 V, 3.0 V, and it moves 100 fF by VDDIO/2 there in 0.72 ns.

The check on the hand start predicted every row within 20 % except the two static rows, 0.1146 against 0.1461 uA (−21.6 %) and 0.1151 against 0.1473 uA (−21.9 %), both at ff, 125 °C, 1.98 V, 3.6 V. The delay rows came out 14 to 17 % low. The drawn cell measured 69.1 um², 15.5 % above the area equation.

### Guard bands

Each guard band is the variant's own first extraction over its schematic. The rise is the one that differs most from encoder-5v: on the schematic it is slowest at ss, 125 °C, 1.62 V, 3.0 V (1.428 ns), but after extraction at fs, −40 °C, 1.62 V, 3.6 V (2.321 ns, and 2.635 ns with sample 12), the weakest contention, where the wiring of X is charged against the 0.97 um pull-down. The ratio is therefore 1.845, against 1.439 in encoder-5v.

| Kind | Extracted worst | Schematic worst | Ratio |
|---|---|---|---|
| rise | 2.635 ns, fs, −40 °C, 1.62 V, 3.6 V, sample 12 | 1.428 ns, ss, 125 °C, 1.62 V, 3.0 V | 1.845 |
| fall | 3.208 ns, ss, 125 °C, 1.62 V, 3.0 V, sample 18 | 1.916 ns, the same condition | 1.674 |
| skew | 1.254 ns, ss, 125 °C, 1.62 V, 3.0 V, sample 18 | 0.632 ns, ss, 125 °C, 1.98 V, 3.0 V | 1.987 |
| static | 0.1471 uA, ff, 125 °C, 1.98 V, 3.6 V | 0.1473 uA, the same condition | 1.0 |

The extracted static current is 0.08 % below the schematic's, and a guard band is never below 1. The hand start's extracted cell carried 16.7 fF of wiring capacitance. In that run signoff noted that one operating point of the static bench converged only through ngspice's transient fallback, and the run did not say at which condition. The sign-off runs of the searched sizing gave no such note.

### Searched sizing

The search took its winner from trial 19, a guided trial, and Verify passed it in the first round with the guard bands above.

| Group | Devices | Hand start W/L (um) | Searched W/L (um) |
|---|---|---|---|
| complement_nfet, complement_pfet | MNC, MPC | 0.42/0.15, 0.84/0.15 | 0.63/0.15, 0.66/0.15 |
| true_nfet, true_pfet | MNT, MPT | 0.42/0.15, 0.84/0.15 | 0.52/0.15, 0.98/0.15 |
| pulldown | MDX, MDXB | 0.97/0.5 | 1.57/0.62 |
| load | MLX, MLXB | 0.42/1.0 | 0.58/0.85 |
| output_nfet, output_pfet | MON, MOP | 1.0/0.5, 2.01/0.5 | 0.49/0.5, 0.86/0.5 |

The cell shrank from 69.1 to 57.4 um² (4.71 by 12.19 um). As in encoder-5v, the search stopped near its contention screen. Its trip ratio with a 3 sigma threshold shift and the extracted wiring of X is 1.74 at the weakest condition, against 2.04 at the hand start and the floor of 1.5 (the search's trial table, `build/size/mcu-3v3/trials.csv`). The guarded worst of every delay and static row is at most 29 % of its limit. The pull-downs grew and lengthened and the loads became shorter and wider, which lowered the contention ratio, and the output inverter shrank to less than half of the hand start's width.

The check after Verify predicted every row within 20 % except `shifter_static_low`, 0.1337 against 0.2105 uA at ff, 125 °C, 1.98 V, 3.6 V (−36.5 %), which stands as `siksize:prediction:mcu-3v3_shifter_static_low`. Its cause is that of the encoder-5v static rows: the tables are swept 5 um wide, and the narrow thin-oxide devices leak more per um. The skew rows came within 19 % and the delays within 11 %.

The search and its check took 11 min 41 s of wall time and 2,146 s of user CPU on eight workers (`/usr/bin/time -v`). Helper test runs and a deck comparison shared the machine during most of it.

### Sign-off

| Row | Limit | After extraction | Where | Schematic |
|---|---|---|---|---|
| shifter_rise | at most 15 ns | 2.88 ns | ss, 125 °C, 1.62 V, 3.0 V | 2.35 ns |
| shifter_fall | at most 15 ns | 3.35 ns | ss, 125 °C, 1.62 V, 3.0 V | 2.36 ns |
| shifter_skew | at most 6 ns | 0.60 ns | fs, 125 °C, 1.98 V, 3.0 V | 0.21 ns |
| shifter_static_low | at most 1 uA | 0.2103 uA | ff, 125 °C, 1.98 V, 3.6 V | 0.2105 uA |
| shifter_static_high | at most 1 uA | 0.0772 uA | ff, 125 °C, 1.98 V, 3.6 V | 0.0773 uA |
| shifter_rise_mismatch | at most 15 ns | 2.95 ns | ss, 125 °C, 1.62 V, 3.0 V, sample 40 | 2.45 ns, sample 15 |
| shifter_fall_mismatch | at most 15 ns | 3.41 ns | ss, 125 °C, 1.62 V, 3.0 V, sample 17 | 2.44 ns, sample 18 |
| shifter_skew_mismatch | at most 6 ns | 0.66 ns | fs, 125 °C, 1.62 V, 3.0 V, sample 16 | 0.27 ns at fs, −40 °C, 1.62 V, 3.6 V, sample 17 |

The schematic column is the check after Verify (`designs/mcu-3v3/predictions.csv`). The cell passes both DRC decks, matches its schematic in LVS and carries 15.4 fF of extracted wiring capacitance. Every row holds with a wide margin, the slowest edge being the fall at 23 % of its limit. Both edges are slowest at ss, 125 °C, 1.62 V, 3.0 V, the lowest VDDIO, as the plan expects, and the fall is the slower edge, as the narrow output nfet (0.49 um) pulls Y down. Extraction lengthens the fall by 42 % and the rise by 23 % at that condition. The two-core CI runs on commits 200cacb, 5640023 and 183b62a printed the same 1,640 values as this run (CI timing).
