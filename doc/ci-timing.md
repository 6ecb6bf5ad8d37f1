# CI timing

CI must finish within 60 minutes on a two-core machine. Since commit 200cacb, `make check` draws, tests and signs off both variants, encoder-5v and mcu-3v3, and the figures below come from runs of `bash .ci/run` on a clean clone, limited to two cores of this 8-core Intel Xeon machine (2.0 GHz) with `taskset -c 0,1`, under `/usr/bin/time -v`, with an empty HOME and with only PATH, PDK_ROOT, CI and TERM kept from the environment. Each clone sat beside the shared lock folder, so the lock checks ran. Each output line was stamped with the time at which it was printed, so the step times are read from the log.

The speed of this machine moves by a factor of three over hours. A fixed Python loop of 10⁷ additions, timed on a core that CI did not use, takes 0.99 to 1.35 s of CPU time when the machine is fast (Decision run, below). It took 1.38 to 2.70 s during and after the run on commit 200cacb, and 1.38 to 3.10 s and 1.45 to 3.21 s in the samples taken every five minutes during the runs on commits 5640023 and 183b62a.

## Both variants

All three runs exited 0 with SIGNOFF PASS for encoder-5v and for mcu-3v3, and every fault was caught, but each took longer than the hour. The run on commit 183b62a took 67 min 55 s (4,076 s) with 6,370 s of user and 536 s of system CPU time, the run on commit 5640023 took 68 min 43 s (4,123 s) with 6,391 s of user and 469 s of system CPU time, and the run on commit 200cacb 68 min 2 s (4,082 s) with 6,469 s and 517 s. The CI time of both variants together is therefore not yet shown under 60 minutes. The same steps of encoder-5v took 12 to 51 % longer than in the run on commit 019cfed, whose decks were the same apart from the delay deck (and, from 5640023 on, the power deck), both of which are now cheaper, so the excess comes from the machine's speed. The mcu-3v3 sign-off adds 283 to 332 s, and the new tests add about 50 tests to pytest.

| Step | 183b62a | 5640023 | 200cacb | 019cfed, encoder-5v alone | Budget on 2 cores |
|---|---|---|---|---|---|
| Tool and PDK checks, system packages, `make venv` | 85 s | 44 s | 74 s | 49 s | 3 min with the next line |
| `siksize draw` and `siksize views --only lef,verilog` of both variants | 9 s | 5 s | 8 s | about 3 s | |
| pytest | 636 s, 768 passed and 7 listed misses | 508 s, 767 passed | 639 s, 764 passed | 505 s, 713 passed | 5 min |
| `siksize noise --check` of both variants (mcu-3v3 is N/A) | 8 s | 4 s | 7 s | about 6 s | |
| encoder-5v: lock, rebuilt, lef, lvs, pex, drc | 0, 0, 0, 2, 4, 10 s | 0, 0, 0, 3, 4, 8 s | 0, 0, 0, 2, 4, 11 s | 0, 0, 0, 2, 4, 10 s | 3 min for both variants |
| encoder-5v: spec | 1,206 s | 1,161 s | 1,255 s | 1,037 s | 9 min for the latch rows and 2 min for the shifter rows |
| encoder-5v: faults | 1,798 s, five faults | 2,055 s | 1,804 s | 1,359 s | 16 min for the half-width fault, with the others beside it |
| mcu-3v3: lock, rebuilt, lef, lvs, pex, drc | 0, 0, 0, 2, 3, 10 s | 0, 0, 0, 2, 4, 12 s | 0, 0, 0, 1, 3, 10 s | | with the encoder-5v layout checks |
| mcu-3v3: spec, 560 runs | 318 s | 332 s | 272 s | | 2 min |
| `siksize views` of both variants (datasheets) | 14 s | 12 s | 9 s | 8 s | |
| Total | 67 min 55 s | 68 min 43 s | 68 min 2 s | 49 min 29 s | under 55 min |

In every faults check the half-width fault's 800 decision runs set the length, one at a time on one core: 1,798 s (2.25 s a run) on commit 183b62a, 2,052 s (2.57 s a run) on commit 5640023 and 1,804 s (2.25 s a run) on commit 200cacb, against 1.61 to 1.79 s a run on commit 019cfed. The other faults ran on the second core one after another, and that line ended 973 s, 1,007 s and 1,046 s after the check began, so the second core stood idle for the last 825 s, 1,047 s and 758 s of the check. The best-corner fault's search took about 1,000 s of those, against 586 s on commit 019cfed.

The pytest step builds the gm/ID tables of all four devices at all five corners in the empty cache. A run of the same tests on two other cores of this machine, with `--durations`, spent 331 s of its 574 s in the two fixtures that build the tables (184 s for the level shifter's devices and 147 s for the latch's). The rest is spread over 764 tests, the slowest of which take 8 to 18 s.

At the machine's speed of the run on commit 019cfed, the same steps would take about 53 minutes: that run's 49.5 minutes, plus the mcu-3v3 sign-off (283 s at the speed of the run on commit 200cacb), the new tests, and less the time that KLU saves in the delay and power decks (Bench run cost, section Delay and power runs). That is an estimate, and no run at that speed was made.

