Design review findings
======================

Each finding against the plan of siksize is kept here with its failing case, its severity, the fix, and the test or run that covers it. A finding whose part is not built yet says so, and its work stands in ``signoff/pending``. Findings R1 to R7 came before any design work, R8 to R10 after the first sense latch was signed off, and R11 while the level shifter was built.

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
     - The ``shifter_pulldown_min_width`` fault entry, caught by ``spec:shifter_fall`` in the sign-off run on commit 76f22a6: after extraction the fall never arrives at five conditions at −40 °C and 1.62 V, each prints 100 ns, and the run is judged instead of voided (level shifter results, section Pull-down fault). The stand-in tests ``test_shifter_that_never_switches_prints_the_window``, ``test_edge_past_the_half_period_prints_the_window``, ``test_edge_that_falls_back_has_not_arrived`` and ``test_output_of_the_wrong_sense_prints_the_window``, and ``test_bench_without_a_figure_fails`` for both shifter benches. The worst-value function of ``siksize size`` is not built yet (``siksize:command:size``), so its tests with a missing value in both orders are not written.
   * - R2
     - The fault runs, with a full sizing in the best-corner fault, take 70 to 90 minutes of CI on two cores.
     - high
     - The best-corner fault re-sizes only the level shifter with eight trials. One decision run may take at most 1.2 s of CPU. Each fault copy rebuilds only its own cell.
     - The timed ``.ci/run`` of commit 76f22a6 under ``taskset -c 0,1``, 22 min 16 s with both cells and four faults, and the earlier run of commit acb970b, in which signoff ran two simulations at once in the spec check and one in the faults check, and a decision run took 0.64 s to 1.24 s of CPU inside signoff (CI timing). The best-corner fault is not in these runs, because ``siksize size`` is not written.
   * - R3
     - The LEF and Verilog views were to be written after the sign-off that compares them, and the datasheet before the report it reads.
     - high
     - ``siksize views NAME --only lef,verilog`` runs before sign-off from the GDS and netlists alone. The datasheet runs after sign-off and fails without ``report.json``.
     - Not covered yet, because ``siksize views`` is not written (``siksize:command:views``).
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
     - The three mismatch rows after extraction in the sign-off run on commit 76f22a6, worst 1.65 ns rise, 2.44 ns fall and 0.98 ns skew, and the hand estimate of the spread at ss, 125 °C, 1.62 V, 4.0 V, where a 3σ threshold shift of a pull-down moves an edge by 6 ps at most (level shifter hand calculation, section Mismatch). The sizing guard band is not set yet, because ``siksize size`` is not written.
   * - R11
     - The plan and the first review call the weakest corner of the shifter's contention, slow nfets with fast pfets, sf. In the kit's continuous models the section named fs raises the nfet thresholds and lowers the magnitude of the pfet thresholds, and sf does the opposite, so a study run at sf alone would miss the weakest case. This was found while the level shifter was built.
     - low
     - The level shifter hand calculation uses the kit's names and gives the contention at all five corners. Its weakest condition is fs, −40 °C, 1.62 V, 5.0 V, with a current ratio of 1.61. Every shifter row runs at all five corners, and the mismatch rows at ss, sf and fs, so the specification covers both.
     - The contention table of the level shifter hand calculation (section Contention), made by ``doc/hand/shifter_figures.py``, and the fault run on commit 76f22a6, whose fall never arrives at fs, −40 °C and 1.62 V.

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
     - The level shifter is not built yet, so nothing was run. The mismatch rows are in the specification and stay pending with the shifter.
