# Bench run cost

siksize runs the same bench decks as signoff, with the models, temperature, parameters and seed laid out as signoff lays them out, so a siksize run and a `signoff sim` run of the same deck, corner, condition and sample print the same figures. The benchmark checks this and measures what one run costs. For each of the four benches it runs N mismatch samples at one condition three ways:

- through siksize's runner with the five transistor model files (`models="transistors"`), one run at a time,
- through siksize's runner with every model file that signoff loads (`models="signoff"`), one run at a time,
- through one `signoff sim ... --schematic --samples N` in a scratch copy of the project (signoff/, benches/, cfg/ and designs/encoder-5v/), with `-j 4`.

It then runs signoff's own sample decks again with ngspice and signoff's start-up file, one at a time, which gives the cost of signoff's simulations without signoff's own work. siksize's runs use the candidate netlists written from the committed sizing, which the benchmark first compares with the xschem netlists device by device. signoff's runs use the xschem netlists.

The condition of each bench is the first condition of the first row of that bench that has samples, or of its first row if none has. The power and static benches have no Monte Carlo rows, so their samples are run with a sample seed anyway.

## Running the benchmark

```
.venv/bin/python -m siksize.size.benchmark [--samples N] [--cores J] [--benches decision,power,delay,static] [--folder DIR] [--variant NAME]
```

The benchmark runs the cells of encoder-5v unless `--variant` names another. A variant that takes its sense latch can run only the level shifter's benches (`--benches delay,static`).

| Option | Default | Meaning |
|---|---|---|
| `--samples` | 8 | samples per bench, at least 2 because `signoff sim` refuses 1 |
| `--cores` | 4 | signoff's `-j`, the most simulations that it starts at once |
| `--benches` | all four | the benches to run |
| `--folder` | a new folder under `build/benchmark/` | an empty folder for the netlists, the scratch project and every run |

The command exits 0 when every run gave its figures and both model sets printed exactly the figures of signoff's run of the same sample. It exits 1 when a figure differs or a run fails, and 2 when it cannot run (signoff missing, a netlist that can't be read, a signoff run without its log or a figure).

CPU time is read with `getrusage(RUSAGE_CHILDREN)` before and after each group of runs. siksize's figure is the CPU of its ngspice processes divided by N. signoff's figure is the CPU of the signoff process and every process that it started, divided by the number of run folders that it wrote. It therefore includes signoff's own netlisting and judging, and the run without mismatch that `signoff sim` adds for a bench that has rows without samples (9 runs for 8 samples). Several signoff simulations run at once, which does not change the CPU time that each takes, beyond the contention of a shared machine.

## Results

The table below was printed by `.venv/bin/python -m siksize.benchmark` (8 samples, `-j 4`) on commit b7d3281, on the 8-core machine while another job shared it. The whole benchmark took 1 min 51 s of wall-clock time.

| Bench | Condition | siksize, transistor files (CPU s per run) | siksize, signoff's files (CPU s per run) | signoff sim (CPU s per run) | signoff's decks alone (CPU s per run) | signoff runs | Most ngspice at once | Same figures, transistor files | Same figures, signoff's files |
|---|---|---|---|---|---|---|---|---|---|
| decision | tt temp=-40 vdd=1.62 | 0.56 | 0.83 | 1.16 | 0.91 | 8 | 4 | yes | yes |
| power | tt temp=-40 vdd=1.62 | 1.37 | 1.78 | 2.06 | 1.90 | 9 | 4 | yes | yes |
| delay | ss temp=-40 vdd=1.62 vddio=4.0 | 0.50 | 0.76 | 1.11 | 0.82 | 9 | 4 | yes | yes |
| static | tt temp=-40 vdd=1.62 vddio=4.0 | 0.53 | 0.79 | 0.95 | 0.72 | 9 | 4 | yes | yes |

Both model sets printed exactly the same figures as signoff for every sample of every bench, and signoff's decks run again printed the same figures as in signoff's own runs. The column for siksize with signoff's files and the column for signoff's decks alone measure the same simulation in two ways, and they agree within 12 %.

