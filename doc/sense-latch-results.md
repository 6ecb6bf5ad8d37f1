# Sense latch results

These are the figures of the sense latch after extraction, from the whole sign-off run `signoff run signoff/encoder-5v.toml` on commit dc12250, whose verdict was `SIGNOFF OPEN` because the level shifter's `best_corner_sizing` fault survived its eight-trial search in that run. Its search now takes the configuration's counts and the fault is caught (level shifter results, section Best-corner sizing fault). The search of `siksize size cfg/encoder-5v.toml` kept the latch's hand start exactly (Sizing search, section Result for encoder-5v), which is the sizing of commit 4757ec0 with the 0.42/4 um foot. The layout is mirror-symmetric with cross-quads, and the power testbench checks `held`. Every figure after extraction in the table below, the wiring capacitance and the LVS counts are the same as in the run on commit 4757ec0, to the digits given. In the schematic column, the check that the search ran after Verify gave the resolve and supply rows again as 17.15 ns and 1.203 uA (`designs/encoder-5v/predictions.csv`), and the other schematic figures were not run again. `signoff` extracts the GDS with Magic (wiring capacitance only, its default), and runs every bench on that netlist at the five process corners, −40 and 125 °C and 1.62 and 1.98 V, with 40 fixed mismatch samples at each condition for the decision rows.

| Row | Limit | After extraction | Where | Schematic |
|---|---|---|---|---|
| latch_decision_8pct | at least 1 | 1 in all 800 runs | | 1 in all 800 runs |
| latch_resolve | at most 50 ns | 20.1 ns | ss, −40 °C, 1.62 V, sample 29 | 17.2 ns |
| latch_supply | at most 5 uA | 1.53 uA | ff, 125 °C, 1.98 V | 1.20 uA |
| latch_hold | at least 1 | 1 at all 20 conditions | | 1 at tt, 27 °C, 1.8 V and ss, −40 °C, 1.62 V |
| latch_decision_2pct (stretch) | at least 1 | 0 in 14 of 800 runs | first at tt, −40 °C, 1.98 V, sample 2 | 0 in 110 of 800 runs |
| latch_area (stretch) | at most 150 um² | 245.3 um² | bounding box | |

The layout passes the kit's KLayout DRC deck and Magic's full rules, matches the schematic in LVS (15 devices and 7 ports), and carries 56.2 fF of extracted wiring capacitance.

The binding rows hold with margin. The resolve time is 40 % of its limit at the slowest condition, and the supply current is under a third of its limit at the hottest, fastest one. The latch keeps its decision through every 500 ns evaluation phase at every corner and condition, with the pair pfets supplying at least 2.2 times the branch current (see Holding the decision in the hand calculation). The 2 % stretch row misses in fewer runs after extraction than on the schematic, because the extra wiring capacitance, which is equal on both nodes, slows the common fall and gives the sensor's current difference longer to act. The area stretch row is missed, because the mirror-symmetric layout needs six matched rows (see Layout symmetry in the hand calculation).

## Wire resistance

A sign-off run with wire resistance on both cells (`parasitics = "rc"`) was made on a copy of commit dc12250's tree with `signoff run signoff/encoder-5v.toml --only drc,lvs,pex,spec`. Against the run with wiring capacitance only on commit dc12250, the latch's worst figures moved as follows.

| Row | Capacitance only | With resistance | Change |
|---|---|---|---|
| latch_decision_8pct | 1 in all 800 runs | 1 in all 800 runs | none |
| latch_resolve | 20.14 ns | 20.44 ns | +1.5 % |
| latch_supply | 1.530 uA | 1.494 uA | −2.4 % |
| latch_hold | 1 at all 20 conditions | 1 at all 20 conditions | none |
| latch_decision_2pct (stretch) | 0 in 14 of 800 runs | 0 in 13 of 800 runs | |

The supply row moved by more than 2 %, toward more margin, and the resolve row by 1.5 %, toward less. The latch nevertheless signs off in CI with wiring capacitance only. With resistance, its extracted netlist has 498 resistors, and one decision run took 5.1 to 5.8 s of CPU against 2.1 to 3.0 s without them (the deck at ff, −40 °C, 1.62 V, sample 1, run twice each on this machine while other runs shared it). The spec check and the half-width fault each run 800 decision runs, so wire resistance on the latch would add about half an hour to the two-core CI, which already takes most of its hour (CI timing). The open item stands as `siksize:rc:sense_latch` in the pending list.

## Single points

| Figure | Point | After extraction | Schematic | Command |
|---|---|---|---|---|
| resolve_ns, no mismatch | tt, 27 °C, 1.8 V | 10.0 ns | 7.3 ns | `signoff sim signoff/encoder-5v.toml decision --corner tt --samples 0` |
| supply_ua | tt, 27 °C, 1.8 V | 0.314 uA | 0.241 uA | `signoff sim signoff/encoder-5v.toml power --corner tt --at temp=27 --at vdd=1.8` |
| systematic offset | four conditions | +0.25 % | ±0.25 % | `python doc/hand/latch_offset.py NETLIST` |

These single points come from the sizing of commit 4757ec0 and were not run again on commit dc12250. Add `--schematic` to the first two commands for the schematic column. The hand calculation gives 0.22 uA of supply current for the schematic's capacitances, 11 % under the schematic figure. The extraction adds about 11 fF of wiring to each latch node, which explains most of the rise to 0.314 uA.

## Simulation cost

One decision run on the extracted netlist, model load included, took 0.83 s of CPU (median of five runs of `ngspice -b run.sp` at ss, −40 °C, 1.62 V, sample 29, on this 8-core machine) when these figures were made. Inside a later sign-off run on commit acb970b the 800 decision runs took 0.64 s to 1.24 s each, with a median of 1.05 s, and the CI timing document gives these figures and how they were taken. The whole sign-off run on commit 4757ec0 took 2 min 1 s and 14 min 3 s of CPU on 8 cores, of which the spec check took 120 s. The run on commit dc12250 took 24 min 51 s and 53 min 39 s of user CPU, of which the spec check of both cells took 240 s and the faults check 1247 s. Most of the faults check is the `latch_nfet_half_width` fault, whose 800 decision runs on one core took 1181 s. One power testbench run with the `held` check takes about 1.1 s of CPU on the schematic.
