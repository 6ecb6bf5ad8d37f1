Design review findings
======================

Each finding against the plan of siksize is kept here with its failing case, its severity, the fix, and the test or run that covers it. A finding whose part is not built yet says so, and its work stands in ``signoff/pending``. Findings R1 to R7 came before any design work, R8 to R10 after the first sense latch was signed off, R11 while the level shifter was built, R12 to R16 from the third round, a reading of the plan's Sizing section after the level shifter and ``siksize lut`` had landed, R17 and R19 from the fourth round, after ``siksize size`` and ``siksize views`` had landed, R18 and R22 to R26 from the noise study, and R27 to R30 from the mcu-3v3 variant, the first chip that siksize serves besides encoder-5v.

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A level shifter that never switches leaves its delay measure empty, so the run is voided instead of failed, and a worst value taken over a missing figure depends on argument order.
     - high
     - An edge that does not arrive within its 100 ns half period prints 100 ns, and the skew uses the printed delays. A missing figure fails before any worst value is taken.
     - The ``shifter_pulldown_min_width`` fault entry, caught by ``spec:shifter_fall`` in the sign-off run on commit 76f22a6: after extraction the fall never arrives at five conditions at −40 °C and 1.62 V, each prints 100 ns, and the run is judged instead of voided. On the searched sizing, in the run on commit dc12250, the fault misses at 36 of 40 conditions (level shifter results, section Pull-down fault). The stand-in tests ``test_shifter_that_never_switches_prints_the_window``, ``test_edge_past_the_half_period_prints_the_window``, ``test_edge_that_falls_back_has_not_arrived`` and ``test_output_of_the_wrong_sense_prints_the_window``, and ``test_bench_without_a_figure_fails`` for both shifter benches. The worst-value function ``siksize.corners.worst`` refuses a missing or non-numeric value in both orders (``tests/test_corners.py``).
   * - R2
     - The fault runs, with a full sizing in the best-corner fault, take 70 to 90 minutes of CI on two cores.
     - high
     - The best-corner fault re-sizes only the level shifter, first with eight trials and, since R17, with the configuration's 24. One decision run may take at most 1.2 s of CPU. Each fault copy rebuilds only its own cell.
     - The timed ``.ci/run`` of commit 66df6e4 under ``taskset -c 0,1``, 41 min 59 s with both cells, five faults (the best-corner fault among them) and the views, and of commit 8ce364b, 48 min 19 s with the same faults (CI timing). The earlier run of commit acb970b showed that signoff runs two simulations at once in the spec check and one in the faults check, and that a decision run took 0.64 s to 1.24 s of CPU inside signoff.
   * - R3
     - The LEF and Verilog views were to be written after the sign-off that compares them, and the datasheet before the report it reads.
     - high
     - ``siksize views NAME --only lef,verilog`` runs before sign-off from the GDS and netlists alone. The datasheet runs after sign-off and fails without ``report.json``.
     - The lef and rebuilt checks of ``.ci/run`` on clean clones of commits cf83ba0 and 66df6e4 (lef 6 of 6 items, rebuilt 4 of 4 in each), which wrote the views with ``make views`` before sign-off, and ``test_datasheet_fails_without_a_report`` with the other refusals of ``tests/test_views.py``.
   * - R4
     - The power figure kept part of the sensor current, and the ideal steering source drew current through the latch, so the figure could read below zero.
     - medium
     - The power bench sets the steering source to zero and subtracts both sensor drain currents, each read at its own drain.
     - ``test_supply_current_leaves_out_the_sensor`` (a stand-in drawing 2.00 uA), and the hand estimate of 0.22 uA against 0.241 uA on the schematic at tt, 27 °C, 1.8 V (sense latch hand calculation, section Supply current).
   * - R5
     - A pair nfet under 0.84 um would leave the modelled range at half width, and a weak foot was said to let the half-width fault survive.
     - medium
     - Pair nfets are at least 0.84 um wide. A surviving fault is listed with its margin. The margin of I_F/3 against dI is withdrawn (see R8).
     - The sizing test case ``pair_nfet_too_narrow``, and the ``latch_nfet_half_width`` fault entry, which draws a 0.5 um legal device and fails 383 of 800 decision runs after extraction in the sign-off run on commit acb970b.
   * - R6
     - One long decision transient with fine noise steps cost 2.5 to 3.4 s a run, and the power bench 10 s.
     - medium
     - Four short transients in one ngspice session, noise from 3 ns before the clock edge in 0.3 ns steps, and a 5 ns noise step in the power bench.
     - A median of 1.05 s of CPU for one decision run on the extracted latch inside signoff (CI timing, section Decision run), and about 1.1 s for one power run on the schematic (sense latch results, section Simulation cost).
   * - R7
     - The plan named no locked pending row that could carry a surviving fault or a missing bench.
     - medium
     - The locked pending list holds a row for each spec row, each fault and each stretch row.
     - ``signoff lock`` in every CI run.
   * - R8
     - The foot window had a lower edge that existed only to catch the half-width fault, so a designer would ship the less accurate latch.
     - medium
     - The lower edge is gone. The foot is sized from the decision, resolve, supply and 2 % rows only, and the half-width fault is listed where it survives.
     - The offset study of the half-width fault on the schematic and after extraction (sense latch hand calculation, section Half-width fault), and the ``latch_nfet_half_width`` fault entry. The committed foot is unchanged, and the fault is caught after extraction at every 1.98 V condition, where the wiring capacitance raises its offset above 8 %.
   * - R9
     - No bench showed that the latch keeps its decision through the 500 ns evaluation phase at 1 MHz.
     - medium
     - The power bench prints ``held``, which needs one output above 90 % and the other below 10 % of VDD before every falling clock edge. The pair pfets supply at least 2.2 times the branch current at the 90 % level.
     - The ``latch_hold`` row at all 20 conditions after extraction, the stand-in tests ``test_output_levels_decide_held``, ``test_decision_lost_in_a_middle_cycle_is_not_held`` and ``test_outputs_may_swap_between_cycles``, and the run of a latch with weakened pfets in the hand calculation (section Holding the decision).
   * - R10
     - The level shifter was never simulated with mismatch, so a cell close to a delay limit could miss it in a share of parts.
     - medium
     - Three locked rows hold the shifter's delay and skew limits with 40 mismatch samples at ss, sf and fs. The sizing guard band covers mismatch as well as parasitics.
     - The three mismatch rows after extraction in the sign-off run on commit 76f22a6, worst 1.65 ns rise, 2.44 ns fall and 0.98 ns skew, and the hand estimate of the spread at ss, 125 °C, 1.62 V, 4.0 V, where a 3σ threshold shift of a pull-down moves an edge by 6 ps at most (level shifter hand calculation, section Mismatch). The shifter's guard bands in ``cfg/encoder-5v.toml`` carry the mismatch rows' spread over the nominal schematic worst (Sizing search, section Guard bands). On the searched sizing, in the run on commit dc12250, the mismatch rows' worst were 2.43 ns rise, 1.98 ns fall and 0.75 ns skew.
   * - R11
     - The plan and the first review call the weakest corner of the shifter's contention, slow nfets with fast pfets, sf. In the kit's continuous models the section named fs raises the nfet thresholds and lowers the magnitude of the pfet thresholds, and sf does the opposite, so a study run at sf alone would miss the weakest case. This was found while the level shifter was built.
     - low
     - The level shifter hand calculation uses the kit's names and gives the contention at all five corners. Its weakest condition is fs, −40 °C, 1.62 V, 5.0 V, with a current ratio of 1.61. Every shifter row runs at all five corners, and the mismatch rows at ss, sf and fs, so the specification covers both.
     - The contention table of the level shifter hand calculation (section Contention), made by ``doc/hand/shifter_figures.py``, and the fault run on commit 76f22a6, whose fall never arrives at fs, −40 °C and 1.62 V.

   * - R12
     - The tables of nfet_01v8 and pfet_01v8 stopped at 1.8 V, while half of every latch and shifter condition is at VDD = 1.98 V, so every prediction there would have raised an error, and a cached table of the old grid would have been used without notice.
     - high
     - The 1.8 V devices are swept to 2.0 V and the 5 V devices to 5.2 V (VGS) and 5.25 V (VDS). A table stores its version and axes, and ``Table.of`` refuses a table whose version or axes differ from the current grid, which ``siksize.lut.ensure`` then rebuilds. ``siksize size --check`` checks that the grids cover every condition of the limits before it predicts.
     - ``test_table_of_another_version_is_refused_and_rebuilt`` and ``test_table_with_another_axis_is_refused_and_rebuilt`` in ``tests/test_lut.py``, ``test_every_condition_of_the_limits_lies_inside_the_grids`` and ``test_every_length_of_the_sizing_and_the_kit_lies_inside_the_grids`` with their cases just past each edge in ``tests/test_grids.py``, and ``siksize size cfg/encoder-5v.toml --check`` on a clean clone of commit f14d618 with an empty cache, which built every table and predicted every row at all its conditions, the 1.98 V ones included (Predictions study).
   * - R13
     - The shifter's guard band was a ratio measured far from the contention edge that an area search drives to, where the extracted fall is about twice the schematic one.
     - high
     - The hand equations give the contention ratio of the pull-down over the load at the trip point, with a 3 sigma threshold shift against it and the wiring capacitance of X from ``signoff extract`` on the drawn candidate. The search holds it above a floor of 1.5 that the configuration states, and Verify signs the winner off and raises a missed row's guard band to the ratio measured on it.
     - ``test_contention_ratio_matches_an_op_run`` and ``test_threshold_shift_lowers_the_ratio_as_the_hand_does`` in ``tests/test_equations_shifter.py``, ``test_contention_floor_is_a_constraint`` and ``test_search_that_runs_out_of_rounds_fails`` in ``tests/test_search.py``. The predicted ratio is 15 % above the op run at the weakest condition, because the tables are swept 5 um wide, and the floor of 1.5 leaves room for that. The search that re-sized encoder-5v stopped at a ratio of 1.60, and Verify found the extracted fall at 1.84 ns nominal and 1.98 ns with mismatch (Sizing search, section Result for encoder-5v).
   * - R14
     - The schematic Monte Carlo draws other offsets than the extracted netlist for the same seed, so a search that stops at the first margin at which its schematic samples pass leaves the sign-off samples to chance.
     - high
     - Verify runs signoff's own drc, lvs, pex and spec checks on the drawn candidate in a scratch copy and reads its ``report.json``, so it judges the draws that CI judges. It prints the worst bisected offset of the extracted latch against the 8 % input.
     - ``test_report_gives_each_rows_worst_figure``, ``test_report_with_a_row_past_its_limit_misses_it`` and ``test_report_without_a_check_or_figure_fails`` in ``tests/test_search.py``, and the Verify of the search that re-sized encoder-5v (worst offset +3.50 % at ff, −40 °C, 1.98 V, sample 2).
   * - R15
     - The plan's target of 0.1 s of CPU per decision sample could not be reached, and several samples in one netlist would draw other offsets than signoff's samples.
     - medium
     - One sample is one ngspice process with signoff's seed, laid out as signoff lays out its runs. A benchmark prints siksize's CPU cost per run of each bench beside signoff's, and the model files that siksize loads are the subset for which that benchmark prints identical figures.
     - ``test_run_prints_signoff_figures`` in ``tests/test_runs.py``, which runs each of the four benches at sample 3 through siksize and through ``signoff sim`` and requires the same figures, and the benchmark on commit b7d3281, in which both model sets printed signoff's figures for 8 samples of every bench at 0.50 to 1.37 s of CPU per run against 0.95 to 2.06 s for signoff (Bench run cost). The search that re-sized encoder-5v took 715 s on 8 cores from start to a Verify that passed, and the check after it about 5 minutes more (Sizing search, section Cost).
   * - R16
     - Odd unit counts of the matched pairs cannot be drawn, and a refused candidate taught the sampler nothing.
     - medium
     - A matched group is searched by its number of common-centroid row pairs k, with m = 2k, and the pair nfets' 0.84 um floor is a bound. Each candidate is drawn before it is simulated, and a refused drawing is a completed trial that violates every constraint.
     - ``test_hand_start_and_every_bound_can_be_drawn``, ``test_refused_trial_counts_as_violating_every_constraint``, ``test_crashed_and_refused_trials_fail_alone_and_are_reported`` and ``test_bounds_refuse_what_the_kit_or_tables_do_not_cover`` in ``tests/test_search.py``. Pair nfets shorter than 2 um can't be drawn, so the bound starts at 2 um and the case stands as ``siksize:miss:latch_short_pair_twist``.
   * - R17
     - The best-corner fault's build searched the level shifter with eight trials, all inside the sampler's ten random start-up trials, so the patched search never reached the small pull-downs where judging at the best condition matters, and the fault survived (trial 2 chosen, worst-condition contention ratio 2.40).
     - high
     - The build sets no count of its own and runs the search as the configuration sets it (24 trials, 10 at random), without Verify. The search's guided trials reach a shifter whose contention holds only at its best condition.
     - ``test_best_corner_build_sets_no_count_of_its_own``, ``test_best_corner_search_runs_the_configured_counts`` and ``test_build_with_its_own_trial_count_is_refused`` in ``tests/test_fault_entries.py``, and the faults check of the two-core ``.ci/run`` on a clean clone of commit fe5464a, whose search chose trial 21 and whose ``shifter_fall`` row failed at 2 of 40 conditions (100 ns at fs, −40 °C, 1.62 V, 5.0 V), with the verdict SIGNOFF PASS (CI timing). A scratch application on commit ba4f280 chose trial 21, with contention ratios of 3.48 at the best condition and 0.87 at the worst, and ``shifter_fall`` failed at 2 of 40 conditions after extraction (level shifter hand calculation, section Fault best_corner_sizing).
   * - R18
     - A single transient with four precharge-and-evaluate cycles was proposed to bring the decision run with wire resistance from 2.2 to 2.6 s of CPU to 1.2 s. It removes only three operating points, and it carries the sensor's shared gate, about 3.3 pF against a diode gm of 32 to 40 uS, from one evaluation into the next, about 9 mV high after 40 ns, which moves the next resolve time by about 5 %.
     - high
     - Each evaluation keeps a transient and an operating point of its own. The deck was profiled phase by phase first: the 40 ns precharge took 40 % of the time points and a third of the transient CPU although the operating point already is the precharge state. The precharge is cut to 3.1 ns, the solver is KLU, only the measured nodes are saved, and ``alter`` replaces ``alterparam`` and ``reset``.
     - The comparison of stage A (``tests/cases/sense_latch_decision_stage_a.sp``) with the deck of commit 6c520c8 on 40 samples at four conditions of the latch extracted with wire resistance, which printed identical figures in all 160 runs (noise study, section Effect on the decisions), ``test_stage_a_gives_the_old_decks_figures`` and ``test_committed_deck_has_the_structure_of_stage_a`` in ``tests/test_decision_deck.py``, and the cost of one run with and without wire resistance in Bench run cost, section Decision run.
   * - R19
     - The best-corner fault with the user's search had no line in the fault budget beside the half-width fault, and ten random start-up trials in a search of about 20 leave barely more guided trials than the eight that let the fault survive.
     - high
     - The fault reuses the gm/ID tables that pytest builds. The configuration states the reason for its 24 trials and 10 random ones (14 guided, and both searches of the shifter took their winner from guided trial 21), and names a start-up near half the trials as too few guided trials. The search is timed beside the half-width fault.
     - The two-core ``.ci/run`` on a clean clone of commit fe5464a, 49 min 56 s in all: the best-corner fault took 839 s (784 s of search on two workers) on the second core, whose line of faults ended 415 s before the half-width fault's 1,328 s (CI timing). ``test_sampler_draws_the_configured_start_up_at_random`` holds the sampler to the configured start-up.
   * - R22
     - Halving the noise step was to be shown to change no decision. For a step well below the latch's integration time T, the branch current averaged over T has the variance S/(2T) whatever the step, so a test of decisions can't judge the step, and at 2 % it fails at random on fresh draws.
     - medium
     - The step is chosen from T, the shortest decision window of the hand equations (5.2 ns), as T/5 = 1 ns. The static check measures the variance of the noise charge over T for that step and for half of it against S·T/2.
     - ``siksize noise encoder-5v --check`` in ``make check`` (charge variance ratios 0.936 and 0.920 at 1 ns, 0.948 and 0.977 at 0.5 ns, noise study, section Static check), and the band and planted-density cases of ``tests/test_noise_static.py``.
   * - R23
     - The decision bench's noise sources used ``trrandom`` type 1, which ngspice 45 draws uniformly between ±PARAM1, so they realised a third of the intended power and no Gaussian tails.
     - high
     - The decision and power benches use type 2, the Gaussian with PARAM1 as its sigma. The static check reads the decision bench's source lines and fails on another type, delay or sigma.
     - The static check, whose figures fell to 0.33 of the include with type 1 sources, and ``test_decision_deck_with_other_sources_fails`` and ``test_decision_deck_with_uniform_noise_fails_before_any_run`` in ``tests/test_noise_static.py``.
   * - R24
     - A ``trrandom`` current source draws only at a time point on one of its step boundaries, and only a delay of 0 makes the boundaries breakpoints. The decision bench's delay of 37 ns put no boundary on the time grid except, by rounding, the clock edge at 40 ns. Each branch drew once there and held the value, and each ``reset`` restarted the sequence, so all four evaluations of every sign-off run so far saw the same static current and no noise during the evaluation.
     - high
     - The white and per-cycle sources have no delay. The static check measures the noise that ngspice realises through 0 V probes, so a source that holds or never draws fails it.
     - The static check and ``tests/test_noise_static.py``. The stage A deck reproduces the old behaviour on purpose, with one held draw and the one breakpoint that the old sources set (noise study, section What the check found in the earlier decks).
   * - R25
     - The first branch noise took the white density of a sensor half as 4kT·γ·gm with γ = 2/3. ``.noise`` gives 3.2 times that at tt, 27 °C, 1.8 V, with the kit's own noise model, so the first size was 1.9 times low in sigma.
     - medium
     - The branch noise is sized from ``.noise`` at every condition of the decision rows, and the hand equations read the density from the include. The hand figure stays as a test.
     - ``test_white_density_matches_the_tables_channel_noise`` (the tables' channel noise within 2 % of ``.noise``), and ``test_white_density_matches_the_hand_figure``, which fails and is listed as ``siksize:miss:white_noise_hand_figure``.
   * - R26
     - A resolve time is the first time point after the last crossing, so it resolves to one step of the 0.3 ns ceiling, 4 to 7 % of the 4.4 to 8 ns resolve times at 1.98 V. Some samples at 1.98 V also have a losing output that peaks near VDD/2 before it falls, and a small change of the noise moves their resolve time by about 2 ns. A faster deck can therefore meet the 2 % acceptance test only where it keeps the old time steps and draws.
     - medium
     - The deck change was accepted on stage A, which keeps the old time steps and draws and printed identical figures. The new noise moved single resolve times at 1.98 V by up to 43 % and each condition's worst value by 1.4 % or less, and it is reported as a change of the noise and not of the deck.
     - The comparison runs in the noise study, section Effect on the decisions, and the ``trnoise`` repeat run, in which two fresh ``trnoise`` draws moved single 8 % resolve times at sf, −40 °C, 1.98 V by up to 32 %.
   * - R27
     - The code took encoder-5v's layout for granted in eight places. A configuration given by its path was read from ``cfg/STEM.toml``. Verify wrote the candidate sizing to ``designs/VARIANT/sizing.toml`` whatever the configuration named. Every level shifter trial copied ``designs/VARIANT/noise.sp`` into its extraction project, so every trial of a variant without a latch would crash. The search settings asked for the latch's guard bands, and the timing view for the latch's resolve time, from a variant without a latch. The datasheet called every I/O domain 5 V. The run-cost benchmark was fixed to encoder-5v's files, and ``make`` signed off one variant.
     - high
     - One loader, ``siksize.config.load_variant``, reads a variant from its name or its path. A ``[taken]`` table takes a cell unchanged from another variant, and the sizing, drawing, views, noise check and datasheet work on the variant's own cells. Verify writes the configured sizing path, a trial copies only the includes that the configuration names, the guard bands and timing tables follow the own cells, the datasheet reads the I/O range from the limits, the benchmark takes ``--variant`` with encoder-5v as its default, and ``make`` loops over every variant in ``cfg/``.
     - ``tests/test_variants.py``: the grep for ``encoder-5v`` in ``siksize/`` (only the benchmark's default may name it), the refused ``[taken]`` tables, the configuration read from a path outside ``cfg/``, the guard bands of the own cells, and the conditions that siksize expands for mcu-3v3 against those of a whole mcu-3v3 sign-off run (``tests/fixtures/mcu-3v3-values.csv``). The search, Verify and whole sign-off of mcu-3v3 (level shifter results, section mcu-3v3).
   * - R28
     - encoder-5v's guard bands do not carry over to another VDDIO. At the mcu-3v3 hand start the schematic's slowest rise is at ss, 125 °C, 1.62 V, 3.0 V, but after extraction it is at fs, −40 °C, 1.62 V, 3.6 V, the weakest contention, and 2.635 ns against 1.428 ns, a ratio of 1.845 where encoder-5v measured 1.439. A search with encoder-5v's bands would have judged the rise 28 % too short.
     - medium
     - Each variant measures its guard bands on its own first extraction, and ``cfg/mcu-3v3.toml`` names both runs of each band.
     - The first extraction of the mcu-3v3 hand start and its schematic runs (level shifter results, section Guard bands under mcu-3v3), and ``test_search_settings_cover_only_the_shifter``, which reads the variant's own bands.
   * - R29
     - The hand equations' static current misses ngspice by more than 20 % at the mcu-3v3 hand start (−21.6 % and −21.9 %) and on its searched sizing (``shifter_static_low``, −36.5 %), as it does for encoder-5v, because the tables are swept 5 um wide and the narrow thin-oxide devices leak more per um.
     - low
     - The miss stands as ``siksize:prediction:mcu-3v3_shifter_static_low``. The static row is judged by sign-off and its guard band, and the searched shifter draws at most 0.21 uA against the 1 uA limit.
     - The checks of ``siksize size cfg/mcu-3v3.toml --check`` on the hand start and after Verify (``designs/mcu-3v3/predictions.csv``).
   * - R30
     - With two variants, the second datasheet of a CI run named its commit as changed (``5640023+``), because the first variant's ``siksize views`` had just rewritten its own timing view and datasheet, which are tracked files.
     - low
     - A datasheet leaves ``views/`` and ``doc/datasheets/`` out when it asks git whether the tree differs from the commit. The sign-off inputs are still compared with the report by their hashes.
     - ``test_datasheet_ignores_views_that_another_datasheet_wrote``, which fails on the earlier code, and ``test_datasheet_marks_a_tree_with_changes`` in ``tests/test_views.py``.
   * - R31
     - The documents did not ask for equal loading of LEFT and RIGHT outside the cell, where a capacitance difference acts as an input current.
     - medium
     - The testbench document and the datasheet's port table say so.
     - ``test_datasheet_of_a_whole_run`` (port text).

Cases of the second round
-------------------------

Three cases were filed against the plan in the second round. Each held for the plan as it stood, and each is the same as one finding above.

.. list-table::
   :header-rows: 1
   :widths: 8 12 80

   * - Case
     - Finding
     - Shortest run and outcome
   * - 1
     - R8
     - The committed latch with one pair nfet at half width, decision bench without mismatch at the five corners at 27 °C and 1.8 V, decides correctly at ±8 %, so the fault survives a foot sized for accuracy. The window is removed from the hand calculation.
   * - 2
     - R9
     - The power bench now prints ``held``. The committed latch holds at ss, −40 °C and 1.62 V, where each pair pfet supplies 2.47 times the branch current. Copies with pair pfets cut until they can't carry the branch current fail the 60 ns decision bench before they fail ``held``, so the case as written does not arise in this latch, but the check stays (sense latch hand calculation, section Holding the decision).
   * - 3
     - R10
     - The level shifter was built and signed off on commit 76f22a6, and the three mismatch rows passed after extraction with 40 samples at each of their twelve conditions. The worst figures were a rise of 1.65 ns, a fall of 2.44 ns and a skew of 0.98 ns in that run, far inside the 15 ns and 6 ns limits.
