# siksize

siksize sizes, draws and signs off a sense latch and a 1.8 V to VDDIO level shifter on the SKY130 open PDK, so that one tool serves several chips. Each chip is a variant with its configuration in `cfg/`. `encoder-5v` contains a sense latch and a level shifter to a 4.0 to 5.0 V I/O domain. `mcu-3v3` contains a level shifter to a 3.0 to 3.6 V I/O domain and takes the sense latch of `encoder-5v` unchanged.

## Getting started

On a fresh machine, two commands do all of the set-up:

    make          # create the venv, then draw each variant, write its LEF and Verilog, sign it off and write its datasheet
    make check    # the same, with the tests and the static noise checks run before sign-off

Both commands cover every variant in `cfg/`, and `VARIANT=NAME` limits them to one (for example `make check VARIANT=mcu-3v3`). `make check` passes only when the drawings, the tests, the static noise checks and the sign-off of each variant all succeed.

The machine must have the following on `PATH`: ngspice, magic, netgen, klayout, xschem, iverilog, git, python3.11 and `signoff`, the project's sign-off tool. `.ci/run` installs make, rsync, git and iverilog from Debian's packages where they are missing. The SKY130 PDK must be installed under `$PDK_ROOT` (e.g. `/opt/pdk`, which contains `sky130A`).

## Sign-off

`siksize signoff VARIANT` runs `signoff run signoff/VARIANT.toml` and returns its output and exit status unchanged. Only a last line of `SIGNOFF PASS` means the variant is signed off, and every variant must end with `SIGNOFF PASS`. `SIGNOFF OPEN` also exits 0, but it means that checks failed and every failure is listed in `signoff/pending`. Run `make pending` to see that list.

The faults check of the encoder-5v sign-off applies the patch of each `[[fault]]` entry to a copy of the project, rebuilds only the cell that the patch touches (for example `.venv/bin/python -m siksize draw encoder-5v --cell sense_latch`) and checks that the check or row named in its `[[fault]]` entry then fails. Each patch begins with a note that it is a deliberate test bug. The build runs siksize as a module, so that the copy imports its own patched package instead of the one that the venv was installed from. The `best_corner_sizing` fault re-sizes the level shifter in its copy with the trial and start-up counts of `cfg/encoder-5v.toml` and no Verify before it redraws it, so it needs the gm/ID tables in the cache, which the tests build, or it builds them first.

## Commands

VARIANT is a variant's name or the path of its configuration (an argument that ends in `.toml` or holds a slash), except for `siksize signoff`, which takes the name only.

| command | does | written |
| --- | --- | --- |
| `siksize lut DEVICE... [--corner C] [--workers N]` | gm/ID tables for the devices at every corner, in the cache folder | yes |
| `siksize size VARIANT --check [--workers N]` | predicts every row of the limits at the committed sizing from the hand equations, simulates the same rows on the schematic, prints both and writes `designs/VARIANT/predictions.csv` | yes |
| `siksize size VARIANT [--cell CELL] [--trials N] [--no-verify] [--workers N]` | searches the device sizes of the variant's cells from their hand start, verifies the best through sign-off, and writes `designs/VARIANT/sizing.toml` and `predictions.csv` | yes |
| `siksize noise VARIANT [--workers N] [--out FOLDER] [--check]` | runs `.noise` on the sensor model at every condition of the decision rows and writes the branch noise include `designs/VARIANT/noise.sp` and the table `noise.csv`, or into FOLDER; `--check` checks the realised noise instead, and prints N/A for a variant that takes its sense latch | yes |
| `siksize draw VARIANT [--cell CELL]` | writes schematics, netlists and layouts of a variant, or of the named cells only | yes |
| `siksize signoff VARIANT` | runs the sign-off tool on `signoff/VARIANT.toml` | yes |
| `siksize views VARIANT --only lef,verilog [--cell CELL]` | writes the LEF abstract and behavioural Verilog model of each cell into `build/VARIANT/views/`, for sign-off to judge | yes |
| `siksize views VARIANT` | after sign-off: writes `doc/datasheets/VARIANT.md` and its plots from the run, the signed-off delays into `views/VARIANT/timing.toml`, and copies the judged LEF and Verilog into `views/VARIANT/` | yes |

