# Sizing search

`siksize size` picks the device sizes of every cell of a variant, draws the best candidates and signs them off before it writes them. You run it when the limits, the benches or the layout writer change, and commit what it writes.

    siksize size cfg/encoder-5v.toml
    siksize size encoder-5v --cell level_shifter --no-verify

The command reads the search settings, the guard bands and the bounds of every device group from `cfg/encoder-5v.toml`, the limits from `signoff/encoder-5v.limits.toml` and the hand-equation start from `designs/encoder-5v/hand-start.toml`. Once Verify has passed, it writes `designs/encoder-5v/sizing.toml`, whose first line names the command, the seed and the trial count. It then runs `siksize size --check` on that sizing, which writes `designs/encoder-5v/predictions.csv` (see the document on predictions at the committed sizing). With `--cell` the other cells keep their committed sizing, and with `--no-verify` the best candidate is written after one round without Verify and without the check.

## Settings

| Key of `[search]` | Meaning |
|---|---|
| `start` | the sizing file of the hand-equation start, which is the first trial of each cell |
| `seed` | the seed of Optuna's TPE sampler; round n uses seed + n − 1 |
| `trials` | trials of each cell in the first round (`--trials` overrides it) |
| `more_trials` | trials of each cell in each further round |
| `startup_trials` | random trials before TPE models the results |
| `rounds` | Verify rounds before the search gives up |
| `workers` | ngspice runs at once (`--workers` overrides it) |
| `margin_factor`, `margin_step` | the factor on the predicted latch offset, and the step by which a missed decision row raises it |
| `contention_floor`, `contention_sigma` | the least contention ratio of the shifter at its trip point, and the threshold shift in sigma that works against it |
| `supply_um2_per_ua`, `margin_um2_per_sigma` | the weights of the supply current and of the 2 % margin in the objective |

The area objective reaches its constraint boundary only in the guided trials, because the random start-up trials land there only by chance. encoder-5v runs 24 trials with 10 at random, which leaves 14 guided ones. Both the search that re-sized encoder-5v and the `best_corner_sizing` fault's search took their winner from trial 21, a guided trial. If you lower `trials`, keep `startup_trials` well below half of it. The fault's earlier build of 8 trials lay wholly inside the start-up, never left the random draws, and let the fault survive (level shifter hand calculation, section Fault best_corner_sizing).

Each device group has a bound `[bounds.CELL.GROUP]` with `w = [low, high]` and `l = [low, high]` in um, searched in steps of 0.01 um, and either a fixed unit count `m` or, for the matched pairs and the precharge pfets, `k = [low, high]`, the number of common-centroid row pairs, with m = 2k. A bound with equal ends is not searched. The bounds are refused when a width or a length leaves the kit's range, when a length leaves the lengths of the gm/ID tables, when a pair nfet is narrower than 0.84 um (the half-width fault needs a width it can halve), or when a group or key is missing.

The pair nfets are bounded to lengths of 2 to 5 um, because the layout writer finds no channel where LEFT and RIGHT can cross at the axis for shorter pairs. That case stands as `siksize:miss:latch_short_pair_twist`.

## Trials

Each trial is drawn first, with the same layout writer as `siksize draw`. A candidate that the placer refuses is a completed trial that violates every constraint, so the sampler learns from it, and it costs no simulation. A trial whose prediction or run fails is a failed trial, which is reported and does not stop the search.

Hand-equation screens come next, and a candidate that fails its screen is not simulated:

- Sense latch: the predicted largest offset of 40 samples (2.43 sigma, mismatch and branch noise) times the margin factor must fit inside the 8 % input.
- Level shifter: at every condition, the contention ratio of the pull-down over its load at the trip point, with the pull-down weakened and the load strengthened by 3 sigma of their thresholds, must reach the floor. The capacitance of X is the hand equations' gate and overlap capacitance plus the wiring capacitance that `signoff extract` gives for the drawn candidate.

A trial then runs every nominal row at every corner and condition on the candidate's schematic netlist:

| Cell | Runs | What they give |
|---|---|---|
| sense latch | 20 decision screens | each with dI reduced from 8 % by the factored offset predicted at that condition, both polarities; the decision must be correct, and the resolve time is judged against its row |
| sense latch | 20 power | supply current and hold |
| level shifter | 40 delay, 40 static | every shifter row, the mismatch rows at their own conditions |

A row is met only when its worst value times the guard band of its kind clears the limit. The shifter's guard bands hold the spread of the mismatch rows, so the nominal runs stand for those rows too. The objective is the bounding box that the layout writer drew, plus the weighted worst supply current (the static current for the shifter), less the weighted 2 % margin of the latch in sigma up to 2.43.

## Guard bands

Each guard band is the extracted worst figure of its row kind over the schematic worst figure at the committed hand sizing. The extracted figures come from `signoff run signoff/encoder-5v.toml --only drc,lvs,pex,spec` on commit 668ac7f, and the schematic ones from `signoff sim ... --schematic --samples 0` on the same commit. The configuration names both figures beside each ratio.

