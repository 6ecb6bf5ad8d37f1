# Sense latch hand calculation

The sense latch is a clocked pair of cross-coupled inverters whose nodes LEFT and RIGHT are discharged by the two drains of the sensor. While CLK is low, two precharge pfets hold both nodes at VDD. When CLK rises, the foot joins the sources of the cross-coupled nfets to VSS, both nodes fall, and the node that receives the larger sensor current falls first and wins. Q is the inverted LEFT and QB the inverted RIGHT, so Q is high when the left branch carried more current.

This page gives the first sizing of `designs/encoder-5v/sizing.toml` and the estimates behind it. The device figures come from `doc/hand/hand_figures.py`, which runs ngspice on the kit's continuous models for each corner, as sign-off does, and prints the tables below. The simulated figures are schematic runs of the testbenches in `benches/`, made with the commands that each section names.

## Sizing

| Group | Devices | W/L per unit (um) | Units | Reason |
|---|---|---|---|---|
| Cross-coupled nfets | MNL, MNR | 1.0/2.0 | 2 | offset against the 8 % input, at least 0.84 um wide |
| Cross-coupled pfets | MPL, MPR | 1.0/1.0 | 2 | offset once the nodes have fallen below VDD − \|Vtp\| |
| Precharge | MPCL, MPCR | 0.42/0.15 | 2 | minimum, restores 30 fF in well under 40 ns |
| Foot | MF | 0.42/4.0 | 1 | foot current below the offset bound, see below |
| Clock buffer | MCN1, MCP1, MCN2, MCP2 | 0.42/0.15 and 0.84/0.15 | 1 | minimum |
| Output inverters | MONQ, MOPQ, MONQB, MOPQB | 0.42/0.15 and 0.84/0.15 | 1 | minimum, 10 fF load |

Each pair device has two units, so that the layout can place each pair as a cross-quad (A B over B A) with a dummy at each end of every row.

## Sensor operating point

At tt and 27 °C one sensor half (10/20 um) biased by its diode sits at VGS = 0.812 V and carries 5.09 uA with gm = 33.9 uS (gm from a second diode fed 1 % more current). Its white current noise density is 4kT·γ·gm = 3.74e-25 A²/Hz with γ = 2/3, which gave the first size of the branch noise. `.noise` on the sensor model gives 1.208e-24 A²/Hz at the same point, 3.2 times more, and the branch noise is now sized from `.noise` (noise study).

## Mismatch

The kit's only mismatch term for nfet_01v8 and pfet_01v8 is a threshold shift, drawn once per instance as A·N(0,1)/√(W·L·mult), with A = 3.356 mV·um for nfet_01v8 and 5.856 mV·um for pfet_01v8 (`models_global.spice`). The nfet_01v8 draw sits inside `swx_vth`, which the model then scales by the same geometry factor as its corner shift, (0.064/L + 0.992)·(0.245/W + 0.965)·(0.056/(W·L) + 0.999) with W and L in um. That factor is 1.27 for the 1/2 um pair nfets and 0.98 for the 10/20 um sensor halves. The pfet_01v8 draw is added outside its geometry factor.

`mult` is a parameter of the kit's subcircuit, and `m=2` on a schematic instance does not set it. ngspice multiplies the one device inside by 2, so both units share one draw at the area of a single unit. An op run of 300 instances of each kind in one deck with mismatch on (seed 5, a scratch deck outside the repository) confirms this.

| Instance | σVth expected (mV) | σVth of 300 instances (mV) |
|---|---|---|
| nfet_01v8 1/2 um, m = 1 | 3.02 | 3.02 |
| nfet_01v8 1/2 um, m = 2 | 3.02 (2.13 if averaged) | 2.83 |
| pfet_01v8 1/1 um, m = 2 | 5.86 (4.14 if averaged) | 6.19 |

On the schematic, each pair difference is therefore √2 times these figures. The extracted netlist has every unit as its own device, so sign-off averages the two units of each pair device and sees σΔVth smaller by √2 on the pairs.

| Pair | σVth per device (mV) | σΔVth (mV) |
|---|---|---|
| Cross-coupled nfets | 3.02 | 4.27 |
| Cross-coupled pfets | 5.86 | 8.28 |
| Sensor halves | 0.23 | 0.33 |

A threshold shift does not act on the decision at its full transconductance. The offset of each group was measured with a 10 mV source in series with the gate of one device (MNL, MPL or the left sensor half), on a scratch copy of the schematic netlist without mismatch, using the bisection bench `benches/sense_latch_offset.sp`. The figures are in % of the 5 uA branch current per 10 mV.

| Condition | Pair nfet | Pair pfet | Sensor half |
|---|---|---|---|
| tt, 27 °C, 1.80 V | +1.68 | −0.66 | +6.56 |
| ss, −40 °C, 1.62 V | +1.04 | −1.15 | +7.60 |
| ff, 125 °C, 1.98 V | +1.84 | −0.63 | +5.43 |
| tt, −40 °C, 1.98 V | +3.09 | −0.63 | +8.05 |
| sf, 125 °C, 1.62 V | +0.76 | −1.04 | +5.22 |

The sensor half acts at its full gm (33.4 uS at tt, 27 °C, within 2 % of the measured figure). The pair nfets conduct strongly only in the first part of the common fall, and the pair pfets only once the nodes are below VDD − |Vtp|, while dI acts over the whole window. At tt, 27 °C and 1.8 V the pair nfet acts at 0.148 of its gm at half the foot current and the pair pfet at 0.092 of its gm at the branch current, with gm taken at the drawn thresholds (section Hand equations). Both shares vary by a factor of about 2 over the other conditions, in opposite directions, so their root sum varies less. A 20 mV shift on one precharge pfet moves the offset by −0.12 % at tt, 27 °C, which with the precharge pair's σΔVth of 33 mV adds about 0.19 % in quadrature. The output inverters add less than 0.2 % per 20 mV.

