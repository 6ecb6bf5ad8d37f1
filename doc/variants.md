# Variants

A variant is the set of cells that siksize sizes, draws and signs off for one chip. It is described by its configuration `cfg/NAME.toml` and signed off against its locked limits. `siksize draw`, `size`, `noise` and `views` accept the variant's name or the path of its configuration (an argument that ends in `.toml` or holds a slash), for example `siksize size /some/where/x.toml --check`. `siksize signoff` takes the name only, because it runs `signoff/NAME.toml`. The name is the configuration's `variant = "..."` key, or the file name without `.toml` when the key is absent.

| file | contains |
| --- | --- |
| `cfg/NAME.toml` | the cells, the cells taken from other variants, the search settings, the guard bands and the bounds |
| `signoff/NAME.limits.toml` | the variant's rows, copied from the shared lock |
| `designs/NAME/hand-start.toml` | the sizing from the hand equations at the variant's supplies |
| `designs/NAME/sizing.toml`, `predictions.csv` | the committed sizing and its predictions |
| `signoff/NAME.toml` | the sign-off configuration |
| `views/NAME/` | the judged LEF and Verilog, and the signed-off delays in `timing.toml` |
| `doc/datasheets/NAME.md` | the datasheet, from the last whole sign-off run |

There are two variants. encoder-5v contains a sense latch and a level shifter to a 4.0 to 5.0 V I/O domain. mcu-3v3 serves a microcontroller whose I/O domain is 3.3 V (VDDIO 3.0 to 3.6 V). Its core domain, sensor and latch rows are those of encoder-5v, so it takes the encoder-5v sense latch unchanged:

    [taken]
    sense_latch = "encoder-5v"

The level shifter is the only cell that mcu-3v3 sizes and draws itself. Its hand start comes from the level shifter rules of encoder-5v (Level shifter hand calculation, sections Sizing and Contention), evaluated at VDDIO 3.0 to 3.6 V:

| Group | W/L (um) | Reason |
| --- | --- | --- |
| complement_nfet, complement_pfet | 0.42/0.15, 0.84/0.15 | minimum |
| true_nfet, true_pfet | 0.42/0.15, 0.84/0.15 | minimum |
| pulldown | 0.97/0.5 | the smallest width whose current over the load's at VDDIO/2 is at least 1.61 at every condition |
| load | 0.42/1.0 | minimum width at twice the shortest 5 V length, as in encoder-5v |
| output_nfet, output_pfet | 1.0/0.5, 2.01/0.5 | the encoder-5v nfet, and a pfet with the same current at the slowest condition of the output stage |

The pull-down is weakest against its load at fs, −40 °C, VDD 1.62 V and VDDIO 3.6 V.

## Adding a variant

1. Ask for the variant's limits, `signoff/NAME.limits.toml`, to be placed in the shared lock, and copy them into the project:

        make lock

   The limits are locked, so a change to them is made in the shared lock and not in the project.
2. Write `cfg/NAME.toml` with `variant`, `kit`, `limits`, `sizing` and `cells`, a `[taken]` table for the cells that you take unchanged from another variant, the `[search]` settings (Sizing search, section Settings), a `[guard.KIND]` band for each row kind of your cells and a `[bounds.CELL.GROUP]` bound for each device group that you size. A variant that draws a sense latch also needs a `[noise]` table, as in `cfg/encoder-5v.toml`.
3. Write the hand start `designs/NAME/hand-start.toml` from the hand equations at the variant's supplies. For the level shifter, a script writes it:

        .venv/bin/python doc/hand/shifter_start.py cfg/NAME.toml --write
        cp designs/NAME/hand-start.toml designs/NAME/sizing.toml

   The copy in `sizing.toml` is what the drawing reads until the search writes there.
4. Write `signoff/NAME.toml`. It includes the limits file and has a `[library]` with your cells and the `build/NAME` paths, a `[[cell]]` entry with `parasitics = "rc"` for each cell, two `[[rebuilt]]` entries that compare `views/NAME/*.lef` and `views/NAME/*.v` with the built copies, and the `[[bench]]` entries of your cells. `signoff/mcu-3v3.toml` is the example of a variant with a taken cell.
5. Draw the variant:

        siksize draw NAME

6. Measure the guard bands on the hand start:

        signoff run signoff/NAME.toml --only drc,lvs,pex,spec
        signoff sim signoff/NAME.toml BENCH --schematic --samples 0

   Run the second command once for each bench. Set each guard band to the extracted worst over the schematic worst, never below 1, and name both runs in its `runs = "..."` text (Sizing search, section Guard bands).
7. Check the hand equations at the hand start, and list each prediction that misses ngspice by more than 20 %:

        siksize size cfg/NAME.toml --check

8. Run the search. It verifies the best candidates through sign-off and writes `designs/NAME/sizing.toml` and `predictions.csv` (Sizing search, section Verify):

        siksize size cfg/NAME.toml

9. Draw the searched sizing, sign it off in one whole run and write the views:

        siksize draw NAME
        siksize views NAME --only lef
        signoff run signoff/NAME.toml
        siksize views NAME

   The last command writes `views/NAME/timing.toml`, the Verilog and `doc/datasheets/NAME.md` from that run. The Verilog model reads the signed-off delays, so this first whole run cannot pass its rebuilt check before `views/NAME/` exists.
10. Run the whole check of the variant, which must end with `SIGNOFF PASS`:

        make check VARIANT=NAME

11. Commit `cfg/`, `designs/NAME/`, `signoff/NAME.toml`, `views/NAME/` and the datasheet with its plots in `doc/datasheets/`.

A row that is not met stays in `signoff/pending` as `NAME:spec:ROW` with its best figure. A prediction that missed in step 7 stands there as `siksize:prediction:ROW`.

## Taken cells

A taken cell is neither sized nor drawn nor signed off in the variant that takes it. `siksize draw`, `size` and `views` cover only the variant's own cells, and naming a taken cell with `--cell` fails with a message that names the variant that draws it. The limits of the taking variant must hold no rows of a taken cell, and its sign-off configuration lists only the cells that it draws. Changes to a taken cell are therefore signed off in the variant that draws it. The datasheet names the variant that each taken cell comes from and the sign-off configuration that covers it.

`siksize noise NAME --check` on a variant that takes its sense latch prints `noise check N/A` with the reason and exits 0, because the branch noise is checked in the variant that draws the latch.

The variant named in `[taken]` is always read from `cfg/`, even when you give the taking variant as a path. A `[taken]` table is refused with a message in these cases:

| Entry | Refused because |
| --- | --- |
| `cell = "other"` with no `cfg/other.toml` | the variant is unknown |
| a cell not in `cells` | the variant does not have the cell |
| a cell that the other variant lacks | there is nothing to take |
| a cell that the other variant itself takes | it must be taken from the variant that draws it |
| the variant's own name | a variant can't take a cell from itself |
| every cell of `cells` | the variant would have no cell of its own |