| Kind | Ratio |
|---|---|
| resolve | 1.446 |
| supply | 1.272 |
| rise | 1.439 |
| fall | 1.576 |
| skew | 2.204 |
| static | 1.001 |

Such a ratio holds only near the design that it was measured on, so the shifter also carries the contention screen, and Verify judges the result. The ratios come from the extraction of wiring capacitance alone. The level shifter has signed off with wire resistance as well since this search (see the level shifter results), which moved its worst rise by 3.3 % and its worst skew by 5.4 %, so the next search of the shifter should take its ratios from a run with `parasitics = "rc"`.

## Verify

Verify copies the project's tracked files into `build/size/encoder-5v/verify-N/project`, writes the best feasible candidate of each cell into its sizing, draws it, and runs `signoff run signoff/encoder-5v.toml --only drc,lvs,pex,spec` there. It reads the worst figure of every row from that run's `report.json`, so it judges the same mismatch draws as CI. It also bisects the input offset of the 40 samples on the extracted latch at the condition with the largest predicted offset sigma, and prints the worst against the 8 % input.

A missed decision row raises the margin factor by its step. A missed resolve, supply or shifter row raises the guard band of its kind to the ratio measured on the candidate. The search then goes on from the trials that it has for `more_trials` further trials of each cell, with every earlier trial judged again under the new factor and guard bands. Latch trials whose decision screen ran at an older factor are screened again first. A search that runs out of rounds prints the best candidate of each cell with its constraints and exits with status 1.

## Result for encoder-5v

`siksize size cfg/encoder-5v.toml` (seed 15, 24 trials of each cell) passed Verify in its first round. It ran on the tree that became commit dc12250. The committed code differs from the code that ran only in the trials file that it now writes to `build/size/encoder-5v/trials.csv`, in the number format of the sizing file, and in the screens taking their worst through the rows' worst-value function, none of which changes a figure.

| Cell | Area | Trials simulated | Trials screened out | Chosen |
|---|---|---|---|---|
| sense latch | 245.3 um2 | 23 | 1 (offset) | the hand start, trial 0 |
| level shifter | 55.4 um2, from 74.6 um2 | 19 | 5 (contention) | trial 21 |

No latch trial beat the hand start. The latch has nine rows, six of them matched, and is 10.93 um wide at the hand start and with most groups at either bound (`test_hand_start_and_every_bound_can_be_drawn` prints each size). The pair and foot sizes that the bounds allow therefore move its area little, while smaller pair pfets raise the offset. The shifter's winner sits at its contention screen (ratio 1.60 against the floor of 1.5), as the design review expected of an area search.

Verify on the winner gave every binding row met, with the worst bisected offset +3.50 % at ff, −40 °C, 1.98 V, sample 2, against the 8 % input.

## Result for mcu-3v3

`siksize size cfg/mcu-3v3.toml` (seed 15, 24 trials) searched the level shifter alone, because the variant takes its sense latch from encoder-5v. It began at the hand start of commit e7c7e39 with the guard bands of that hand start's first extraction (level shifter results, section mcu-3v3), passed Verify in its first round, and wrote the sizing of commit 200cacb.

| Cell | Area | Trials simulated | Trials screened out | Chosen |
|---|---|---|---|---|
| level shifter | 57.4 um2, from 69.1 um2 | 19 | 5 (contention) | trial 19 |

The winner's trip ratio is 1.74 against the floor of 1.5. Verify's sign-off of drc, lvs, pex and the 560 spec runs met every row. The run took 11 min 41 s of wall time and 2,146 s of user and 163 s of system CPU on eight workers (`/usr/bin/time -v`), read from the modification times of its folders as about 400 s for the 24 trials (17 s a trial), 210 s for Verify and 92 s for the check that follows. Other simulations shared the machine during most of it, so an idle machine takes less.

## Cost

The run above, on this 8-core machine with the gm/ID tables already in the cache and 8 workers, took 715 s of wall time from start to a written sizing, and 17 min 34 s with the check that follows. The whole command used 106 min of CPU (user and system time of all its processes, from the shell's `time`).

| Stage | Runs | Wall time |
|---|---|---|
| 24 latch trials | 40 runs each when simulated, 920 in all | about 245 s, 10.2 s a trial |
| 24 shifter trials | 80 runs each when simulated, 1520 in all, and one extraction each | about 213 s, 8.9 s a trial |
| Verify | one sign-off run of drc, lvs, pex and spec (1380 spec runs), then 40 bisections | about 250 s |

The check that follows (1380 bench runs and 800 bisections on the schematic) adds about 5 minutes. A latch prediction at one condition took 5.7 s with scipy's interpolator called one point at a time, so the tables now interpolate a point directly (`Table.linear`, equal to scipy's result within 1e-15) and the 20 latch conditions are predicted side by side in the process pool.

The budget of 30 minutes on 8 cores holds three rounds: 24 trials of each cell in about 8 minutes, each Verify about 4 to 5 minutes, 8 more trials of each cell in about 2.5 minutes per further round, and the check.