The bisection bench gives the offset of each Monte Carlo sample. At tt, 27 °C and 1.8 V the 40 samples of the schematic have σ = 1.10 % (0.055 uA), and the hand equations predict 0.95 % (`.venv/bin/pytest -s tests/test_equations_latch.py`, the working tree of 2026-12-21). The first budget of this section, 0.18 uA, overestimated the spread because it counted each pair at its full transconductance.

## Foot current

The foot current I_F is the main sizing choice. Measured with LEFT and RIGHT held at VDD and the clock high, the 0.42/4 um foot gives the currents below (uA).

| Corner | −40 °C, 1.62 V | −40 °C, 1.98 V | 27 °C, 1.80 V | 125 °C, 1.62 V | 125 °C, 1.98 V |
|---|---|---|---|---|---|
| tt | 12.3 | 21.3 | 12.8 | 7.4 | 11.9 |
| ss | 10.4 | 18.2 | 11.0 | 6.4 | 10.4 |
| ff | 14.3 | 24.6 | 14.7 | 8.5 | 13.6 |
| sf | 13.4 | 22.8 | 13.7 | 8.0 | 12.7 |
| fs | 11.2 | 19.9 | 11.9 | 6.8 | 11.2 |

The foot current has an upper bound only. Above it, the nfet pair's offset, which grows with I_F, beats the input. The foot is sized from the decision, resolve and supply rows and the 2 % stretch row, and from nothing else. It is not made stronger so that the half-width fault gets caught, and that fault's margin is worked out in the section Half-width fault.

The foot length was chosen from three schematic Monte Carlo runs of the whole decision testbench, with all else as in the table above.

| Foot W/L (um) | 8 % runs missed | 2 % runs missed | Worst resolve |
|---|---|---|---|
| 0.42/2 | 0 of 800 | 231 of 800 | 17.8 ns |
| 0.42/4 | 0 of 800 | 110 of 800 | 17.2 ns |
| 0.42/8 | 0 of 800 | 91 of 800 | 18.8 ns |

Halving the foot current from the 0.42/2 um foot halves the misses of the 2 % evaluations at no cost in speed. It also halves the common-mode current that turns a capacitance difference between LEFT and RIGHT into an input, which matters after extraction (see Layout symmetry). A longer foot gains little more and costs area.

The foot and the precharge pair share the buffered clock CLKB, so the foot conducts for the few tens of picoseconds in which the precharge is still releasing. With a foot of 6 to 25 uA this race costs a little supply current and no decision, so no delayed foot clock is added.

## Node capacitance

The capacitance of LEFT, measured as the imaginary part of the admittance at 100 MHz during precharge with the sensor, the wiring and the output loads in place, is 28.2 fF at tt, 28.3 fF at ss and 28.0 fF at ff. The hand sum is 25 fF.

| Part | Estimate (fF) |
|---|---|
| Wiring of the specification | 10 |
| Sensor half drain (junction and overlap of a 10 um wide device) | 6.5 |
| Latch drains (MNL, MPL, MPCL) | 3.5 |
| Gate of MNR, with its source near VDD − Vtn, so in weak inversion | 3 |
| Gate of MPR, off during precharge | 0.5 |
| Output inverter gate | 2 |
| Total | 25.5 |

During evaluation the nfet pair turns on and the gate of the opposite nfet adds up to Cox·W·L·m = 8.4 fF/um² × 4 um² = 34 fF, so the node behaves as roughly 35 to 60 fF while it falls.

## Resolve time

At tt, 27 °C and 1.8 V the estimate is the sum of four parts.

| Part | Estimate |
|---|---|
| Clock buffer delay to CLKB | 0.2 ns |
| Common fall of both nodes from 1.8 V to about 0.6 V at (I_S + I_F/2) = 11.4 uA into 35 fF | 3.7 ns |
| Regeneration from dI·t/C = 42 mV to 0.3 V with τ = C/gm_p = 35 fF / 77 uS | 0.9 ns |
| Losing node back above VDD/2 through its pfet, and the output inverters | 0.7 ns |
| Total | 5.5 ns |

The schematic at the same point resolves in 7.3 ns (`signoff sim signoff/encoder-5v.toml decision --schematic --corner tt --samples 0`), so the estimate is 25 % short. Both nodes fall below VDD/2 before they split, so both outputs go high for a few nanoseconds and the losing one returns low. The resolve time includes that return. The slowest conditions are at 1.62 V and −40 °C, where the schematic Monte Carlo gives its largest resolve times (see the table in the last section), far below the 50 ns limit.

## Supply current

The figure is the mean current from VDD at a 1 MHz clock, less the sensor's drain currents. The charge per cycle is estimated term by term at tt, 27 °C and 1.8 V.

| Term | Basis | Charge (fC) |
|---|---|---|
| Clock buffer | CLKN ≈ 3 fF and CLKB ≈ 17 fF (foot gate 1.68 um², precharge gates 0.25 um², drains), each charged once to 1.8 V | 36 |
| Outputs | both nodes fall below VDD/2, so both outputs charge 12 fF to 1.8 V, plus about 10 fC of crowbar while the inputs pass mid-rail | 53 |
| Winning node | 28 fF × 1.8 V, less the 20 fC that the sensor removes while the node falls | 30 |
| Losing node | recharged from about 0.6 V, 28 fF × 1.2 V | 34 |
| Inversion charge of the conducting pair nfet | Cox·W·L·m·(VDD − Vtn) = 8.4 fF/um² × 4 um² × 1.2 V, returned to VDD at precharge | 40 |
| Foot node | junctions, charged to VDD − Vtn | 5 |
| Crowbar during regeneration | both pfets pull up while the foot sinks 12.8 uA for about 1.5 ns | 19 |
| Total | | 217 |

