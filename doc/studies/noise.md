# Noise study

The decision bench adds two noise currents to each branch of the sensor: a white Gaussian current held for one step, and a Gaussian draw per clock cycle that stands for the sensor's flicker noise. Both sizes come from `.noise` on the sensor model at its bias, and a static bench checks the noise that ngspice realises against them. This study gives the sizes, the static check, the effect of the new noise on the decisions, and a repeat of one corner with `trnoise`.

## Sizes from `.noise`

`siksize noise encoder-5v` runs `benches/sensor_noise.sp` at each of the 20 conditions of the decision rows, without mismatch. The deck holds LEFT and RIGHT at VDD, the precharge level, and takes the noise of the differential drain current I(VML) − I(VMR). The bias diode's noise reaches both halves alike and cancels in the difference, so half of the differential density is the noise of one branch that the latch sees.

| Figure | Definition |
|---|---|
| White density S | half the differential density at 1/(2T), one-sided |
| Flatness | the density a decade below 1/(2T) must equal S within 2 % |
| Flicker variance | the 1/f generators of both halves integrated from 1 Hz to 1/(2T), halved |

T is the latch's integration time, the shortest decision window of the hand equations (common fall plus regeneration), 5.2 ns at ff, −40 °C, 1.98 V. The read-out band therefore ends at 96 MHz. The flicker integral is taken from ngspice's totals of the 1/f generators, because the band's total noise is 300 to 700 times its flicker part and the difference of two large numbers was not reliable.

The run below wrote `designs/encoder-5v/noise.sp` and `designs/encoder-5v/noise.csv` (`siksize noise encoder-5v --workers 3`, 20 runs in 2.9 s).

| Condition | White density (A²/Hz) | Flicker variance (A²) |
|---|---|---|
| ss, tt, ff, sf, fs at −40 °C | 1.081e-24 to 1.096e-24 | 3.495e-19 to 3.601e-19 |
| ss, tt, ff, sf, fs at 125 °C | 1.401e-24 to 1.421e-24 | 2.132e-19 to 2.180e-19 |

The corner and VDD move the white density by less than 1.5 % and the flicker variance by up to 3 %, while the temperature moves them by +30 % and −40 %. A deck can't tell which corner it runs at, so the include holds the largest of each figure:

| Parameter | Value | Where |
|---|---|---|
| `noise_step` | 1 ns | T/5 |
| `inoise_density` | 1.421e-24 A²/Hz | ff, 125 °C, 1.98 V |
| `inoise_sigma` | 26.65 nA | √(S / 2·step) |
| `iflicker_sigma` | 0.600 nA | sf, −40 °C, 1.98 V |

The white density is 3.8 times the first estimate of 3.74e-25 A²/Hz, which took 4kT·γ·gm with γ = 2/3. At tt, 27 °C and 1.8 V, `.noise` gives 1.208e-24 A²/Hz against a hand figure of 3.76e-25 A²/Hz (gm = 34.0 uS from the gm/ID tables), a ratio of 3.2. The tables' own channel noise of the same half, 1.187e-24 A²/Hz, agrees with `.noise` within 2 %, so the gap lies in the kit's noise model and not in the deck. The test of the hand figure stays in as the listed miss `siksize:miss:white_noise_hand_figure`. The flicker term is small. Its sigma is 0.6 nA, against 16.5 nA of white noise on the difference averaged over T.

## Step

For a window T much longer than the step h, the variance of the white current averaged over T is S/(2T) whatever the step, so the decisions can't judge the step (design review, row R22). A held step integrates to a charge variance of S·T/2·(1 − h/3T) over a window of random phase. The step of 1 ns is a fifth of the shortest window, which loses 6.4 % of the charge variance there and 2 % at the 16.5 ns window of ss, −40 °C, 1.62 V. Each step boundary is a breakpoint, so a shorter step costs time points. On the extracted latch at ss, −40 °C, 1.62 V one transient took 949 time points with a 0.3 ns step, 401 with 1 ns and 226 without noise (Bench run cost, section Decision run).

## Static check

`siksize noise encoder-5v --check` runs `benches/sensor_noise_static.sp`, the sensor at its bias with the decision bench's four noise sources, each behind a 0 V probe, for 12 us. It runs once with the chosen step and once with half of it at the same density, and measures what ngspice realised:

- the white density, 2·σ²·h from the realised draws,
- the variance of the per-cycle draws (the static bench draws them every 2 ns, so that 6,000 draws fit into the run),
- the variance of the white charge over back-to-back windows of T, against S·T/2.

Each band is 4 standard errors of its estimate wide, √(2/N) for N draws or windows, and the charge bands reach lower by h/3T. With at least 1,000 draws or windows the widest band runs from 0.818 to 1.118, so a factor of 2 in power fails every figure. Before it runs, the check reads the decision bench's source lines and fails when their type, delay or sigma differ from the static bench's.

The two-core CI run of commit 019cfed ran `siksize noise encoder-5v --check` on the committed include and printed these ratios:

