# Verification

Every landing rebuilds icsv from source and runs `make check`, which CI calls through `.ci/run`. It runs the
crates' tests, [icsieve on icsv](icsieve.md), the netgen test and sign-off, whose verdict the
[README](../README.md) explains, and prints `signoff/pending` last.

## Planted faults

Each planted fault is a patch in `tests/cases` whose first lines say that it is a deliberate test bug. Sign-off
applies it to a copy of the project, runs the `build` command of its `[[fault]]` entry there, and expects the named
check to fail where it passed on the clean copy. The `faults` check fails if any entry is not caught.

An entry with a `command` runs that command in the copy instead of a check. It must pass on the clean copy, fail
on the patched one and print the entry's `says` text.

| patch | what it changes | build | must fail |
|---|---|---|---|
| `aoi21_swap.patch` | swaps the labels of A1 and B1 in the generator source of icsv_aoi21_1 | `make views` | `lvs` and `logic`, one entry each |
| `duplicate_name.patch` | writes a second icsv_inv_1, without its last shape, into the merged `build/icsv.gds` | `make views` | `make sieve`, through `icsieve names` |
| `off_grid.patch` | moves the left edge of icsv_inv_1's nfet diffusion 1 nm off the grid | `make views` | `make sieve`, through `icsieve grid` |
| `conb_nfet_model.patch` | names icsv_conb_1's 0.36 µm nfet `sky130_fd_pr__nfet_01v8` in its schematic | `make views` | `make sieve` (through `icsieve models`), `make netgen-lvs`, and `lvs` |
| `nwell_pullback.patch` | pulls icsv_inv_1's nwell back from 0.190 µm past its right edge to 0.190 µm inside it | `make views` | `make sieve`, through `icsieve abut`, against icsv_inv_1 mirrored with a gap of 0.380 µm |
| `nwell_top_pullback.patch` | pulls icsv_inv_1's nwell top edge down from 0.190 µm past its top edge to 0.250 µm inside it | `make views` | `make sieve`, through `icsieve abut`, stacked under its own flipped copy with a gap of 0.500 µm across the top rail |
| `rail_narrowed.patch` | narrows icsv_nand2_1's VPWR rail on met1 by 0.100 µm over its first site | `make views` | `make sieve`, through `icsieve abut` |
| `label_moved.patch` | moves the label of icsv_inv_1's input A from the centre of its li1 to 0.130 µm right of it, onto no li1 | `make views` | `make sieve`, through `icsieve lefgds` |

Sign-off's `lvs` does not catch the narrow-model fault, because it compares special_nfet_01v8 as nfet_01v8. That
entry stays in `signoff/pending` under a 'tool:' row, and `icsieve models` and `make netgen-lvs` stand in for it.

## The netgen test

`make netgen-lvs` extracts each cell's built GDS with Magic (`tests/lvs/extract.tcl`) and compares it with the cell's
schematic in netgen under the kit's setup file, which keeps special_nfet_01v8 and nfet_01v8 apart
(`tests/lvs/compare.sh`). A cell passes only when netgen's report says that the circuits match uniquely, every pin
list is equivalent and no property differs. Run folders are `build/lvs/CELL`, where you find each cell's netgen
report. `tests/lvs/test_compare.sh`, which `make check` runs, tests the script on planted cases.

Two things in the script are worth knowing. Magic 8.3.629 reading icsv's GDS leaves some labels on polygon pins
without a port (HI of icsv_conb_1, X of icsv_buf_2, Y of icsv_aoi21_1), so the script makes every label a port and
prints which ones it made. The tap's schematic ties its wells through `ntap1` and `ptap1`, which the kit does not
define, so the script defines each as the zero-ohm resistor that Magic writes for a tie.

## Known misses

| test | what it shows |
|---|---|
| `second_calculation`, input capacitance | The second calculation compares each pin's capacitance, and its rise and fall capacitance are nearly equal, so it cannot tell them apart if they are swapped. |
| `formats` LEF test of a missing number | lef21 0.2.0 names the line of the token after the missing number, so the error points one line late. The test stands, marked ignored, until the reader can name the right line. |
| `lefgds` test `a_layout_without_a_boundary_fails_size` | `lefgds` takes the areaid.standardc box as a cell's outline and compares the boundary layer (235/4) only where one is drawn, because hd's cells draw none. A layout that lacks the boundary layer therefore passes. The test stands, marked ignored. |
| sign-off's lvs on a tap with no device | In the trial that [the library](library.md) describes under the tap's schematic, lvs passed a schematic of icsv_tap whose four ports meet nothing, although Magic extracts the tap as two nets, VPB with VPWR and VNB with VGND. A schematic that leaves out a tie passes lvs there. `signoff` cannot be changed here, and the tap's schematic keeps both ties. |

## CI time

`.ci/run` installs the Debian packages that it calls, builds with `cargo build --release --locked` and runs
`make check`. Each step was timed on a clean clone of its commit with an empty HOME, held to 2 cores with
`taskset -c 0,1` or on all 8 cores of this machine. The rows come from the step times that `.ci/run` prints and
the log's last write, the characterisation rows from the time that `icsv-char` prints, and the faults row from
sign-off's report.

| step | cores | time (s) | run |
|---|---:|---:|---|
| install and build, crates fetched into an empty HOME | 2 | 269 | 8372681 |
| `make hd-report` | 2 | 64 | 8372681 |
| `make check` | 2 | 1,158 | 8372681 |
| characterisation within `make check`, `icsv-char` with one worker for each core | 2 | 318 | 8372681 |
| characterisation within `make block` in the built clone, `icsv-char` with one worker for each core | 8 | 209 | 8372681 |
| sign-off's `faults` check within `make check`, eleven entries | 2 | 415 | 8372681 |
| whole `.ci/run` | 2 | 1,491 | 8372681 |

The whole run takes about 25 minutes on 2 cores, inside the 60 minutes that CI allows. On 8 cores the
characterisation lasts as long as its longest run, icsv_aoi21_1 at one corner, because each cell at each corner is
one ngspice process. The flow's time is
given with [the routed block](block.md).