At 1 MHz the hand figure is 0.22 uA. The power testbench gives 0.241 uA on the schematic at the same point (`signoff sim signoff/encoder-5v.toml power --schematic --corner tt --at temp=27 --at vdd=1.8`), 11 % above the estimate. A factor of 2 in either would show. The limit is 5 uA, so the latch uses about a twentieth of it. The largest figure in the schematic runs is at 125 °C and 1.98 V (see the table in the last section).

## Holding the decision

After the decision the winning node sits at 0 V, and the losing node is held up by its pair pfet, whose gate is the winning node. The losing node's sensor half keeps drawing its branch current for the rest of the 500 ns evaluation phase at 1 MHz. When the winning node falls to 0 V, its own sensor half leaves saturation and pulls charge from the shared sensor gate, which recovers through the 5 uA diode over tens of nanoseconds. The losing branch therefore returns to its full current late in the phase, and the pfet must supply that full current with a drop of less than 10 % of VDD, or the losing output leaves its 10 % band.

The table gives the current of one pair pfet (1/1 um, two units) with its gate at 0 V and a drop of 10 % of VDD, against the current of a sensor half at full drain voltage, both at 1.62 V (`doc/hand/hand_figures.py`).

| Corner | pfet at −40 °C (uA) | pfet at 125 °C (uA) | Sensor half (uA) |
|---|---|---|---|
| tt | 13.6 | 12.0 | 5.06 to 5.09 |
| ss | 12.6 | 11.1 | 5.06 to 5.09 |
| ff | 14.6 | 12.9 | 5.06 to 5.10 |
| sf | 12.0 | 11.1 | 5.06 to 5.10 |
| fs | 15.1 | 12.8 | 5.06 to 5.09 |

The weakest cases are ss and sf at 125 °C, where the pfet supplies 2.2 times the branch current, and at ss, −40 °C it is 2.47 times. The losing node settles where the pfet current equals the branch current, about 60 mV below VDD at ss, −40 °C. The pair pfets keep their first size.

The power testbench checks this on the whole circuit with its figure `held`. On the schematic it gives held = 1 at tt, 27 °C, 1.8 V and at ss, −40 °C, 1.62 V, without mismatch and with mismatch seed 1 (`spice.run_deck` on `benches/sense_latch_power.sp`). After extraction the `latch_hold` row is met at all 20 conditions (Sense latch results).

To see whether a weak pfet can pass the 60 ns decision testbench and still lose its decision later in the phase, `doc/hand/weak_pfet.py` runs both testbenches at ss, −40 °C, 1.62 V with the pair pfets cut to one unit of W/1 um.

| pfet W (um) | correct_8pct | resolve_ns | held |
|---|---|---|---|
| 0.42 | 0 | 60.0 | 0 |
| 0.48 | 0 | 60.0 | 0 |
| 0.54 | 0 | 60.0 | 0 |
| 0.60 | 0 | 59.2 | 1 |
| 0.66 | 1 | 50.5 | 1 |
| 0.72 | 1 | 43.3 | 1 |

In this latch a pfet too weak to hold the node fails the decision testbench first, because the losing node then recovers too slowly to pass VDD/2 within the 60 ns window. No width passes the decision testbench and fails `held` at this condition. The check is kept, because it is the only one that covers the whole phase.

## Layout symmetry

Both nodes fall together at (I_S + I_F/2)/C before they split, so any difference ΔC between the capacitances of LEFT and RIGHT acts as an input current of (ΔC/C)·(I_S + I_F/2). At 11 uA into 35 fF, 1 fF of difference is worth 0.3 uA, or 6 % of the branch current. Unequal coupling from CLK, CLKN and CLKB kicks the two nodes unequally at the clock edge in the same way. The layout must therefore give LEFT and RIGHT equal parasitics to a small fraction of a femtofarad.

The first layout placed each pair as one ABBA row with shared diffusion (LEFT, FOOT, RIGHT, FOOT, LEFT), which gave LEFT twice the nfet drain junction of RIGHT, and routed the clock wires nearer to LEFT. Its extracted netlist passed DRC and LVS but missed the 8 % row in 129 of 800 runs. The offset study (`doc/hand/latch_offset.py`, which sweeps dI in 0.5 % steps without mismatch or noise) found a systematic offset of +4.75 % to +7.25 % of the branch current at the four conditions it runs, against ±0.25 % for the schematic. Removing the clock couplings from that netlist moved the offset to −3.25 %, and equalising the junctions as well moved it to −5.75 %, so no single parasitic was to blame.

The layout is now mirror-symmetric about a vertical axis that maps LEFT onto RIGHT and Q onto QB. Each pair is a cross-quad in two rows (A B over B A), which is common-centroid and maps onto itself with A and B exchanged. The shared devices and the clock wires sit on the axis, and LEFT and RIGHT trade tracks once, on the axis, where they cross. In the extraction, every coupling of LEFT and of RIGHT to another net agrees within 0.02 fF, and the offset study gives +0.25 % at all four conditions, the same as the schematic within its step. The symmetry costs area, because six matched rows are needed, so the cell is 245 um² against the 150 um² stretch row.

## Half-width fault

The planned fault latch_nfet_half_width halves the width of MNL (0.5/2 um per unit), which opposes a positive dI. The first estimate said that the wider MNR then carries a third of the foot current more than MNL, 4 to 8 uA against a dI of 0.4 uA, so the fault would fail by a factor of about 20. The schematic shows otherwise. With MNL at half width and no mismatch, the decision testbench decides correctly at +8 % and −8 % at all five corners at 27 °C and 1.8 V, and also at ss, −40 °C, 1.62 V and ff, −40 °C, 1.98 V.

The first estimate treated the pair as if it split a steady foot current while the decision was made. In simulation both nodes fall together to about 0.6 V before they split, and the pair carries its largest current (2 to 7 uA per device) only for the first one or two nanoseconds after the clock edge. The latch weighs each charge that a node loses by the regeneration still ahead of it, so what counts is the charge that the missing half of MNL would have moved in that time, in three parts:

