# gm/ID tables

`siksize lut` sweeps single transistors of the kit on ngspice and stores what the hand equations and the sizing search need: the current density, gm/ID, gds/ID, the gate capacitances, the threshold and the noise densities, over length, VGS and VDS, at every process corner and at −40, 27 and 125 °C.

    siksize lut nfet_01v8 pfet_01v8 nfet_g5v0d10v5 pfet_g5v0d10v5
    siksize lut nfet_g5v0d10v5 --corner ss --corner fs --workers 4

Without `--corner` the command builds all five corners (tt, ss, ff, sf and fs). An unknown device or corner, a missing `$PDK_ROOT` or a kit that is not installed stops the command before it writes anything.

## Tables

Each device and corner gets one table, `tables/sky130/DEVICE/CORNER.npz`, in the cache folder `${SIKSIZE_CACHE:-${XDG_CACHE_HOME:-$HOME/.cache}/siksize}`. The tables are never committed. A table holds one array for each quantity, indexed by temperature, length, VDS and VGS, the four axes, and a JSON record of the device, corner, kit, width and units. Voltages and currents of a pfet are stored as magnitudes.

| Device | Lengths (um) | VGS (V) | VDS (V) |
|---|---|---|---|
| nfet_01v8, pfet_01v8 | 0.15, 0.25, 0.5, 1, 2, 5, 10, 20 | 0 to 2.0 in 50 mV steps | 0.1 to 2.0 in 0.1 V steps |
| nfet_g5v0d10v5, pfet_g5v0d10v5 | 0.5, 0.8, 1, 2, 5, 10, 20 | 0 to 5.2 in 0.1 V steps | 0.25 to 5.25 in 0.25 V steps |

Each grid reaches past the highest supply that the limits give its device. The 1.8 V devices see VDD, which rises to 1.98 V, and the 5 V devices see VDDIO, which rises to 5.0 V. Every transistor is drawn 5 um wide with one finger, and the source and body are tied together, so VSB is 0.

| Quantity | Unit | Source |
|---|---|---|
| `id_w` | A/um | drain current of the DC sweep, per um of width |
| `gm_id` | 1/V | terminal transconductance over the drain current |
| `gds_id` | 1/V | terminal output conductance over the drain current |
| `cgg_w`, `cgs_w`, `cgd_w` | F/um | the model's gate capacitances, with Cgs and Cgd as −∂Qg/∂Vs and −∂Qg/∂Vd |
| `vth` | V | the model's threshold |
| `sth_w` | A²/Hz/um | white noise density of the channel's drain current |
| `sfl_w` | A²/Hz/um | 1/f noise density of the channel's drain current at 1 Hz |

gm and gds are read at the terminals, with the kit's source and drain resistances included. At the shortest length they are about 4 % lower than the model's own gm and gds, which do not count those resistances. A finite difference of the drain current over VGS in a separate run gives the same gm within 0.02 % (`tests/test_lut.py`). Both conductances are the gains of two small-signal noise runs at each grid point, one from VG and one from VD to the drain current, taken at 1 Hz.

The noise densities are the channel's own terms, the thermal term (`id`) and the 1/f term (`1overf`), which ngspice lists apart from the body and terminal resistors. A separate `.noise` run gives the same densities to four digits. The kit's thermal noise model (tnoimod = 1) does not follow the long-channel γ of 2/3. At L = 2 um in strong inversion (gm/ID near 5 /V at tt and 27 °C) the small tables of the tests give γ = S/(4kT·gm) of 2.17 for nfet_01v8, 0.97 for pfet_01v8, 1.36 for nfet_g5v0d10v5 and 0.54 for pfet_g5v0d10v5. In weak inversion, 0.2 V below the threshold, the density is 0.43 to 1.94 times the shot noise 2qID, so the test that compares it with 2qID within 30 % fails for all four devices. These figures are printed by `.venv/bin/python -m pytest -s tests/test_lut.py -k "gamma or shot_noise"`. Those four cases stay in the tests as the listed miss `siksize:miss:lut_shot_noise`.

The kit also gives a fully-on nfet_g5v0d10v5 a negative thermal noise, which ngspice prints as nan. About 2 % of that device's grid points, deep in triode, have no thermal density, and a look-up that lands on one of them fails. The command prints how many points of each table have no density, and a run in which no point has one fails.

## Version and stale tables

Every table records `TABLE_VERSION` (now 2) and its four axes. `Table.of` compares both with the current version, `TEMPERATURES` and the device's grid, and refuses a table that differs with `StaleTable`, whose message names the stored version or the axis that differs. A stale table is never used for a look-up. You must raise `TABLE_VERSION` whenever a change alters what a run stores without changing its deck. The version is part of each run's digest, so a new version reruns every run and not only the assembly of the tables. Version 1 tables, whose 1.8 V grid stopped at 1.8 V, are refused for that reason.

## Look-up

`siksize.lut.Table` reads one table and interpolates linearly over temperature, the logarithm of the length, VDS and VGS. It refuses any point outside the table instead of extrapolating, and a bias may be given by VGS or by gm/ID.

    from siksize import lut
    tables = lut.ensure(["nfet_g5v0d10v5"], ["ss"])
    table = tables[("nfet_g5v0d10v5", "ss")]
    vgs = table.vgs_at(-40, 0.5, 2.5, gm_id=10)
    current = table.at("id_w", -40, 0.5, 2.5, gm_id=10)