## Make targets

| target | does |
| --- | --- |
| `all` (default) | `build`, `views`, `signoff` and `datasheet` |
| `venv` | creates `.venv` and installs siksize with its test tools |
| `build` | `siksize draw` for each variant |
| `views` | `siksize views --only lef,verilog` for each variant |
| `signoff` | `siksize signoff` for each variant, running the later variants when one fails, and fails if any did |
| `datasheet` | `siksize views` for each variant |
| `test` | runs pytest on `tests/` once |
| `noise-check` | `siksize noise --check` for each variant, the static check of the branch noise |
| `check` | `venv`, `build`, `views`, `test`, `noise-check`, `signoff` and `datasheet`, stopping at the first target that fails |
| `pending` | prints `signoff/pending` |
| `lock` | copies the locked sign-off files from `../shared/lock/` into the project, except `pending` |
| `clean` | removes `build/` |

The loops take every variant in `cfg/`, or only the one that `VARIANT=NAME` names. `build`, `views`, `datasheet` and `noise-check` stop at the first variant that fails.

## Documents

| document | contains |
| --- | --- |
| `doc/sense-latch-hand-calculation.md` | the sense latch sizing and the estimates behind it |
| `doc/sense-latch-results.md` | the sense latch figures after extraction, from the last whole sign-off run |
| `doc/level-shifter-hand-calculation.md` | the level shifter sizing, its contention, delay and leakage estimates, and the prediction for its fault |
| `doc/level-shifter-results.md` | the level shifter figures after extraction, from the last whole sign-off run |
| `doc/benches.md` | the sensor model and the testbenches of both cells |
| `doc/design_review.rst` | the findings of the design reviews, their fixes and the tests or runs that cover them |
| `doc/ci-timing.md` | the time of each CI step on two cores, and the cost of one decision run |
| `doc/lut.md` | the gm/ID tables of `siksize lut`, their grids and look-up, and the time of a full sweep |
| `doc/size.md` | `siksize size --check`: the rows, conditions, hand equations and runs behind the predictions |
| `doc/search.md` | `siksize size`: the search, its trials, Verify through sign-off, the guard bands and the search's cost |
| `doc/run-cost.md` | the CPU cost of one run of each bench in siksize and in signoff |
| `doc/views.md` | `siksize views`: the LEF, the Verilog models, their committed copies and the datasheet |
| `doc/variants.md` | what a variant is, how to add one, and cells taken from another variant |
| `doc/datasheets/encoder-5v.md` | the encoder-5v datasheet, from the last whole sign-off run |
| `doc/datasheets/mcu-3v3.md` | the mcu-3v3 datasheet, from the last whole sign-off run |
| `doc/studies/predictions.md` | each row's predicted worst figure against ngspice at the committed sizing |

## Repository layout

| folder | contains |
| --- | --- |
| `siksize/` | the Python package (command line, kit facts, drawing code) |
| `siksize/size/` | the sizing flow: hand equations, the check, the search, candidates, Verify, the offset bisection and the run-cost benchmark |
| `siksize/views/` | the LEF writer, the behavioural Verilog and its templates, the datasheet and its plots |
| `cfg/` | one configuration for each variant |
| `designs/` | sizing and netlists of each variant |
| `views/` | the committed LEF, Verilog and signed-off delays of each variant |
| `benches/` | ngspice testbenches used by sign-off |
| `signoff/` | sign-off configurations, limits and the pending list |
| `tests/` | pytest tests of siksize |
| `doc/` | design notes |

Sign-off writes its reports to `build/signoff/`, and layouts are written to `build/VARIANT/gds/`. `siksize lut` keeps its tables and run folders in `${SIKSIZE_CACHE:-${XDG_CACHE_HOME:-$HOME/.cache}/siksize}`, which is never committed.