| Term | Effect of the missing half of MNL | Sign |
|---|---|---|
| current | LEFT loses half of MNL's drain current, so RIGHT falls faster | favours RIGHT |
| turn-on | as FOOT falls and the pair inverts, the full MNR draws its inversion charge (1.9 to 3.7 fC) from LEFT, while RIGHT gives only half as much to MNL | favours LEFT |
| fall | while both nodes fall, the pair's gate charge is given back, and RIGHT, which carries only half of MNL's gate capacitance, is about 10 fF lighter and falls faster, as in Layout symmetry | favours RIGHT |

Each term is the charge weighted by w(t) = (C₀/C(t))·exp(−∫(gm_n + gm_p − gds_n)/C dt) from the clock edge, divided by the window ∫w dt, which turns it into an equal input current. The drain current, gate charge, gm and gds of the pair devices come from one transient of the unfaulted schematic with no input, and C(t) is the node capacitance during precharge plus the change of the pair's own gate capacitance. The turn-on term nearly cancels the current term, and the fall term is what is left. Note that the schematic's FOOT node has almost no capacitance of its own, so the foot's channel charge lifts it to 2.7 to 4.6 V for about 0.1 ns at the clock edge, which the study script prints. With the extracted wiring the peak is 2.24 V at ff, 125 °C and 1.98 V (one transient of the extracted netlist from the sign-off run on commit 4757ec0), so the pair sees no overstress in the layout. `doc/hand/half_width_fault.py` computes the model and runs the offset sweep on the fault netlist in 0.25 % steps, without mismatch or noise. Offsets are in % of the 5 uA branch current, and a positive offset favours RIGHT.

| Condition | Window | Current | Turn-on | Fall | Model offset | Simulated offset | Model margin at 8 % | Simulated margin at 8 % |
|---|---|---|---|---|---|---|---|---|
| tt, −40 °C, 1.98 V | 1.14 ns | +22.5 | −25.3 | +10.4 | +7.5 | +4.6 | +0.5 | +3.4 |
| tt, 27 °C, 1.80 V | 1.78 ns | +11.5 | −13.4 | +8.4 | +6.5 | +4.9 | +1.5 | +3.1 |
| ss, −40 °C, 1.62 V | 2.46 ns | +5.8 | −7.2 | +8.7 | +7.4 | +5.9 | +0.6 | +2.1 |
| ff, 125 °C, 1.98 V | 1.68 ns | +14.2 | −17.4 | +7.8 | +4.6 | +3.1 | +3.4 | +4.9 |

The model explains why the fault survives, and it gives the sign of the margin at all four conditions. It overestimates the fault's offset by 26 % to 62 %, so it understates the margin by a factor of 1.5 to 6, and this miss is listed as `siksize:prediction:latch_nfet_half_width` in `signoff/pending`. Two further offset sweeps, made on scratch copies of the netlist outside the repository, kept only the current part or only the gate-charge part of the fault (with a half-width helper device that carries the other part), and they show why. The gate-charge terms agree with their run within 12 % to 28 %, but the current term is between 8 % and 210 % too high, and the two parts do not add up to the whole fault in simulation, so no linear sum of these terms can do much better.

The fault's predicted margin is therefore the simulated one, 2.1 % of the branch current (0.11 uA) at ss, −40 °C and 1.62 V, where the fault's offset is +5.9 %. Against the spread of the latch's offset with mismatch, about σ = 0.066 uA (1.3 %) from the schematic Monte Carlo, this margin is 1.6σ. With the fault in place, about 5 % of the samples at that condition are therefore expected to fail the 8 % row, about 2 of 40, so the 40-sample Monte Carlo of the fault entry should catch the fault at the slow, cold, low-supply condition and leave it alive at most others. The model's own margin, 0.5 % at tt, −40 °C and 1.98 V, would predict failures in about a third of the samples there.

The foot is not changed for the fault. In the first-cut mismatch runs that the siksize architecture reports (section Sense latch), a stronger 0.42/1 um foot caught the fault in all 40 samples at ff, −40 °C and 1.98 V, but decided only 37 of 40 samples correctly at +2 % there. The committed foot keeps the accuracy.

### After extraction

The fault entry `latch_nfet_half_width` in `signoff/encoder-5v.toml` patches the device list so that MNL is drawn at half width in both the schematic and the layout, rebuilds only the sense latch, extracts it and runs the 8 % row with its 40 samples at all 20 conditions. The fault is caught, but not where the schematic study expected. In the sign-off run on commit acb970b, 383 of the 800 runs failed, every one of them in the +8 % evaluation that MNL opposes.

| Conditions | Runs failed |
|---|---|
| every corner at −40 °C and 1.98 V | 40 of 40 |
| every corner at 125 °C and 1.98 V | 36 or 37 of 40 |
| fs, −40 °C, 1.62 V | 2 of 40 |
| every other condition at 1.62 V, ss at −40 °C included | 0 of 40 |

To find the cause, `python doc/hand/half_width_fault.py --extracted FAULT LATCH` sweeps the offset of six netlists in 0.25 % steps, without mismatch or noise. FAULT and LATCH are the extracted netlists that the same sign-off run simulated, `cells.spice` in any run folder under `build/signoff/encoder-5v/faults/latch_nfet_half_width/run/spec/decision/` and under `build/signoff/encoder-5v/spec/decision/`. The other columns are built from them. The junction column leaves out every drain and source area and perimeter, and the two wiring columns add the extracted fault's wiring capacitors to the schematic fault netlist, with and without the 3.9 fF between LEFT and RIGHT.