By gm/ID, the look-up takes the highest VGS at which gm/ID still reaches the value given, which lies on the strong-inversion side of the curve. A short pfet_01v8 has a second peak of gm/ID near 0.6 V, and the search from the top of the table passes over the first one. A missing, truncated or garbled table, and a table with a value that is not finite outside the noise densities, fail when they are opened.

`lut.ensure(devices, corners)` returns the tables keyed by `(device, corner)`. It first builds every table that is missing, unreadable or stale, through the same runs and cache as `siksize lut`, and prints one line for each table it builds with the reason. Tables that are current are not touched. `siksize size` takes its tables this way, so you do not need to run `siksize lut` before it.

A build holds a lock on the file `lock` in the cache folder, because two processes that run the same deck in the same run folder would spoil each other's results. A second build of the same cache prints that it waits and goes on when the first one ends. `ensure` looks at the tables again once it holds the lock, so it does not repeat a build that another process has just finished.

## Coverage

The look-up never extrapolates, so every bias, temperature and length that the sizing can ask for must lie inside the grids. Two functions check this, and a third gathers the lengths. `siksize size --check` can call them before it predicts anything.

| Function | Reports |
|---|---|
| `uncovered(rows, grids=GRIDS)` | every condition of the limits rows whose temperature lies outside −40 to 125 °C, or whose supply lies above the VGS or VDS axis of a device that sees it |
| `uncovered_lengths(lengths, grids=GRIDS)` | every `(where, device, length)` outside the device's length axis |
| `siksize.size.flow.lengths_to_cover(sizing, config=None)` | the kit's minimum lengths, the length of every group of the sizing and both ends of each `[bounds.CELL.GROUP] l = [low, high]` of the configuration |

Both checks return a list of `Outside(device, where, reason)`, which is empty when everything is covered. Samples of one condition are reported once. `RAILS` lists the supplies that each device can see. The 1.8 V devices are held against VDD, and the 5 V devices against VDD and VDDIO. A value on the last node of an axis is covered, because the look-up takes the edges. An empty input, a supply, temperature or length that is not a number, a bound that is not two rising positive numbers, or a bound that names an unknown cell or group raises `LutError`.

With the grids above, the 60 distinct nominal conditions of the 14 rows in `signoff/encoder-5v.limits.toml` and the 20 lengths of the committed sizing and the kit are all covered (`.venv/bin/pytest -s tests/test_grids.py`). The configuration has no length bounds yet. Against the version 1 grid of the 1.8 V devices, the same check reports every condition at VDD = 1.98 V.

## Runs

Each device, corner, temperature and length is one ngspice run. The run is a deck of its own with the kit's continuous model files for the corner (`siksize.kit.model_header`), one DC sweep over VGS and VDS, and the two noise runs at each grid point. It runs through spicelib in its own folder, `runs/sky130/DEVICE/CORNER/tTEMP_lLENGTH/` in the cache folder, with one ngspice thread and a fixed seed. A process pool runs several at once, and `--workers` sets how many.

A run that finishes keeps its result beside its deck, and a later command does not run it again unless the deck has changed. A run that fails is named with its deck and log, the other runs go on, and the command exits non-zero without writing the tables. The command prints a line with the runs done and left as it goes.

## Full sweep

The full sweep of all four devices at all five corners is 450 runs: 8 lengths of each 1.8 V device and 7 of each 5 V device, at 5 corners and 3 temperatures. Each 1.8 V run has 820 grid points and each 5 V run 1113, and every point gets two noise runs. The sweep was timed twice on an 8-core Intel Xeon machine at 2.0 GHz, on the working tree of 21 December 2026, each time into an empty cache folder:

    SIKSIZE_CACHE=/tmp/lut_timing /usr/bin/time -v siksize lut nfet_01v8 pfet_01v8 nfet_g5v0d10v5 pfet_g5v0d10v5 --workers 8

| Run | Wall clock | User CPU | System CPU | CPU used | Load average before, after |
|---|---|---|---|---|---|
| first | 118 s | 496 s | 214 s | 601 % | 2.0, 8.5 |
| second | 128 s | 499 s | 217 s | 558 % | 0.5, 8.1 |

The machine was shared with other jobs. A `siksize size --check` with six workers ran during at least the last 35 s of the first run, and only one single-threaded job was seen at the end of the second. The eight workers kept fewer than eight cores busy in both runs. The 20 tables take 30 MB of the cache folder and the 450 run folders 40 MB, because a run that finishes deletes its raw file and its log.

The number of workers was chosen earlier on an 8-core AMD EPYC machine with the version 1 grids (666 and 1020 points a run), with nothing else running, by calling `siksize.lut.sweep` on the four devices and all corners under `/usr/bin/time`.

| Workers | Wall clock | User CPU | System CPU |
|---|---|---|---|
| 4 | 113 s | 253 s | 180 s |
| 6 | 76 s | 252 s | 181 s |
| 8 | 63 s | 264 s | 192 s |
| 12 | 63 s | 285 s | 196 s |

Eight workers, one for each core, were the fastest there, and twelve gained nothing, so the command's default is one worker for each core that the process may use (`os.sched_getaffinity`).
