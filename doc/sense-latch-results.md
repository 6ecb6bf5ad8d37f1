# Sense latch results

These are the figures of the sense latch after extraction, from the whole sign-off run `signoff run signoff/encoder-5v.toml` on commit 4757ec0 (sizing with the 0.42/4 um foot, mirror-symmetric cross-quad layout, power testbench with `held`). The layout and sizing are the same as at commit 75b55d3, whose run gave the same figures for the rows that both runs have. `signoff` extracts the GDS with Magic (wiring capacitance only, its default), and runs every bench on that netlist at the five process corners, −40 and 125 °C and 1.62 and 1.98 V, with 40 fixed mismatch samples at each condition for the decision rows.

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

## Single points

| Figure | Point | After extraction | Schematic | Command |
|---|---|---|---|---|
| resolve_ns, no mismatch | tt, 27 °C, 1.8 V | 10.0 ns | 7.3 ns | `signoff sim signoff/encoder-5v.toml decision --corner tt --samples 0` |
| supply_ua | tt, 27 °C, 1.8 V | 0.314 uA | 0.241 uA | `signoff sim signoff/encoder-5v.toml power --corner tt --at temp=27 --at vdd=1.8` |
| systematic offset | four conditions | +0.25 % | ±0.25 % | `python doc/hand/latch_offset.py NETLIST` |

Add `--schematic` to the first two commands for the schematic column. The hand calculation gives 0.22 uA of supply current for the schematic's capacitances, 11 % under the schematic figure. The extraction adds about 11 fF of wiring to each latch node, which explains most of the rise to 0.314 uA.

## Simulation cost

One decision run on the extracted netlist, model load included, took 0.83 s of CPU (median of five runs of `ngspice -b run.sp` at ss, −40 °C, 1.62 V, sample 29, on this 8-core machine) when these figures were made. Inside a later sign-off run on commit acb970b the 800 decision runs took 0.64 s to 1.24 s each, with a median of 1.05 s, and the CI timing document gives these figures and how they were taken. The whole sign-off run on commit 4757ec0 took 2 min 1 s and 14 min 3 s of CPU on 8 cores, of which the spec check took 120 s. One power testbench run with the `held` check takes about 1.1 s of CPU on the schematic.
