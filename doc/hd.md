# icsieve on sky130_fd_sc_hd

You run the seven commands of [icsieve](icsieve.md) on the kit's merged GDS, CDL, SPICE and LEF of sky130_fd_sc_hd
with `make hd-report`. It writes [the hd report](hd_findings.txt), `doc/hd_findings.txt`, with one section for each
command that gives its exit status, its summary and one line for each finding. CI prints the report, and its
findings gate nothing. A command that cannot run fails the report.

`abut` runs with site unithd from the kit's tech LEF, `sky130_fd_sc_hd__nom.tlef`, as it ships, and with
sky130_fd_sc_hd__tapvpwrvgnd_1 as the tap. `wells` runs on the 1,936 rows that `abut --write` lays for 22 cells,
every 20th cell of the LEF and the tap, because `wells` holds the whole file in memory and the rows of all 430
cells fill the largest file of the `abut --write` table below. `access` runs with hd's `tracks.info` from the kit's OpenLane
folder (li1 tracks at x = 0.23 + 0.46 k µm, met1 tracks at y = 0.17 + 0.34 k µm) and the vias of the kit's tech
LEF.

## Findings

The table gives the findings of `make hd-report` in the CI run of commit 3ed7c05, and the committed report holds
the same findings line for line. Each command checked the subjects of the first run in the [README](../README.md),
except `wells`, which checks the 1,936 rows here.

| command | findings | where they lie |
|---|---|---|
| `names`, `models`, `wells`, `lefgds` | none | |
| `grid` | 16 points off the 5 nm grid in 9 cells | on labels and one pin shape, none on a mask layer |
| `abut` | 156 npc.2 gaps side by side | between and2_0 or conb_1, whose npc stops inside its edge, and cells that draw npc up to their edge |
| `access` | 160 pins of 95 cells with no crossing where an mcon lands | off the li1 tracks, which hd's pins do not follow |

Every off-grid point lies on a label or pin purpose, none on a mask layer. Twelve are text labels on 64/5, 64/59
and 68/5, such as VPWR at y = 2.598 µm in the seven lpflow_lsbuf isowell cells. The other four are the corners of
a SUBPIN shape (122/16) in sky130_fd_sc_hd__a2111oi_1, from y = -0.067 to 0.103 µm. The plan asks for labels on
the grid as well as shapes, so these stand as findings.

The kit's CDL names its 209 narrow nfets (207 of 0.36 µm and 2 of 0.39 µm) special_nfet_01v8 and its two 0.36 µm
hvt pfets special_pfet_01v8_hvt, and so does its SPICE. `models` predicts the same names for all of them.

All 156 `abut` findings are npc gaps between sky130_fd_sc_hd__and2_0 or sky130_fd_sc_hd__conb_1 and one of 59
other cells, 136 seams with and2_0 and 20 with conb_1. The 59 draw npc up to a side edge. and2_0 keeps its npc
0.160 µm inside its left edge and conb_1 0.255 µm inside both edges, which leaves a gap below npc.2's 0.27 µm, so
`abut` names and2_0 or conb_1 as the cause. The seven lpflow_lsbuf isowell cells are two rows high and were not
placed.

`lefgds` found every hd pin inside labelled metal and every drawn li1 and met1 under a PIN or an OBS. It left out
the shapes of 894 pins on other layers, the VPB and VNB body pins on nwell and pwell.

Every one of the 160 `access` findings is an mcon whose li1 would stick out of the pin at the best crossing, by
0.005 µm for 48 pins and by up to 0.170 µm. For 8 of them met1.2 also blocks the crossing, and 27 pins have no
crossing on their li1 at all. hd's pins are not drawn on li1 tracks, and its router reaches them off the tracks,
so these findings say where hd breaks icsv's rule of a landing at a crossing, not that hd cannot be routed. The two
probe cells' X pins, on met3 to met5, were not checked.

## abut beside the kit's deck