## encoder-5v alone, commit 019cfed

This run, on commit 019cfed, had the sense latch extracted with wire resistance and the decision bench of the noise study, and the output was not stamped line by line, so its step times come from the durations that pytest and signoff print and from the modification times of the files that each step writes. It exited 0 in 49 min 29 s (2,969 s), with 4,579 s of user and 388 s of system CPU time.


| Step | 019cfed, two cores | fe5464a, two cores | Budget on 2 cores |
|---|---|---|---|
| Tool and PDK checks, system packages, `make venv` | 49 s | 72 s | 3 min with the next line |
| `siksize draw encoder-5v`, `siksize views encoder-5v --only lef,verilog` | about 3 s | 5 s | |
| pytest | 505 s, 713 passed and 7 listed misses | 603 s, 597 passed and 6 listed misses | 5 min |
| `siksize noise encoder-5v --check` | about 6 s, with 7.1 s of CPU in its two runs | | |
| signoff lock, rebuilt, lef, lvs, pex, drc | 0 s, 0 s, 0 s, 2 s, 4 s, 10 s | 0 s, 0 s, 0 s, 2 s, 4 s, 10 s | 3 min |
| signoff spec | 1,037 s | 975 s | 9 min for the latch rows and 2 min for the shifter rows of one variant |
| signoff faults | 1,359 s, five faults | 1,331 s, five faults | 16 min for the half-width fault, with the others beside it |
| `siksize views encoder-5v` (the datasheet, with one decision run) | 8 s | 7 s | |
| Total | 49 min 29 s | 49 min 56 s | under 55 min |

The budgets are those of the architecture's section Runs and budgets. Three steps are over them, as in the run on commit fe5464a. pytest is 3.4 min over, because the hand equation tests build the gm/ID tables of all four devices at all five corners in the empty cache. The spec check is 6 min over and the faults check 7 min over. In the spec check the 800 decision runs took 694 s, the 20 power runs 97 s and the 560 shifter runs 250 s. The power bench now runs on the latch with wire resistance and its 5 ns noise steps, so one power run costs about 10 s of CPU. The run leaves 10.5 minutes of the hour, so wire resistance on the latch took no time from it against the run on commit fe5464a.

### Faults

The times come from the modification times of each fault copy's patch, build and run logs.

| Fault | Start | Build | Check run on the copy | Total | Outcome |
|---|---|---|---|---|---|
| latch_nfet_half_width | 0 s | 2 s | spec row latch_decision_8pct, 800 runs, 1,355 s | 1,357 s | caught, 379 of 800 runs fail, all at 1.98 V |
| latch_output_open | 0 s | 2 s | lvs, 2 s | 4 s | caught |
| poly_spacing_cut | 4 s | 2 s | drc, 8 s | 10 s | caught |
| shifter_pulldown_min_width | 15 s | 1 s | spec row shifter_fall, 40 runs, 34 s | 35 s | caught |
| best_corner_sizing | 51 s | 586 s (the configured search, which chose trial 21 again, then the redraw) | spec row shifter_fall, 40 runs, 41 s | 627 s | caught, the fall misses at 2 of 40 conditions |

The half-width fault held one core for the whole check, and the other faults ran one after another on the second core. That line ended at 678 s, 679 s before the half-width fault. The half-width fault's runs took 1.79 s each while the best-corner search shared the cores and 1.61 s each after it, so one decision run on the latch with wire resistance costs about 1.6 s inside signoff on this machine, against the 1.17 s median of the same deck timed on its own (Bench run cost, section Decision run). The earlier deck on the latch with wiring capacitance only took 1.66 s a run in the same check on commit fe5464a.

## 8ce364b

The spec check is 100 s longer than before, because the level shifter's 560 runs now use its netlist with wire resistance. The faults ran side by side. Read from the modification times of their copies' logs, the half-width fault took 1,240 s with its 800 decision runs one at a time, and the best-corner fault took 5 min 25 s beside it: 266 s for its eight-trial search of the level shifter on two workers (with the gm/ID tables that pytest had built in the cache), a few seconds to redraw the shifter, and 52 s for the 40 runs of `shifter_fall` on the extracted netlist. The other three faults took 5 s, 13 s and 47 s. pytest is still nearly twice its budget, mostly because the hand equation tests build the gm/ID tables of all four devices at all five corners in the empty cache. The best-corner fault therefore costs almost no wall time, because the half-width fault leaves one core free.

The run leaves 11 to 12 minutes of the hour. Wire resistance on the sense latch would not fit: one decision run on the latch's netlist with resistance took 5.1 to 5.8 s of CPU against 2.1 to 3.0 s without (sense latch results, section Wire resistance), and the spec check and the half-width fault each run 800 of them. If a later change takes CI past the hour, the decision deck's CPU time per run is reduced first, and no sample, corner or condition is cut.

## Earlier runs