| Figure | Step | LEFT | RIGHT | Band |
|---|---|---|---|---|
| white density / S | 1 ns | 1.000 | 0.996 | 0.948 to 1.052 |
| per-cycle variance / iflicker_sigma² | | 0.987 | 1.024 | 0.927 to 1.073 |
| charge variance / (S·T/2) | 1 ns | 0.936 | 0.920 | 0.818 to 1.118 |
| white density / S | 0.5 ns | 1.004 | 1.006 | 0.963 to 1.037 |
| charge variance / (S·T/2) | 0.5 ns | 0.948 | 0.977 | 0.850 to 1.118 |

The two ngspice runs took 7.1 s of CPU there. The charge variance at 1 ns sits near the expected 0.936, and at half the step it moves toward 1 by about the 3 % that h/3T predicts. With the white sigma raised by √2 in both decks, all eight white and charge figures fail at 1.84 to 2.01 (`test_doubled_density_fails`).

The static check is a project check and not a signed-off row. It judges the bench's stimulus as ngspice realises it, which does not depend on the corner, the sample or the layout, and the locked specification has no row for it. `make check` runs it before sign-off, so a failing check stops CI like a missed row.

## What the check found in the earlier decks

The committed decision bench of commit 6c520c8 had two faults in its noise sources, both found while this check was built.

- `trrandom` type 1 draws uniformly between ±PARAM1, so the sources realised a third of the intended power. Type 2 is the Gaussian.
- A `trrandom` current source draws only at a time point on one of its step boundaries. Its delay of 37 ns left every boundary off the time grid except, by rounding, the one at the clock edge at 40 ns. Each branch therefore drew once at the clock edge and held that value, and all four evaluations drew the same value, because each `reset` restarts the random sequence.

So every sign-off before this change judged the latch with one static current of up to ±25 nA on each branch, uniform, and no noise during the evaluation. The power bench's 5 ns source had no delay and drew at every step.

## Effect on the decisions

The deck change and the noise change were made apart and compared on the same 40 samples at four conditions, on the latch extracted with wire resistance (a Magic extraction of the committed layout by `signoff extract` with `parasitics = "rc"`), with `python doc/hand/decision_deck_compare.py`. Stage A, `tests/cases/sense_latch_decision_stage_a.sp`, is the restructured deck with the old noise: one draw per branch at the clock edge, held, and a source `VMARK` that sets the one breakpoint that the old sources set 0.3 ns after the edge, so that the time steps stay the old ones. It printed exactly the old deck's figures in all 160 runs. The committed deck then adds the new noise and `alter` in place of `reset`.

| Condition | Worst resolve, stage A | Worst resolve, committed | Median move | 2 % misses, stage A | 2 % misses, committed |
|---|---|---|---|---|---|
| ss, −40 °C, 1.62 V | 20.44 ns | 20.40 ns | −0.5 % | 0 | 1 |
| ff, −40 °C, 1.98 V | 7.30 ns | 7.40 ns | −0.5 % | 6 | 5 |
| sf, −40 °C, 1.98 V | 7.95 ns | 7.85 ns | +2.4 % | 3 | 3 |
| fs, 125 °C, 1.62 V | 14.29 ns | 14.15 ns | −0.2 % | 0 | 0 |

No 8 % decision changed. Single resolve times at 1.98 V moved by up to 43 %, because the losing output of some samples peaks close to VDD/2 before it falls back. Where the peak crosses VDD/2, the resolve time runs to its return about 2 ns later, so a small change of the noise moves such a sample between two values. The worst value of each condition moved by 1.4 % or less.

## `trnoise` repeat run

`python doc/hand/trnoise_repeat.py` ran the committed deck and a copy whose white sources are `trnoise(inoise_sigma noise_step 0 0)`, each twice, on the same 40 samples at two conditions of the extracted latch. `trnoise` interpolates linearly between its points, which keeps the low-frequency density 2·σ²·h of the held source within 0.13 % at 1/(2·25 ns).

| Condition | Deck | Repeat | 8 % correct | 2 % correct | Median resolve_2pct_ns |
|---|---|---|---|---|---|
| sf, −40 °C, 1.98 V | trrandom | 1 and 2 | 40 | 37 | 9.85 ns |
| | trnoise | 1 | 40 | 35 | 10.13 ns |
| | trnoise | 2 | 40 | 37 | 10.15 ns |
| ss, −40 °C, 1.62 V | trrandom | 1 and 2 | 40 | 39 | 23.85 ns |
| | trnoise | 1 | 40 | 37 | 23.85 ns |
| | trnoise | 2 | 40 | 38 | 24.15 ns |

No 8 % decision changed in 320 evaluations. At 2 %, each `trnoise` run flipped 1 or 2 of 80 evaluations against `trrandom`, and two `trnoise` runs flipped about as many against each other, so the flips are the scatter of fresh draws and not an effect of the source. The 8 % resolve time at ss moved by 2.4 % at most. `trrandom` repeated exactly, and `trnoise` differed between its two runs in 36 and 39 of 40 samples. A `trnoise` run cost the same CPU as a `trrandom` run.

At sf, −40 °C, 1.98 V, fresh draws flipped 4 of 80 evaluations at 2 %, 5 %, where the Noise section of the plan expected about 0.3 %.

## What was not run

The noise was not run at the crossings of the ranges, and the `.noise` run holds the drains at VDD, not at the falling node voltage of the evaluation. The `trnoise` run covers two conditions and the hand figure one.