| Condition | Schematic fault | Extracted fault | Extracted, no junctions | Schematic with wiring | Wiring without LEFT–RIGHT | Extracted latch |
|---|---|---|---|---|---|---|
| tt, −40 °C, 1.62 V | +4.9 | +5.4 | +6.4 | +6.4 | +4.9 | +0.1 |
| tt, −40 °C, 1.98 V | +4.6 | +12.9 | +13.9 | +14.1 | +10.4 | +0.4 |
| tt, 125 °C, 1.62 V | +3.9 | +4.9 | +5.4 | +5.4 | +4.9 | +0.1 |
| tt, 125 °C, 1.98 V | +4.4 | +9.6 | +10.1 | +10.1 | +8.4 | +0.1 |
| ss, −40 °C, 1.62 V | +5.9 | +5.6 | +6.6 | +6.6 | +5.6 | +0.1 |
| ff, 125 °C, 1.98 V | +3.1 | +9.9 | +10.4 | +10.4 | +8.1 | +0.1 |

The wiring capacitance, about 12.5 fF from each latch node to the other nets and equal on both, with 3.9 fF between the two, is what raises the fault's offset above 8 % at 1.98 V. Added to the schematic fault, it gives the extracted figure within 1.3 %, and the junctions, which the schematic leaves out, lower the offset by 0.5 % to 1 % instead of raising it. The coupling between LEFT and RIGHT accounts for 30 % to 40 % of the rise at 1.98 V. In the terms of the model above, the turn-on term is a fixed charge, whose equivalent current shrinks as the extra capacitance lengthens the window, while the current term is a current and stays. The cancellation that let the fault survive on the schematic is therefore lost, most of all at 1.98 V, where the current term is largest. The model itself was not rerun with the wiring. At 1.62 V the extracted fault's offset stays at 4.9 % to 5.6 %, and the margin at ss, −40 °C and 1.62 V is 2.4 % against the 2.1 % predicted, which with σ = 1.3 % leaves nearly every sample correct, as the sign-off run shows.

The schematic study chose the right evaluation and gave the margin at 1.62 V, but it missed the failures at 1.98 V, because it had no wiring. This miss is listed as `siksize:prediction:latch_nfet_half_width` in `signoff/pending`. A prediction of a fault's margin in this latch must be made on a netlist with the expected wiring capacitance.

## Schematic results

The whole Monte Carlo on the schematic (`signoff sim signoff/encoder-5v.toml decision power --schematic`, 40 samples at each of the 20 conditions) gave these worst figures.

| Row | Limit | Schematic worst | Where |
|---|---|---|---|
| latch_decision_8pct | at least 1 | 1 in all 800 runs | |
| latch_resolve | at most 50 ns | 17.2 ns | sf, −40 °C, 1.62 V, sample 18 |
| latch_supply | at most 5 uA | 1.20 uA | ff, 125 °C, 1.98 V |
| latch_decision_2pct (stretch) | at least 1 | 0 in 110 of 800 runs | first at tt, −40 °C, 1.62 V, sample 2 |

The figures after extraction are the ones that `signoff run` reports, and the sense latch results list them.

## The 2 % stretch row

The 2 % row asks for an offset four times smaller than the 8 % row. Three schematic attempts beyond the committed sizing, each the whole 800-run decision Monte Carlo with the same testbench, lowered the foot current further and enlarged the pfet pair.

| Attempt | Foot W/L (um) | pfet pair W/L per unit (um) | 2 % runs missed | Worst resolve | Note |
|---|---|---|---|---|---|
| first cut | 0.42/2 | 1/1 | 231 of 800 | 17.8 ns | |
| committed | 0.42/4 | 1/1 | 110 of 800 | 17.2 ns | |
| 1 | 0.42/8 | 1/1 | 91 of 800 | 18.8 ns | |
| 2 | 0.42/8 | 2/2 | 41 of 800 | 27.2 ns | larger cell, misses concentrate at 1.98 V and −40 °C |
| 3 | 0.42/20 | 2/2 | 1 of 40 at several conditions | up to 30 ns | every ss run stopped with "Timestep too small" about 7 ns after the clock edge |

The misses follow the foot current, as the offset bound says, and the pfet pair's area. Attempt 3 shows that a very weak foot leaves the nodes drifting near the nfet threshold, where ngspice failed to converge at ss in all 160 runs. A void run fails sign-off, so such a design can't be signed off as it stands. Meeting the 2 % row needs about four times less offset than the committed sizing has, which means a pfet pair of roughly 10 um² per device and a foot near the point where the decision hangs. The committed sizing keeps the most margin on the binding rows, and the 2 % row stays open in `signoff/pending` with its best figure. After extraction the committed design misses it in only 14 of 800 runs, because the symmetric wiring capacitance slows the common fall (Sense latch results). The attempts were run on copies of the netlist outside the repository, so this table is their record.

## Hand equations

`siksize.size.equations.latch` predicts the figures of the sense latch at one condition from the gm/ID tables alone. Every figure is finite at the 20 conditions of the specification and at tt, 27 °C, 1.8 V. The tables are drawn at VSB = 0 and 5 um wide, so three corrections are applied to each device:

- a body effect on the pair nfets, fitted to op runs (γ = 0.43 V^½, 2φF = 0.7 V),
- an effective width loss of 0.065 um on every nfet_01v8, which matches a 0.42/4 um device within 1 % at tt, 27 °C,
- a threshold shift for the drawn width and length, because the kit bins its models in W and L.

The threshold shifts come from `python doc/hand/threshold_by_width.py`, which runs op on a grid of widths (0.42 to 5 um) and lengths (0.15 to 20 um) at tt. In the grid the shift is interpolated in 1/W and log L. A device wider than 5 um is taken at the table's own threshold, and a size outside the grid is refused. Two sets are stored, because the bins differ in DIBL and subthreshold slope as well as in threshold.