## Decision run

One decision run must cost at most 1.2 s of CPU with the sense latch extracted with wire resistance. The deck of commit 6c520c8 was profiled first with `python doc/hand/decision_profile.py DECK NETLIST`, which runs the deck three times with its transients stopped at the clock edge, 25 ns after it and at the end, and reads ngspice's statistics after each transient. The netlist with resistance is a Magic extraction of the committed layout by `signoff extract` with `parasitics = "rc"` (498 resistors, 139 capacitors), and the one without is signoff's extraction with wiring capacitance only. Both profiles below are at ss, −40 °C, 1.62 V, sample 1, summed over the four transients, on one core.

| Deck | Netlist | Phase | Time points | Rejected | Newton iterations | CPU (s) |
|---|---|---|---|---|---|---|
| commit 6c520c8 | with resistance | precharge, 0 to 40 ns | 572 | 0 | 1,136 | 0.41 |
| | | decision, to 65 ns | 372 | 0 | 1,197 | 0.42 |
| | | hold, to 100 ns | 468 | 0 | 1,125 | 0.43 |
| stage A | with resistance | precharge, 0 to 3.1 ns | 88 | 0 | 168 | 0.03 |
| | | decision, to 28.1 ns | 364 | 0 | 1,181 | 0.20 |
| | | hold, to 63.1 ns | 468 | 0 | 1,125 | 0.19 |
| committed | with resistance | precharge | 124 | 0 | 248 | 0.05 |
| | | decision | 640 | 0 | 1,958 | 0.35 |
| | | hold | 840 | 0 | 1,899 | 0.51 |
| committed | capacitance only | precharge | 124 | 0 | 249 | 0.02 |
| | | decision | 640 | 0 | 1,963 | 0.18 |
| | | hold | 840 | 0 | 1,897 | 0.18 |

No step was rejected in any phase. The old deck spent 40 % of its time points and a third of its transient CPU in a precharge whose operating point already is the precharge state, and its sparse solver took about 0.9 ms per time point with resistance. Stage A, `tests/cases/sense_latch_decision_stage_a.sp`, cuts the precharge to 3.1 ns, uses KLU and saves only the measured nodes, and it cuts the transient CPU to a third with the same time steps and figures (noise study, section Effect on the decisions). The committed deck then adds the branch noise from `.noise`. Each of its 1 ns steps is a breakpoint, after which ngspice restarts with short steps, so the noise raises the time points from 226 to 401 per transient. `alter` in place of `alterparam` and `reset` saves the three circuit rebuilds that the old deck made.

The cost was then timed with

    python doc/hand/decision_cost.py NETLIST --deck old=tests/cases/sense_latch_decision_6c520c8.sp --deck committed=benches/sense_latch_decision.sp --at ss,-40,1.62 --at ff,-40,1.98 --at sf,-40,1.98 --at fs,125,1.62 --at tt,125,1.98 --samples 4

pinned to one core with `taskset -c 6`, on commit e4ce017. It runs both decks in turn on each of 20 samples, one ngspice at a time, with the models and the init file that signoff uses for its runs, and reads the CPU of each ngspice from `getrusage`.

| Netlist | Deck | Median CPU (s) | Fastest (s) | Slowest (s) | Median against the old deck |
|---|---|---|---|---|---|
| with resistance | commit 6c520c8 | 1.83 | 1.64 | 2.47 | 1.00 |
| with resistance | committed | 1.17 | 1.09 | 1.64 | 0.64 |
| capacitance only | commit 6c520c8 | 0.81 | 0.77 | 1.06 | 1.00 |
| capacitance only | committed | 0.72 | 0.66 | 1.16 | 0.87 |

