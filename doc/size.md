# Predictions at the committed sizing

`siksize size --check` predicts every row of the specification from the hand equations and simulates the same rows on the schematic, at every corner and condition that signoff runs them at. You use it to see how far the hand equations can be trusted before a search relies on them, and to get the schematic's worst figures in one run.

    siksize size cfg/encoder-5v.toml --check
    siksize size encoder-5v --check --workers 6

The command reads the sizing in `designs/encoder-5v/sizing.toml` and the limits in `signoff/encoder-5v.limits.toml`, the file that signoff includes, so the predicted rows are the signed-off rows. It prints one line per row and writes `designs/encoder-5v/predictions.csv`. The search, `siksize size cfg/encoder-5v.toml` without `--check`, runs this check on the sizing that it writes (see the Sizing search document).

## Rows and conditions

`siksize.corners.read_limits` expands each row of the limits file as signoff does. A row holds at each of its corners, at every combination of its `at` values, and for each of its mismatch samples, whose ngspice seed is the sample number. A row without mismatch runs with seed 1. A figure of the layout (`sense_latch.area_um2`) has no condition.

| Rows | Bench | Conditions |
|---|---|---|
| latch_decision_8pct, latch_resolve, latch_decision_2pct | decision | 5 corners × 2 temperatures × 2 VDD × 40 samples = 800 |
| latch_supply, latch_hold | power | 20 |
| shifter_rise, shifter_fall, shifter_skew | delay | 5 corners × 2 × 2 × 2 VDDIO = 40 |
| shifter_static_low, shifter_static_high | static | 40 |
| shifter_rise_mismatch, shifter_fall_mismatch, shifter_skew_mismatch | delay | 3 corners × 2 × 1 × 2 × 40 samples = 480 |
| latch_area | layout | none |

Rows that share a bench and a condition share one run. The condition names are spelled as in signoff's `spec/values.csv`, and a test compares them with those of a whole sign-off run.

The worst value of a row is the largest value for a row with a maximum and the smallest for a row with a minimum (`siksize.corners.worst`). A missing or non-numeric figure fails before any worst value is taken, so a run that crashes stops the command with exit status 1 instead of being skipped.

## Predictions

The hand equations in `siksize/size/equations.py` work from the gm/ID tables of `siksize lut` alone. Any table that is missing or was built with another grid is built first. Each prediction is a function of the sizing and one condition, so a row's predicted worst value is taken over the same conditions as its simulated one. The sense latch hand calculation (section Hand equations) and the level shifter hand calculation (section Hand equations) describe the equations.

A row with mismatch samples is predicted as its nominal figure plus 2.25 times the predicted standard deviation of the figure, the expected largest of 40 Gaussian draws. A decision row is a pass or fail figure. Its prediction is 1 when the input exceeds 2.43 times the predicted standard deviation of the input offset, which is the expected largest magnitude of 40 draws, and its comparison is made on the standard deviation itself. For each of the 20 latch conditions the command finds the input offset of all 40 samples by bisection on dI (`benches/sense_latch_offset.sp`, one ngspice session for each sample, with the branch noise off) and compares the standard deviation of those offsets with the predicted one. The hold row is compared as pass or fail.

The area is the sum of the devices' gate areas times an overhead factor measured on the committed layout, so at the committed sizing it equals the drawn area by construction. The command draws each cell with the layout writer into `build/size/encoder-5v/layout/` and reports both. The level shifter has no area row, and its area is printed after the rows.

## Runs

The candidate netlists are written straight from the sizing (`siksize.netlist`) in the form of xschem's netlist, with the devices in the schematic's order, because the kit draws mismatch per instance in netlist order. The benches in `benches/` run unchanged. Each run has its own folder under `build/size/encoder-5v/runs/`, one ngspice thread and signoff's seed, and the runs go through the process pool that `siksize lut` uses (`siksize.spice.pool`), with `--workers` processes (one for each core by default). The deck of a run is laid out as signoff lays out its runs, and a test compares siksize's figures with a `signoff sim` run of the same deck, corner and sample for each bench. The run cost document gives the CPU time of one run of each bench.

## Output

Each printed line gives the row, its limit, the predicted worst value and where it occurred, the simulated worst value and where it occurred, and the difference in percent of the simulated value. A difference of more than 20 % is marked MISS and must stand as a `siksize:prediction:ROW` row in `signoff/pending`.

`designs/encoder-5v/predictions.csv` holds the same lines (where = `worst`), then the predicted figure and the worst simulated figure of every row at every nominal condition, then the predicted and bisected offset standard deviation at each latch condition. Its first line names the command that wrote it. `designs/encoder-5v/offsets.csv` holds each of the 800 bisected offsets with its condition and sample, in percent of the branch current, and the datasheet plots their distribution.

The Predictions study gives the figures of the last run and explains each miss.