The report also runs the kit's KLayout deck, with its front-end and back-end checks on one thread, on 300 of the
seams that `abut` checks side by side, every 2465th in `abut`'s order. A run on one seam is taken off for the
deck's start-up. Per thread, `abut` runs faster on fewer threads, and both times vary from run to run, so the
ratio depends on the run.

| run | threads | `abut` wall time (s) | side-by-side pass (s) | ms of one thread per seam | deck, ms of processor time per seam | ratio |
|---|---:|---:|---:|---:|---:|---:|
| `make hd-report` of the committed report, commit 2cc8c83 | 8 | 9.12 | 1.76 | 0.0190 | 56.31 | 2,964 |
| `make hd-report` in the CI run of commit 3ed7c05, held to 2 cores | 2 | 16.94 | 3.19 | 0.0086 | 55.35 | 6,436 |

The time per seam is the side-by-side pass's wall time times its threads over the 739,600 seams. `abut` checks
each distinct pair of edge strips once, and hd's 739,600 seams hold 428,771 distinct pairs. The whole library
takes well within the 30 s that the plan aims at.

The deck also ran on the first 40 seams that `abut` reports. It marks npc.2 at each of them, at the same distance
to 1 nm and at `abut`'s place, and marks nothing else there. On the 300 sampled seams it marks one fault, an m1.6
metal area. In the run of commit b1ef138 on the same sample, that marker lay on an m1 island inside
sky130_fd_sc_hd__tapvgnd2_1, clear of both its side edges, so it is a fault of that cell alone.

## Time and memory

The times are the median of five runs of the release build of commit 3ed7c05 on this machine while nothing else
ran, with the files in the page cache, after one run that was not counted. `abut` used all 8 cores, and the other
commands use one thread. Times taken on other days differ by up to a factor of two on this shared machine, so
compare only runs of one day.

| command | input | time (s) | peak memory (MiB) |
|---|---|---:|---:|
| `names` | the merged GDS, 4.2 MB | 0.14 | 21.3 |
| `grid` | the merged GDS, 4.2 MB | 0.17 | 28.6 |
| `models` | the CDL and the SPICE, 1.0 and 0.9 MB | 0.12 | 19.7 |
| `abut` | the merged GDS and the LEF's cell list | 10.64 | 55.8 |
| `lefgds` | the merged LEF and GDS, 1.4 and 4.2 MB | 1.72 | 32.0 |
| `access` | the merged LEF, 1.4 MB | 1.09 | 17.4 |

The stacked pass takes 8.30 s of `abut`'s time.

`abut --write` writes each row as it lays it, so its time grows in proportion to the rows. The lists take every
20th, 10th and 5th MACRO of the kit's LEF, counting from the first, leave out the one lpflow_lsbuf cell that each
of them picks and add the tap, which gives 22, 44 and 88 cells. The writing is the time between the stacked pass's
line and the `wrote N rows` line on standard error. Each ran once with `--jobs 8` on commit 4772d50, while other
work shared this machine.

| cells | rows | file size (MB) | wall time (s) | writing (s) | peak memory (MB) |
|---|---:|---:|---:|---:|---:|
| 22 | 1,936 | 0.81 | 0.49 | 0.02 | 24.8 |
| 44 | 7,744 | 2.92 | 0.89 | 0.10 | 27.0 |
| 88 | 30,976 | 10.96 | 2.13 | 0.43 | 34.2 |
| 430, the whole library | 739,600 | 247.2 | 13.39 | 6.29 | 101.6 |

Each cell is written with the structures that it places, so the rows of sky130_fd_sc_hd__macro_sparecell hold its
seven cells. `wells` ran once on the rows of the first three lists on commit e7c3cd5, while other work shared this
machine. It was not run on the rows of the whole library.

| rows | wall time (s) | peak memory (MB) |
|---:|---:|---:|
| 1,936 | 1.28 | 16.5 |
| 7,744 | 6.05 | 50.6 |
| 30,976 | 27.05 | 183.4 |
