# Level shifter results

These are the figures of the level shifter after extraction, from the whole sign-off run `signoff run signoff/encoder-5v.toml` on commit 76f22a6, whose verdict was `SIGNOFF PASS`. `signoff` extracts the GDS with Magic (wiring capacitance only, its default) and runs the delay and static testbenches on that netlist at the five process corners, −40 and 125 °C, VDD of 1.62 and 1.98 V and VDDIO of 4.0 and 5.0 V. The three mismatch rows add 40 fixed-seed samples at ss, sf and fs, −40 and 125 °C, VDD 1.62 V and both VDDIO values. The schematic column comes from the level shifter hand calculation (section Schematic results), which ran the same testbenches on the schematic netlist.

| Row | Limit | After extraction | Where | Schematic |
|---|---|---|---|---|
| shifter_rise | at most 15 ns | 1.52 ns | ss, 125 °C, 1.62 V, 5.0 V | 1.15 ns |
| shifter_fall | at most 15 ns | 2.40 ns | ss, 125 °C, 1.62 V, 4.0 V | 1.55 ns |
| shifter_skew | at most 6 ns | 0.96 ns | ss, 125 °C, 1.98 V, 4.0 V | 0.50 ns |
| shifter_static_low | at most 1 uA | 0.147 uA | ff, 125 °C, 1.98 V, 5.0 V | 0.147 uA |
| shifter_static_high | at most 1 uA | 0.149 uA | ff, 125 °C, 1.98 V, 5.0 V | 0.149 uA |
| shifter_rise_mismatch | at most 15 ns | 1.65 ns | ss, 125 °C, 1.62 V, 5.0 V, sample 23 | 1.28 ns at ss, 125 °C, 1.62 V, 4.0 V only |
| shifter_fall_mismatch | at most 15 ns | 2.44 ns | ss, 125 °C, 1.62 V, 4.0 V, sample 34 | 1.60 ns at the same condition only |
| shifter_skew_mismatch | at most 6 ns | 0.98 ns | ss, 125 °C, 1.62 V, 4.0 V, sample 10 | |

The cell measures 5.56 by 13.41 um (74.6 um²). It passes the kit's KLayout DRC deck and Magic's full rules, matches the schematic in LVS (10 devices and 5 ports), and carries 17.6 fF of extracted wiring capacitance.

Every row holds with a wide margin. The slowest edge is the fall, at 16 % of its limit, and the static current is under a sixth of its limit. Extraction lengthens the fall by 55 % at its slowest condition. The fall charges X through the weak 0.42/1 um load, and X gains 4.3 fF of wiring to the supplies, to Y and to the other nodes, besides the drain junctions that the schematic has none of. The wiring alone adds two thirds to the 6.3 fF that the hand calculation gives X on the schematic. The leakage is the same on both netlists, because it flows through the off 1.8 V pfet of an input inverter, which the wiring does not change.

## Layout

The cell is built from rows between three tap rails. At the bottom, an n tap ties the 1.8 V well (VDD) under the row of 1.8 V pfets. The 1.8 V nfets sit above them and face a substrate tap (VSS) in the middle of the cell. Above that tap lie the 5 V nfets (the pull-downs and the output nfet) and the 5 V pfets (the loads and the output pfet), under a well tap (VDDIO) at the top. One thick-oxide marker covers the 5 V rows and the VDDIO tap across the whole width of the cell, and its lower edge runs in the channel between the substrate tap and the 5 V nfets, so it crosses no device. The two wells are 7.4 um apart, against 2.0 um that the kit needs between a 5 V well and a 1.8 V well. The 5 V well reaches the sides of the cell, and the cell is widened so that it encloses the 5 V p diffusion by 0.33 um, and so that the thick-oxide marker of the 0.42/1 um load, which the kit's generator draws 0.6 um past its diffusion, stays inside the cell.

## Pull-down fault

The `shifter_pulldown_min_width` fault draws both pull-downs at the kit's least width of 0.42 um in both views. It is caught by the `shifter_fall` row in the same sign-off run. After extraction the fall misses 15 ns at 10 of the 40 conditions, every one at VDD 1.62 V.

| Condition | Fall after extraction | Fall on the schematic |
|---|---|---|
| tt, −40 °C, 5.0 V | never arrives (100 ns) | never arrives |
| ss, −40 °C, 4.0 V | never arrives | never arrives |
| ss, −40 °C, 5.0 V | never arrives | never arrives |
| fs, −40 °C, 4.0 V | never arrives | never arrives |
| fs, −40 °C, 5.0 V | never arrives | never arrives |
| ff, −40 °C, 5.0 V | 22.7 ns | 11.1 ns |
| fs, 125 °C, 5.0 V | 20.3 ns | 10.8 ns |
| ss, 125 °C, 5.0 V | 18.2 ns | 9.6 ns |
| tt, −40 °C, 4.0 V | 15.4 ns | 7.0 ns |
| sf, −40 °C, 5.0 V | 15.3 ns | 7.5 ns |

The figures after extraction are read from the fault's own run logs under `build/signoff/encoder-5v/faults/shifter_pulldown_min_width/run/`. The hand calculation predicted that the fall row fails first, that the fall never arrives at the five conditions at −40 °C that the table lists first, and that the fall also fails at ff, −40 °C, 5.0 V and fs, 125 °C, 5.0 V. On the schematic those two passed, and after extraction they fail, because the wiring on X and XB lengthens every stall. The last three rows of the table were not predicted to fail. The committed pull-downs, 2.0 um wide, keep a current ratio of 1.61 over the load at the weakest condition (fs, −40 °C, 1.62 V, 5.0 V).

## Simulation cost

In the run on commit 76f22a6 on this 8-core machine, the spec check took 163 s for all rows of both cells, and the faults check took 420 s for the four faults, of which the shifter fault simulates only the 40 conditions of the `shifter_fall` row.