| Step | 76f22a6, both cells | acb970b, latch only | Budget on 2 cores |
|---|---|---|---|
| Tool and PDK checks, system packages, `make venv` | not timed apart | 43 s for the venv | 4 min with the build |
| `siksize draw encoder-5v` | 1 s of drawing, both cells | 2 s | |
| pytest | 21 s, 166 tests | 18 s, 112 tests | 5 min |
| signoff lock | 0.1 s | N/A (no lock beside the clone) | |
| signoff pex, lvs, drc | 1.4 s, 1.4 s, 5.5 s | 1 s, 1 s, 5 s | 4 min with lef |
| signoff spec | 489 s (800 decision, 20 power, 520 delay and 40 static runs) | 398 s (800 decision and 20 power runs) | 8 min for the decision runs, 3 min for power, delay and static, 3 min for the shifter mismatch rows |
| signoff faults | 790 s, four faults | 730 s, three faults | 10 min for the half-width fault, 6 min for the layout and shifter faults |
| Total | 22 min 16 s | 19 min 52 s | under 50 min |

The level shifter adds 91 s to the spec check. Its 40 delay runs without mismatch and 480 with it, and its 40 static runs, cost well under a second each. The lef and rebuilt checks have nothing to judge until `siksize views` exists, and the best-corner fault comes with `siksize size`, so neither is in these figures.

## Faults

The faults check plants each fault in its own copy of the project, runs the fault's build, and runs the one check or row that it names. The times below are read from the modification times of each copy's patch and run logs in the run on commit 76f22a6.

| Fault | Build | Check run on the copy | Time | Outcome |
|---|---|---|---|---|
| latch_output_open | `siksize draw encoder-5v --cell sense_latch` | lvs | 3 s | caught, port Q lacks its inverter drains |
| poly_spacing_cut | the same | drc | 9 s | caught, one poly.2 violation in both rule decks |
| shifter_pulldown_min_width | `siksize draw encoder-5v --cell level_shifter` | spec row shifter_fall, 40 runs | 24 s | caught, the fall misses 15 ns at 10 of 40 conditions |
| latch_nfet_half_width | `siksize draw encoder-5v --cell sense_latch` | spec row latch_decision_8pct, 800 runs | 787 s | caught, 383 of 800 runs fail |

The half-width fault takes almost all of the check's time, and it is 3 min over the 10 min that the plan allows it, because signoff ran its 800 runs one at a time on two cores (see below). It took 727 s in the run on commit acb970b. During the run on commit 76f22a6 other simulations ran on the other six cores, which may account for part of the 8 % difference.

## Simulations at once

The number of ngspice processes was sampled every 2 s during the run on commit acb970b with `pgrep -c -x ngspice`. It was not sampled in the run on commit 76f22a6.

| Check | Two cores (`taskset -c 0,1`) | All eight cores |
|---|---|---|
| spec | 2 | 8 (a separate `signoff run --only spec` on the same commit, 112 s) |
| faults | 1 | 2 (a separate `signoff run --only faults`, which also re-ran the clean checks, 831 s) |

signoff therefore fills both cores while it runs the specification, but runs the half-width fault's Monte Carlo on one core. The CPU was busy 130 % of the wall-clock time over the whole run.

## Decision run

The faults check ran the 800 decision runs of the half-width fault one after another in 727 s, so in the timed run one decision run took at most 0.91 s, model load included.

To time each run on its own, a second `signoff run signoff/encoder-5v.toml --only spec` on the same commit, on all eight cores, was given a PATH whose first `ngspice` is a shell wrapper that runs the real one under `/usr/bin/time`. The 800 decision runs took 0.64 s to 1.24 s of CPU time each, with a median of 1.05 s, while eight ran at once. The slowest deck to resolve (ss, −40 °C, 1.62 V, sample 29) took 1.06 s.

The same deck run from a shell, pinned to one core with `OMP_NUM_THREADS=1` and with the init file that signoff writes for its runs (`SPICE_USERINIT_DIR`), took 0.75 s to 1.18 s in seven runs, with a median of 0.90 s. Without that init file, which sets one thread, `ng_nomodcheck` and `ngbehavior=hsa` among other options, it took 1.2 s to 2.0 s, so time a deck from a shell only with signoff's init file. The median is inside the 1.2 s that the design review allows a decision run, and the slowest runs, with eight at once, are at the limit. The speed of this machine also moved during the session, as a fixed Python loop of 10⁷ additions took between 0.99 s and 1.35 s of CPU time.

## Earlier run

The first timed run, on a clean clone of commit acb970b in /tmp, took 19 min 52 s of wall-clock time and 1452 s of user and 106 s of system CPU time (`/usr/bin/time -v`). Its lock check reported N/A, because there was no `../shared/lock` beside a clone in /tmp.

## Margin

The runs of both variants are over the hour at this machine's present speed, and the estimate at its speed of commit 019cfed leaves about 7 minutes. The longest line is the half-width fault's 800 decision runs on one core, while the second core stands idle for the last 12 to 17 minutes of the faults check, so a cheaper decision run shortens both the spec and the faults check. The gm/ID table sweep of pytest is the next largest part. No sample, corner or condition is cut to save time.
