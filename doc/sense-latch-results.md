# Sense latch results

These are the figures of the sense latch after extraction with wire resistance, from the whole sign-off run of the two-core `.ci/run` on a clean clone of commit 019cfed (CI timing). The latch keeps the sizing of commit 4757ec0 with the 0.42/4 um foot, which the search of `siksize size cfg/encoder-5v.toml` kept exactly (Sizing search, section Result for encoder-5v), and its mirror-symmetric layout with cross-quads. `signoff` extracts the GDS with Magic, with `parasitics = "rc"` since commit bffbbc9, and runs every bench on that netlist at the five process corners, −40 and 125 °C and 1.62 and 1.98 V, with 40 fixed mismatch samples at each condition for the decision rows. The decision bench adds the branch noise sized from `.noise` (noise study). The schematic column is the check of `siksize size encoder-5v --check` on commit e4ce017, and its hold and 2 % figures come from earlier schematic runs.

| Row | Limit | After extraction | Where | Schematic |
|---|---|---|---|---|
| latch_decision_8pct | at least 1 | 1 in all 800 runs | | 1 in all 800 runs |
| latch_resolve | at most 50 ns | 20.40 ns | ss, −40 °C, 1.62 V, sample 29 | 16.61 ns |
| latch_supply | at most 5 uA | 1.355 uA | ff, 125 °C, 1.98 V | 1.276 uA |
| latch_hold | at least 1 | 1 at all 20 conditions | | 1 at tt, 27 °C, 1.8 V and ss, −40 °C, 1.62 V |
| latch_decision_2pct (stretch) | at least 1 | 0 in 26 of 800 runs | 13 conditions, 5 of them at ff, −40 °C, 1.98 V | 0 in 110 of 800 runs, before the noise study |
| latch_area (stretch) | at most 150 um² | 245.3 um² | bounding box | |

The layout passes the kit's KLayout DRC deck and Magic's full rules, matches the schematic in LVS (15 devices and 7 ports), and carries 56.2 fF of extracted wiring capacitance.

The binding rows hold with margin. The resolve time is 41 % of its limit at the slowest condition, and the supply current is 27 % of its limit at the hottest, fastest one. The latch keeps its decision through every 500 ns evaluation phase at every corner and condition, with the pair pfets supplying at least 2.2 times the branch current (see Holding the decision in the hand calculation). The area stretch row is missed, because the mirror-symmetric layout needs six matched rows (see Layout symmetry in the hand calculation). The 2 % stretch row misses in 26 runs, against 14 before the noise study, because the decision bench now adds white noise through the whole evaluation, of 16.5 nA on the current difference averaged over 5.2 ns, where the earlier bench held one uniform draw of at most ±25 nA per branch (noise study, section What the check found in the earlier decks).

## Wire resistance

A second run, `signoff run signoff/encoder-5v.toml --only drc,lvs,pex,spec` on a scratch copy of the working tree that became commit bffbbc9, with the sense latch set back to wiring capacitance only, gives the other column. That tree differs from the commit only in one comment of the decision deck and an unused key of `cfg/encoder-5v.toml`. The decks are those of the noise study in both runs.

| Row | Capacitance only | With resistance | Change |
|---|---|---|---|
| latch_decision_8pct | 1 in all 800 runs | 1 in all 800 runs | none |
| latch_resolve | 20.15 ns, ss, −40 °C, 1.62 V, sample 29 | 20.40 ns, the same | +1.2 % |
| latch_supply | 1.383 uA, ff, 125 °C, 1.98 V | 1.355 uA, the same | −2.1 % |
| latch_hold | 1 at all 20 conditions | 1 at all 20 conditions | none |
| latch_decision_2pct (stretch) | 0 in 28 of 800 runs | 0 in 26 of 800 runs | |

Resistance moves the two rows with figures by about as much as in the earlier run with the old decks (+1.5 % and −2.4 % on commit dc12250), toward less margin for the resolve time and more for the supply current. With the old decks and wiring capacitance only, on commit 6c520c8, the worst figures were 20.14 ns and 1.530 uA, with 14 of 800 runs missing at 2 %. The supply current fell by 10 % with the new power bench, whose branch noise now draws Gaussian values of 11.9 nA sigma in its 5 ns steps, the decision bench's density, in place of uniform values within ±25 nA (14.4 nA rms). The power bench's netlist and clock are unchanged, so the fall comes from the noise, but no run has yet taken the supply current apart to show which of its parts moved.

## Single points

| Figure | Point | After extraction | Schematic | Command |
|---|---|---|---|---|
| resolve_ns, no mismatch | tt, 27 °C, 1.8 V | 10.0 ns | 7.3 ns | `signoff sim signoff/encoder-5v.toml decision --corner tt --samples 0` |
| supply_ua | tt, 27 °C, 1.8 V | 0.314 uA | 0.241 uA | `signoff sim signoff/encoder-5v.toml power --corner tt --at temp=27 --at vdd=1.8` |
| systematic offset | four conditions | +0.25 % | ±0.25 % | `python doc/hand/latch_offset.py NETLIST` |

These single points come from the sizing of commit 4757ec0 and were not run again on commit dc12250. Add `--schematic` to the first two commands for the schematic column. The hand calculation gives 0.22 uA of supply current for the schematic's capacitances, 11 % under the schematic figure. The extraction adds about 11 fF of wiring to each latch node, which explains most of the rise to 0.314 uA.

## Simulation cost

The cost of one decision run with the decks of the noise study, with and without wire resistance, is in Bench run cost, section Decision run. The figures in the rest of this section were taken with the earlier decks.

One decision run on the extracted netlist, model load included, took 0.83 s of CPU (median of five runs of `ngspice -b run.sp` at ss, −40 °C, 1.62 V, sample 29, on this 8-core machine) when these figures were made. Inside a later sign-off run on commit acb970b the 800 decision runs took 0.64 s to 1.24 s each, with a median of 1.05 s, and the CI timing document gives these figures and how they were taken. The whole sign-off run on commit 4757ec0 took 2 min 1 s and 14 min 3 s of CPU on 8 cores, of which the spec check took 120 s. The run on commit dc12250 took 24 min 51 s and 53 min 39 s of user CPU, of which the spec check of both cells took 240 s and the faults check 1247 s. Most of the faults check is the `latch_nfet_half_width` fault, whose 800 decision runs on one core took 1181 s. One power testbench run with the `held` check takes about 1.1 s of CPU on the schematic.
