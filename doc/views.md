# Views

`siksize views` writes what a chip team needs to use the cells in the encoder's top level: a LEF abstract and a behavioural Verilog model of each cell, and the variant's datasheet.

    siksize views encoder-5v --only lef,verilog   # before sign-off, from the GDS and the netlists
    siksize views encoder-5v                      # after sign-off: the datasheet, and the judged views copied

`make` runs both, in that order around sign-off, and `make check` does the same with the tests before sign-off.

## Built and committed copies

`--only lef,verilog` writes `build/VARIANT/views/CELL.lef` and `CELL.v`. Sign-off judges these copies. Its lef check reads them through the `lef` key of `signoff/encoder-5v.toml`, and two `[[rebuilt]]` entries compare them with the committed copies in `views/encoder-5v/`. A committed view that differs from the fresh build fails sign-off.

The committed copies are written by the datasheet step, which copies each cell's LEF and Verilog into `views/VARIANT/` once the run's lef check has passed for that cell. After a change to a layout or a schematic, the first `make` fails at sign-off, because the committed views are still the old ones and the rebuilt check finds them different. Sign-off then exits 1, so make stops before the datasheet. Run `siksize views encoder-5v` yourself to copy the judged views, run `make` again, and commit `views/` and `doc/datasheets/` once it passes.

## LEF

The abstract is written by Magic's `lef write` from the GDS alone. Magic reads the GDS, turns every label of the top cell into a port, and gives each port the direction of the schematic's `*.PININFO` line and its use:

| Port | Direction | Use |
|---|---|---|
| VDD, VDDIO | inout | POWER |
| VSS | inout | GROUND |
| any other | input, output or inout, as the schematic gives it | SIGNAL |

Each pin covers all the metal of its net, from li1 up, and every other piece of metal is placed under OBS. The pins are written in the schematic's port order.

Before Magic runs, siksize refuses a GDS that lacks a label for one of the ports or labels a net that is no port. Afterwards it refuses an abstract whose pins, directions or uses differ from the ports, or that lacks CLASS BLOCK or a SIZE. Everything else that an abstract must hold (its size, every pin on its own net, all metal covered) is signoff's lef check.

## Verilog

Each model has the ports of its schematic, in the same order, and its supply ports inside `` `ifdef USE_POWER_PINS `` guards. With the guard defined, the outputs are X unless every supply is 1 and VSS is 0.

The delays of the models are the signed-off worst figures, which the datasheet step writes into `views/VARIANT/timing.toml` from `report.json`. Each is the larger of the row with mismatch and the row without it, rounded up to 10 ps. `--only verilog` reads that file, so a model never depends on a run that has not finished.

| Model | Parameter | Taken from |
|---|---|---|
| sense_latch | `RESOLVE_NS` | latch_resolve |
| level_shifter | `RISE_NS` | shifter_rise and shifter_rise_mismatch |
| level_shifter | `FALL_NS` | shifter_fall and shifter_fall_mismatch |

The header comment of the sense latch model states how a testbench tells it which branch carries the larger current. The model samples LEFT and RIGHT at the rising edge of CLK and holds both outputs unknown until `RESOLVE_NS` later, because both outputs of the transistor cell can rise together for several nanoseconds before it regenerates (see the decision plot of the datasheet). The model has no input offset, so it decides for any difference that a testbench drives, while the cell is only specified to decide an 8 % difference. `tests/test_verilog.py` runs both models in Icarus Verilog through the cases of the transistor benches, with and without `USE_POWER_PINS`, and also runs the testbenches on two planted bugs (Q and QB swapped, rise and fall delays swapped), which they must report.

## Datasheet

The datasheet step reads `build/signoff/VARIANT/report.json` and `spec/values.csv` and writes `doc/datasheets/VARIANT.md` with its plots in `doc/datasheets/VARIANT/`. It refuses, with a message, a missing or unreadable report, a run that left out checks (`--only`), a values file that is missing, has another header, a line it can't read or a value that is not a finite number, a row or condition of the limits that the values lack, a worst value that differs from the report's, and any input of the run that has changed since. The report does not list the configurations among its inputs, so the step also refuses a report that is older than `signoff/VARIANT.toml`, the limits file or `cfg/VARIANT.toml`. It then names the run, its verdict and the commit whose files equal the run's inputs, with a `+` when tracked files differ from that commit.

For each cell it gives the ports, the devices, each row's worst value against its limit with the condition where it occurred and the count of runs outside the limit, and the worst value of each row at each of the five corners.

The plots come from the run's values, except two:

- The decision waveforms are from a rerun of the run's own deck at the slowest condition of latch_resolve, with `wrdata` added after the transient. The rerun must print the run's resolve time within 10 ps, otherwise the step fails. ngspice's compatibility mode changes the result by about 1 ns, so the rerun uses the same `.spiceinit` switches as the sign-off runs.
- The input offset distribution is the schematic study of `siksize size --check`, which writes each bisected offset to `designs/VARIANT/offsets.csv`. It is not an extracted figure.

The datasheet is not compared by `[[rebuilt]]`, because it names the time of its run.