| Set | Bias | Used for | pfet 1/1 | pfet 0.84/0.15 | nfet 0.42/0.15 | nfet 1/2 |
|---|---|---|---|---|---|---|
| `THRESHOLD_SHIFT_MV` | \|VGS\| = \|VDS\| = 0.9 V, 27 °C | every current, gm/ID and capacitance | −62 mV | −70 mV | +67 mV | +28 mV |
| `OFF_SHIFT_MV` | VGS = 0, \|VDS\| = 1.8 V, 125 °C | off currents | −2 mV | −56 mV | +83 mV | +11 mV |

Both sets are taken at tt. The kit's corner shifts also differ between bins, so the error grows away from tt. On a scratch deck outside the repository, the 0.84/0.15 um pfet's shift at 0.9 V was −45 mV at ff, 125 °C and −81 mV at ss, 125 °C.

| Key | Prediction |
|---|---|
| `offset_sigma_pct` | root sum of the sensor halves, the pair nfets, the pair pfets and the precharge pfets |
| `noise_sigma_pct` | the branch noise of both branches, at the density of `designs/encoder-5v/noise.sp`, averaged over the common fall and the regeneration |
| `sigma_pct` | root sum of the two |
| `margin_8pct_sigma`, `margin_2pct_sigma` | the input over `sigma_pct` |
| `correct_8pct`, `correct_2pct` | 1 when the margin exceeds 2.43, the expected largest magnitude of 40 standard normal draws |
| `resolve_ns` | clock buffer, common fall to the lower of Vtn and VDD − \|Vtp\| with the foot current falling as the nodes drop, regeneration at C/(gm_n + gm_p) from the charged input to VDD/2, the losing node's return and the output inverter |
| `supply_ua` | the charge terms of the section Supply current, the crowbar below and the off currents, at 1 MHz |
| `crowbar_ua` | the output inverters and the pairs conducting while the nodes fall to their hover level and regenerate from it |
| `hover_v`, `hover_ns` | the hover level and the time that the power bench's noise needs to regenerate from it |
| `hold_ua`, `hold_ratio`, `held` | the pair pfet with its gate at 0 V and 10 % of VDD across it, over the 5.06 uA sensor half |
| `foot_ua` | the foot current with both nodes at VDD |

`siksize.size.equations.area` multiplies the summed gate areas W·L·m by each cell's overhead factor. The factors are 16.70 for the sense latch and 15.80 for the level shifter, measured as the bounding box of `build/encoder-5v/gds/CELL.gds` from `siksize draw encoder-5v` (245.32 and 74.56 um²) over the gate areas of the committed sizing.

### Supply current over the conditions

The first equations, run by `siksize size cfg/encoder-5v.toml --check --workers 6` on commit c496e1f, predicted 0.31 to 0.33 uA at every −40 °C, 1.62 V condition against 0.135 to 0.166 uA simulated, and 0.18 to 0.51 uA at 125 °C against 0.21 to 1.20 uA. `python doc/hand/latch_supply_parts.py --all` splits the simulated figure. It runs the power bench on a copy of the schematic netlist with a 0 V source in every source and body lead at a supply, and takes the static level of each lead over the last 0.1 us of each phase. The rest of the charge is drawn at the clock edges. The figures below are from the working tree of 2026-12-21 and are in fC per 1 us cycle where not in uA.

| Condition | Supply (uA) | Static, precharge (uA) | Static, evaluation (uA) | At the edges (fC) | Output pfets at the edges (fC) | Foot at the edges (fC) |
|---|---|---|---|---|---|---|
| tt, −40 °C, 1.62 V | 0.148 | 0.004 | 0.000 | 146 | 37 | 88 |
| tt, −40 °C, 1.98 V | 0.272 | 0.004 | 0.000 | 271 | 84 | 152 |
| tt, 125 °C, 1.98 V | 0.653 | 0.102 | 0.080 | 562 | 350 | 164 |
| ss, 125 °C, 1.98 V | 0.443 | 0.028 | 0.022 | 418 | 225 | 152 |
| ff, −40 °C, 1.98 V | 0.350 | 0.004 | 0.000 | 348 | 141 | 162 |
| ff, 125 °C, 1.62 V | 0.597 | 0.287 | 0.246 | 331 | 174 | 120 |
| ff, 125 °C, 1.98 V | 1.203 | 0.507 | 0.397 | 752 | 514 | 175 |
| sf, 125 °C, 1.98 V | 0.665 | 0.032 | 0.025 | 636 | 418 | 166 |
| fs, 125 °C, 1.98 V | 0.796 | 0.330 | 0.266 | 498 | 287 | 161 |

Two terms were missing or wrong, and a third was overstated.

The output inverters conduct from VDD to VSS while both latch nodes pass their switching level. The nodes do not fall to the pair threshold together, as the first equations assumed. They fall towards a hover level, where the two pair pfets feed the branch current and half the foot current, and they sit there until the branch noise has regenerated into a decision. In the probed run at ff, 125 °C, 1.98 V both nodes stay between 0.85 and 0.94 V from 4 to 6 ns after the clock edge, and each output inverter carries more than 13 uA from 2 to 8 ns after it, with peaks of 37 and 45 uA. The two output pfets draw 514 fC per cycle at that edge, of which the two 10 fF loads take under 50 fC. At tt, −40 °C, 1.62 V the nodes hover at 0.31 to 0.37 V, below the output nfets' threshold, and the output pfets draw little more than the load charge. The first equations had no term for this crowbar.

The pair crowbar was taken as the foot current with both nodes at VDD (13 to 15 uA at −40 °C, 1.62 V) for the whole regeneration time, which at −40 °C and 1.62 V is 11 to 13 ns. That term was 160 to 180 fC at every −40 °C, 1.62 V condition, about the whole simulated figure. In the probed run at tt, −40 °C, 1.62 V the foot carries almost nothing while the nodes hover, because the hover level is below the pair nfets' threshold. The equations now give the foot 1.5 to 4.3 uA at the hover level over a hover of about 1.9 ns at 1.62 V and −40 °C. That is too much current for too short a time, but the product stays below 10 fC.