The committed deck meets the 1.2 s budget with wire resistance at the median, with 3 % to spare. About 0.2 to 0.35 s of each run is the load of signoff's model files, which the deck can't change. The speed of this machine moves by up to 40 % within minutes, so a single timing says little. Ten rounds of the slowest sample alone (ss, −40 °C, 1.62 V, sample 1) gave a median of 1.25 s for the committed deck against 1.81 s for the old one, and the fastest rounds 1.10 s against 1.62 s. The two-core CI gives the cost of a run inside signoff (CI timing, section Decision run).

## Delay and power runs

Two CI sign-offs now run the level shifter's 560 rows, so the delay deck solves with KLU and saves only the four nodes that its figures read (`.option klu` and `save a y vdd vddio`). `doc/hand/klu_deck_compare.py` (bench delay) ran each of the 520 delay decks of the first mcu-3v3 extraction twice, as signoff wrote them and with the two lines added, one thread each with signoff's start-up options and three at a time. No rise, fall or skew changed (the script printed a largest change of 0.0000 ps for each), and the CPU time fell from 1.455 to 1.323 s a run, by 9 %, while a search shared the machine. A single deck on an otherwise idle core (ss, 125 °C, 1.62 V, 3.0 V, sample 37) spent 0.92 s in its transient analysis without the lines and 0.46 s with them, and about 0.8 s in loading signoff's model files either way. The whole mcu-3v3 sign-off on the searched sizing gave the same 1,640 values with the new deck as with the old one.

The power deck solves with KLU as well (`.option klu`). `doc/hand/klu_deck_compare.py` (bench power) ran the 20 power decks of the two-core CI run of commit 200cacb both ways, two at a time on cores 6 and 7 while that run held cores 0 and 1. `supply_ua` and `held` did not change at any condition, and the CPU time fell from 10.76 to 6.63 s a run, by 38 %. Saving only the measured nodes as well did not make the power deck faster, so it saves every node.

The two-core CI run on commit 5640023, with both decks changed, printed the same values of every encoder-5v row as the run on commit 200cacb, where only the delay deck had changed, and every figure of the encoder-5v datasheet equals that of the run on commit 019cfed, before either change.

## What the results mean

siksize's runs must cost no more than signoff's, and they do, for every bench and both model sets, against the `signoff sim` figure. The transistor files save 0.2 to 0.4 s per run, which is the load time of the model files that they leave out. An earlier run of the same benchmark on the working tree before that commit gave 0.65, 1.73, 0.44 and 0.45 s with the transistor files, so the figures carry a spread of about 25 % on this shared machine, most of all on the power bench.

The transistor files may be used only where the benchmark prints identical figures. At the committed sizing they do for all four benches, so siksize's search may use them for every bench. Run the benchmark again after a change to a bench deck, to the kit or to the model sets, and use `models="signoff"` for any bench where a figure differs.

## Cost per run for the search

The search sets its trial count from these figures. With the transistor files, one run of each bench costs:

| Bench | CPU s per run |
|---|---|
| decision | 0.56 |
| power | 1.37 |
| delay | 0.50 |
| static | 0.53 |

A latch trial (20 decision and 20 power runs) therefore costs about 39 s of CPU, and a shifter trial (40 delay and 40 static runs) about 41 s, against the estimates of 37 s and 26 s in siksize architecture, section Runs. The offset bisection of one latch sample (`benches/sense_latch_offset.sp`, 12 transients) costs about 1.6 s, so the 800 bisections of `siksize size --check` cost about 1,250 s of CPU. The budget for the whole `siksize size` of both cells, Verify included, is 30 minutes of wall-clock time on 8 cores.

## Simulations at once

With `-j 4`, signoff ran at most 4 ngspice processes at once for every bench, counted by polling the process tree of the `signoff sim` process every 50 ms. Without `-j`, signoff starts as many simulations at once as the process may use cores (`os.sched_getaffinity`), which is 8 on this machine and 2 under `taskset -c 0,1`. This agrees with the counts in CI timing, section Simulations at once.

## What was not run

The benchmark was run at one condition of each bench with 8 samples, on the schematic netlists only. It was not run on the extracted netlists, under `taskset -c 0,1`, or on an idle machine, so the CPU figures carry the contention of the shared machine.