The leakage at 125 °C comes almost entirely from the 0.84/0.15 um pfets, which leak more per um than the 5 um table. `python doc/hand/latch_off_currents.py` compares one off device of each group at its drawn size with the table scaled to its width and with the equations' off current.

| Corner | 0.84/0.15 um pfet, simulated (nA) | Table scaled to W (nA) | Equations (nA) |
|---|---|---|---|
| tt | 27.6 | 14.0 | 27.8 |
| ss | 6.41 | 1.96 | 4.81 |
| ff | 145 | 114 | 223 |
| sf | 7.44 | 5.22 | 11.1 |
| fs | 93.1 | 34.3 | 66.7 |

The figures are at 125 °C and 1.98 V. The 0.42/0.15 um precharge pfets (two units) leak less than the table, 30.9 against 114 nA at ff. During the precharge each output pfet has its gate about 18 mV below VDD, because the precharge pfet carries the sensor current, and leaks 0.18 uA at ff, 125 °C, 1.98 V.

The equations now find the hover level from the pair pfets and the foot current, take the regeneration from the power bench's branch noise (both branches' 5 ns draws charged over the common fall, 25 nA each when these equations were written and the density of the noise include since the noise study) at C/(gm_n + gm_p) of the hover level, and add the output inverters' current along the fall and at the hover level. The pair crowbar uses the foot current at the hover level, and the precharge pfet that is off during the evaluation is added to the off currents. `python doc/hand/latch_predictions.py` prints the comparison, with the simulated figures read from `designs/encoder-5v/predictions.csv` of commit c496e1f.

| Condition | Predicted (uA) | Simulated (uA) | Difference |
|---|---|---|---|
| tt, −40 °C, 1.62 V | 0.156 | 0.148 | +6 % |
| tt, −40 °C, 1.98 V | 0.242 | 0.272 | −11 % |
| tt, 125 °C, 1.62 V | 0.246 | 0.307 | −20 % |
| tt, 125 °C, 1.98 V | 0.524 | 0.653 | −20 % |
| ss, −40 °C, 1.62 V | 0.153 | 0.135 | +14 % |
| ss, −40 °C, 1.98 V | 0.222 | 0.223 | −0 % |
| ss, 125 °C, 1.62 V | 0.190 | 0.209 | −9 % |
| ss, 125 °C, 1.98 V | 0.377 | 0.443 | −15 % |
| ff, −40 °C, 1.62 V | 0.166 | 0.166 | −0 % |
| ff, −40 °C, 1.98 V | 0.296 | 0.350 | −15 % |
| ff, 125 °C, 1.62 V | 0.533 | 0.597 | −11 % |
| ff, 125 °C, 1.98 V | 1.191 | 1.203 | −1 % |
| sf, −40 °C, 1.62 V | 0.157 | 0.145 | +8 % |
| sf, −40 °C, 1.98 V | 0.235 | 0.292 | −19 % |
| sf, 125 °C, 1.62 V | 0.214 | 0.299 | −28 % |
| sf, 125 °C, 1.98 V | 0.468 | 0.665 | −30 % |
| fs, −40 °C, 1.62 V | 0.157 | 0.147 | +7 % |
| fs, −40 °C, 1.98 V | 0.249 | 0.255 | −2 % |
| fs, 125 °C, 1.62 V | 0.317 | 0.422 | −25 % |
| fs, 125 °C, 1.98 V | 0.639 | 0.796 | −20 % |

The worst predicted figure is 1.19 uA at ff, 125 °C, 1.98 V, where the simulation gives 1.20 uA. Three conditions at 125 °C still miss by more than 20 %. At sf the crowbar is short: the simulation draws 418 fC in the output pfets at 1.98 V and the equations give 232 fC of crowbar. The crowbar current rises steeply with the hover level, so a small error in the level, or a hover longer than the one regeneration from noise that the equations count, leaves this term short. At fs, 125 °C, 1.62 V the 0.84/0.15 um pfet leaks 59.7 nA against 42.4 nA from the off-state shift, because that shift was taken at tt. At ff, 125 °C, 1.98 V the same shift overstates its leakage (223 nA against 145 nA), and the short crowbar there offsets it.

### Offset over the conditions

The first equations predicted 0.61 to 1.21 % against 0.92 to 2.00 % from the 40 bisected offsets at each of the 20 conditions. `python doc/hand/latch_offset_shares.py` bisects, without mismatch, the offset of the schematic netlist and of two copies with 10 mV in series with the gate of MNL or of MPL, at all 20 conditions (the working tree of 2026-12-21). It divides each sensitivity by the transconductance that the equations give, and it adds the sensitivities in quadrature with the kit's σΔVth, the sensor term and the precharge term, to give the σ that exact shares would predict.

| Condition | MNL (% per 10 mV) | MPL (% per 10 mV) | nfet share | pfet share | σ from these (%) | Monte Carlo σ (%) |
|---|---|---|---|---|---|---|
| tt, −40 °C, 1.62 V | +1.39 | −1.04 | 0.102 | 0.125 | 1.095 | 1.212 |
| tt, −40 °C, 1.98 V | +3.09 | −0.63 | 0.176 | 0.075 | 1.455 | 1.767 |
| tt, 125 °C, 1.62 V | +0.62 | −1.05 | 0.089 | 0.174 | 0.952 | 0.964 |
| tt, 125 °C, 1.98 V | +1.56 | −0.63 | 0.176 | 0.103 | 0.886 | 1.003 |
| ss, −40 °C, 1.62 V | +1.04 | −1.15 | 0.078 | 0.141 | 1.103 | 1.249 |
| ss, −40 °C, 1.98 V | +2.58 | −0.63 | 0.152 | 0.077 | 1.261 | 1.539 |
| ss, 125 °C, 1.62 V | +0.37 | −1.11 | 0.055 | 0.185 | 0.973 | 1.020 |
| ss, 125 °C, 1.98 V | +1.33 | −0.62 | 0.153 | 0.104 | 0.813 | 0.916 |
| ff, −40 °C, 1.62 V | +1.78 | −0.96 | 0.129 | 0.113 | 1.147 | 1.273 |
| ff, −40 °C, 1.98 V | +3.59 | −0.59 | 0.200 | 0.069 | 1.644 | 1.996 |
| ff, 125 °C, 1.62 V | +0.90 | −0.94 | 0.124 | 0.152 | 0.907 | 0.968 |
| ff, 125 °C, 1.98 V | +1.88 | −0.59 | 0.205 | 0.095 | 0.974 | 1.126 |
| sf, −40 °C, 1.62 V | +1.43 | −1.27 | 0.102 | 0.154 | 1.260 | 1.398 |
| sf, −40 °C, 1.98 V | +3.16 | −0.62 | 0.178 | 0.075 | 1.485 | 1.852 |
| sf, 125 °C, 1.62 V | +0.76 | −1.04 | 0.105 | 0.171 | 0.955 | 1.008 |
| sf, 125 °C, 1.98 V | +1.72 | −0.55 | 0.188 | 0.090 | 0.903 | 1.057 |
| fs, −40 °C, 1.62 V | +1.25 | −0.98 | 0.095 | 0.118 | 1.024 | 1.104 |
| fs, −40 °C, 1.98 V | +3.05 | −0.51 | 0.181 | 0.061 | 1.407 | 1.686 |
| fs, 125 °C, 1.62 V | +0.47 | −1.09 | 0.069 | 0.180 | 0.965 | 0.990 |
| fs, 125 °C, 1.98 V | +1.48 | −0.66 | 0.170 | 0.109 | 0.881 | 1.008 |

The pair nfets weigh most at 1.98 V and −40 °C, where the foot is strongest (18 to 25 uA with both nodes at VDD, section Foot current). Their sensitivity is then 2.6 to 3.6 % per 10 mV, against 0.4 to 0.9 % at 125 °C and 1.62 V. The equations' gm_n follows the foot current, but the share of it that acts also doubles from 1.62 V to 1.98 V (0.06 to 0.13 against 0.15 to 0.21). The pfet share moves the other way (0.11 to 0.19 at 1.62 V, 0.06 to 0.11 at 1.98 V). At 1.62 V the equations place the hover level at 0.26 to 0.56 V, where the pair nfets barely conduct and the pfets alone hold the balance. At 1.98 V it is 0.61 to 0.89 V, and the nfets conduct through the whole regeneration. A share fixed at one supply therefore misses at the other, and the root sum of the two only partly cancels the error. Even with the measured shares, the predicted σ stays 1 to 20 % below the Monte Carlo σ, most at 1.98 V, so part of the spread comes from devices or effects that no share covers. Note that a σ from 40 samples has a standard error of about 11 %.

No physical form of the shares was found that follows both trends, so the shares remain constants measured at tt, 27 °C, 1.8 V (8.4 uS and 3.3 uS per volt, 1.68 % and −0.66 % per 10 mV). With the drawn thresholds, the equations' gm_n and gm_p at that point are 56.8 uS and 36.0 uS, so the shares are now 0.148 and 0.092. The precharge pfets' mismatch is added with its sensitivity measured at the same point (−0.12 % per 20 mV), which gives 0.20 % at the committed sizing. The predicted σ is now 0.68 to 1.35 % against 0.92 to 2.00 %, between −1 % and −33 %, with the largest miss at ss, 125 °C, 1.62 V (0.681 % against 1.020 %) and ff, −40 °C, 1.98 V (1.347 % against 1.996 %).

### Checks at one point

The tests compare each figure at one point (`.venv/bin/pytest -s tests/test_equations_latch.py`, the working tree of 2026-12-21).

| Figure | Condition | Predicted | Simulated or hand figure |
|---|---|---|---|
| Offset σ | tt, 27 °C, 1.8 V | 0.95 % | 1.10 % (40 bisected samples) |
| Resolve time | tt, 27 °C, 1.8 V | 6.77 ns | 7.30 ns (decision bench, no mismatch) |
| Supply current | tt, 27 °C, 1.8 V | 0.215 uA | 0.241 uA (power bench, no mismatch) |
| Supply current | ff, 125 °C, 1.98 V | 1.191 uA | 1.203 uA (power bench, no mismatch) |
| Hold current | ss, −40 °C, 1.62 V | 13.1 uA | 12.6 uA (op run) |
| Off current of a clock pfet | ss, 125 °C, 1.98 V | 4.81 nA | 6.41 nA (op run) |
| Foot current | tt, 27 °C, 1.8 V | 13.9 uA | 12.8 uA (section Foot current) |
| Area | committed sizing | 245.3 um² | 245.3 um² (GDS bounding box) |
| Area | pair pfets at 2/1 um | 312.1 um² | 267.2 um² (drawn by the test) |

The area test draws the cell with the pair pfets at 2/1 um per unit. The prediction is 17 % above the drawn box, within the 20 % that the test allows. A foot of 0.42/8 um, drawn once with the same drawer outside the tests, leaves the box unchanged at 245.3 um², and the equation gives 273.3 um² (+11 %). The overhead factor scales the whole box with the gate area, while the cell grows only where a device outgrows its row.

The largest predicted resolve time is 17.0 ns at ss, −40 °C, 1.62 V, against 17.2 ns for the worst schematic Monte Carlo sample (section Schematic results).

The equations leave out the output inverters' mismatch, the body effect on the pair nfets' mismatch, and any dependence of the pair shares on the condition. The noise figure assumes that the latch weighs the noise evenly over the window, and it was not compared with a separate simulation.
