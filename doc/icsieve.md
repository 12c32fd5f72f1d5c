# icsieve

icsieve checks a SKY130 standard-cell library for the faults that a cell checked on its own does not show. It
reads the library's GDS, LEF and SPICE together with the kit's technology files, and each finding names its
cause and its place. The [README](../README.md) shows a first run on sky130_fd_sc_hd, and
[icsieve on sky130_fd_sc_hd](hd.md) gives what it finds there.

icsieve reads the kit's Magic tech file, `$PDK_ROOT/$PDK/libs.tech/magic/$PDK.tech`, unless you name another with
`--tech`. `abut` also reads the kit's KLayout deck, `$PDK_ROOT/$PDK/libs.tech/klayout/drc/sky130A_mr.drc`, unless
you name another with `--deck`. `access` reads the vias of the kit's technology LEF,
`$PDK_ROOT/$PDK/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef`, unless you name another with
`--tech-lef`. Every rule value, grid and device name comes from those files, so the commands run as typed.

## Commands

| command | checks | values from |
|---|---|---|
| `icsieve names merged.gds` | every structure name that the file holds more than once with different contents, and what differs | none |
| `icsieve grid GDS...` | every vertex, path point, reference origin (each copy of an array) and label on the manufacturing grid | the `gridlimit` of the tech file's gdsii output style |
| `icsieve models NETLIST...` | each device's netlisted model against the name that extraction gives it at its width, and W or L at the wrong unit scale | the tech file's `device` lines and its `cifinput` style |
| `icsieve abut GDS... --site SITE` | every cell beside every cell and stacked over every cell, and each seam's rails, width and spacing, and nsdm over psdm | the tech file's and the deck's rules, and the SITE of `--site-lef` |
| `icsieve wells GDS` | every diffusion of a row or block within reach of a tap of its well, and every nwell tapped | the tech file's `ptap_reach` and `ntap_reach` steps |
| `icsieve lefgds LEF GDS` | SIZE against the layout's outline and in whole sites, each PIN shape inside drawn metal of a net that carries the pin's label, and every drawn li1 and met1 shape under a PIN or an OBS | the tech file's GDS layers, and the SITEs of the LEF and of `--site-lef` |
| `icsieve access LEF... --tracks TRACKS` | every signal pin for a crossing of an li1 track and a met1 track where an mcon lands | the tracks file (OpenLane's `tracks.info` or the flow's `make_tracks.tcl`), the vias of the technology LEF and the tech file's met1.2 |

Each command prints its options with `--help`.

## Output

Each command prints one line for each finding on standard output, in the form
`SUBJECT PLACE: RULE: MEASURED, needs REQUIRED; CAUSE`. Its progress and the number of subjects it checked go to
standard error. For example, a 0.36 µm nfet that a schematic names nfet_01v8 gives

```
icsv_conb_1 XMN cells/icsv_conb_1.cdl:6: extracted model: sky130_fd_pr__nfet_01v8 at w = 0.36 um, needs sky130_fd_pr__special_nfet_01v8; scnfet under areaid.standardc extracts as sky130_fd_pr__special_nfet_01v8 by the tech file's line 5818 (w<0.42)
```

The summary on standard error counts the findings by rule, such as `156 findings: npc.2 156`.

| exit status | meaning |
|---|---|
| 0 | nothing found |
| 1 | one finding or more |
| 2 | an input is missing, of the wrong kind or cannot be read, a line cannot be parsed (the message names the file and line), a listed cell has no file, or nothing was checked |

Every command's `--help` ends with these statuses.

## Inputs and cell lists

`grid`, `models`, `abut` and `access` take files or folders. For a folder they check `NAME.gds`, `NAME.cdl` or
`NAME.lef` of every cell that the list of `--cells` names. A list takes one of three forms:

| form | list |
|---|---|
| a library TOML file (`.toml`) | its `[[cell]]` tables with `name = "..."` |
| a LEF file (`.lef`) | its MACROs |
| any other file | one name a line |

Without `--cells` a command reads `cells/library.toml` where it exists, as in this project, and otherwise asks for
the list. `abut` always needs a list, and given a file it takes each listed cell from the file's structure of that
name. `access` given a file checks every MACRO in it. `lefgds` takes a LEF file and a GDS file, and checks every
MACRO of the LEF against the structure of its name, or a LEF folder and a GDS folder, and checks `NAME.lef` against
`NAME.gds` for every listed cell. `names --cells LIST` requires every listed cell to be a structure of the file.

Without `--site-lef` or `--tech-lef`, a command reads the project's `lef/icsv_site.lef` or the kit's hd
technology LEF where it exists, and says on standard error which file it read. Where the file does not exist, it
stops and names the option that you must give. `access` also takes the flow's
`$FLOW_HOME/platforms/sky130hd/make_tracks.tcl` as its tracks file, with the same findings as OpenLane's
`tracks.info`.

## How models predicts a name

`models` reads the `device` lines of the tech file's first extract style, in its default variant. A
`device msubcircuit` line gives the model that extraction writes for some Magic types, with size conditions such as
`w<0.42`. The tech file's first `cifinput` style, the one that reads the kit's GDS, says which types are read under
the standard-cell area (areaid.standardc) and which elsewhere. For each device, `models` takes the types that
extract as its netlisted model, keeps those that can be drawn where the device is, and predicts the models of every
line for those types whose conditions its size meets. The netlisted model must be one of them.

Every device is taken as drawn under areaid.standardc, as in a standard cell. Give `--outside-standard-cell` for
other layouts. M elements may name their model by the kit CDL's short name, such as `nfet_01v8`. Sizes are in
micrometres, as the kit's subcircuit models take them, so `w=360000u` is 0.36 µm and `w=0.36u` is a unit-scale
finding. The least legal width and length are the smallest values of the tech file's rules diff/tap.2 and
poly.1a. A size a million times that or more is also a unit-scale finding.

Calls of the netlists' own subcircuits, devices of classes without size conditions (such as the kit's poly
resistor, an `rsubcircuit`) and elements other than M and X are counted on standard error and not checked.

## How abut places cells

`abut` takes each cell's frame from its areaid.standardc box and requires the frame to be a whole number of sites
wide. Cells more than one site high are listed on standard error and not placed. Side by side, every cell meets
every cell, itself included, in the orientation pairs N|N, N|FN, FN|N and FN|FN. Stacked, every pair of cells
shares the bottom rail and the top rail, the second cell in the flipped row (FS or S), in both flips of each cell
and at every whole-site offset at which the two overlap. The tap is one of the cells, so it meets every cell both
ways.

At each seam `abut` checks the layers below. A spacing is Euclidean, so corners that are too close count, and
corners that touch with nothing joining them are a fault of zero spacing. A part of the merged layer narrower
than the width rule is a fault. So is a neck, where an edge of one cell faces an edge of the other across the
merged layer closer than the width rule. A neck is measured corner to corner where the two edges do not overlap,
as the kit's deck measures width. li1 of two cells that meets along 5 nm of edge is therefore a li.1 finding of
0.005 µm. Each seam reports the worst fault of each rule.

| layer | width rule | spacing rule | from |
|---|---|---|---|
| nwell | nwell.1 | nwell.2a | tech file |
| nsdm | nsdm.2 | nsdm.1 | deck |
| psdm | psdm.2 | psdm.1 | deck |
| diffusion (diff and tap) | diff/tap.1 | diff/tap.3 | tech file |
| poly | poly.1a | poly.2 | tech file |
| npc | npc.1 | npc.2 | deck |
| li1 | li.1 | li.3 | tech file |
| met1 | met1.1 | met1.2 | tech file |

Side by side, the li1 and met1 that cross the seam at each rail must span the same height on both sides, or the
finding `rail` names the narrower side. Across a seam, one cell's nsdm over the other cell's psdm is a finding
`nsdm over psdm` of any size, marked where it lies on diffusion, because the kit's deck checks the overlap only on
diffusion and never on tap. An overlap that one cell holds on its own is left to the checks of that cell.

The cause names the cell whose edge opens a gap. A cell is named unless it keeps at least half the spacing rule
clear of its edge, so an npc that ends at its edge is named beside a neighbour that keeps 0.135 µm clear, and an
nwell pulled back inside the edge is named beside a mirror of itself:

```
icsv_inv_1|icsv_inv_1 N|FN (1.440, 1.650): nwell.2a: nwell gap 0.380 um across the seam, needs 1.270 um; icsv_inv_1 nwell stops 0.190 um inside its right edge
```

A side-by-side subject is `LEFT|RIGHT` with the two orientations, and its place is in the pair's frame, the left
frame's corner at (0, 0). A stacked subject is `FIRST/SECOND` with the orientations and the second cell's x offset
in µm, the first cell in the row of orientation N and the second in the flipped row. Its place is in the first
cell's frame, so y = 0 is the bottom rail and the row height is the top rail.

`abut` keeps only the shapes within the spacing rule of each seam, widened by the farthest that any cell of the
library draws that layer past its edge. It checks each group of layers apart, and keeps each distinct edge strip
and each distinct one-site window along a rail once, so its time follows the number of distinct strips. `--jobs`
sets its threads, one for each core unless you say.

A stacked window is one site of a cell along one rail. Across the rail it holds every shape within the layer's
spacing rule of the rail, widened in the same way. Along the rail it holds every shape within the largest
spacing rule of the group on either side of the site. On icsv the nwell depth is nwell.2a's 1.270 µm and the
nwell's 0.190 µm past the side edges, so a window along the top rail holds every nwell shape above y = 1.870 µm.
A pair of windows reports every fault that reaches its site, placed at the fault's start or at the site's start,
whichever is later.

The test `platform_cell` takes sky130_fd_sc_hs__o21ai_1 from the flow's sky130hs platform and moves its nwell's
left edge in by 0.085 µm. Stacked N over S at x = -1.920 µm, the two nwells then overlap by 0.690 µm along the
top rail and by 0.380 µm across it, and `abut` reports nwell.1 at 0.787 µm, the distance corner to corner.
KLayout 0.30.8's `width_check` with the Euclidean metric, run once through the klayout Python module on the same
two rectangles on commit f9760e7, gave 0.788 µm. `abut` rounds down to the nanometre.

`--write rows.gds` writes every side-by-side pair as a row of its own between two taps named by `--tap` (default
`icsv_tap`), each row a structure that places the four cells. Each cell is written with the structures that it
places, once for each name. Two cells that place different structures of one name stop the run, since one file
cannot hold both. The writer refuses an array reference (AREF), so a cell that places another structure as an
array cannot be written. It prints `icsieve abut: wrote N of M rows` at every tenth of the rows.

## How wells grows the reach

`wells` checks the top structures that place other structures, such as the rows that `abut --write` lays and a
routed block, each as one subject. A lone cell is not a subject. A p-tap is a licon under li1 on tap or diffusion
in psdm outside nwell, and an n-tap the same in nsdm inside nwell, as the tech file's `cifinput` style reads them.
Each reach grows from its taps' licons in the steps of the tech file's `ptap_reach` and `ntap_reach` blocks, with
the well mask applied after each step, so it is a square of 14.915 µm about the licon edge that never crosses a
well edge. Every piece of ndiff outside the p-tap reach (LU.2), every piece of pdiff outside the n-tap reach (LU.3)
and every nwell without an n-tap (nwell.4) is a finding. Deep nwell stops the command with exit status 2.

`wells` looks up each row's cells and references through an index of the file, so its time grows in proportion to
the rows. It holds the whole file in memory.

## How lefgds compares a LEF with its layout

A cell's outline is its areaid.standardc box, as in `abut`. Where the layout also draws the boundary layer
(235/4), that box must match as well. The LEF box runs from minus ORIGIN to SIZE minus ORIGIN, and its width and
height must each be a whole number of the macro's SITE. The SITE comes from the LEF itself or from `--site-lef`,
and a SITE that neither defines stops the run with exit status 2. sky130_fd_sc_hd draws its outline on 236/0, a
layer that the tech file's GDS style does not write, so only areaid.standardc is compared there.

`lefgds` joins the drawn li1, met1, poly, diffusion (cut at each gate) and tap of the layout into nets through
licon and mcon. A PIN shape on li1 or met1 passes when it lies inside drawn metal of its layer and a label of the
pin's name, on that metal's text or pin purpose (67/5, 67/16, 68/5 or 68/16), lies on the same net. So a met1
strap whose label sits on the li1 below it passes, and so does an li1 island that poly joins to the labelled one,
as pin A1 of sky130_fd_sc_hd__a31oi_2 has. A label exactly on a shape's edge lies on it. Pin shapes on other
layers, such as hd's VPB on nwell and VNB on pwell, are counted on standard error and not checked.

Every drawn li1 and met1 shape must lie under a PIN or an OBS of its layer. Each piece that is left over is a
finding with its corners. An OBS that is larger than the metal is not a finding.

| rule | finding |
|---|---|
| `size` | the LEF box differs from the areaid.standardc box or the boundary, or the layout draws no areaid.standardc |
| `site` | the width or height is not a whole number of the SITE's, or the macro names no SITE |
| `pin` | part of a PIN shape lies outside drawn metal of its layer |
| `label` | the net under a PIN shape carries no label of the pin's name, with where the label is instead |
| `obs` | drawn li1 or met1 that no PIN or OBS covers |

## How access finds a landing

The tracks file's `li1 X` line gives the x of each li1 track and its `met1 Y` line the y of each met1 track. A
`make_tracks` line of the flow's platforms gives both axes of its layer, and both forms may stand in one file.
The crossings are taken in the macro's own coordinates, from its lower-left corner, as for a cell placed where the
row starts on the tracks' origin. In icsv and hd the track pitch equals the site width and the tracks lie
symmetric within each row, so a cell placed at another site or flipped sees the same crossings. A macro whose
crossings move when it is flipped is named on standard error.

The vias are every VIA of the technology LEF whose layers are li1, mcon and met1, five in the kit's file. A via
lands at a crossing when its li1 lies inside the pin's li1, edges touching included, and its met1 keeps met1.2
(0.14 µm in the tech file) from the met1 of every other pin, the rails included, and of the OBS, measured corner
to corner. A signal pin passes when one crossing has a via that lands. A pin with met1 also passes where a
crossing lies on its met1. Power and ground pins are the rails and are not checked. A signal pin with neither li1
nor met1 is named on standard error and not checked.

For a failing pin, the finding names the nearest crossing (the best of those on the pin's li1, or else the one
closest to it), the via that comes closest to landing there, and what blocks it. That is how far the via's li1
reaches past the pin's li1, as the largest distance from any point of it to the pin's li1, rounded up to the next
nanometre, and the nearest met1 closer than met1.2. A via is refused wherever any of its li1 lies outside the
pin's li1, also where the pin is two rectangles with a gap under the via. With `--crossings`, `access` also lists
each crossing on each pin's li1 on standard error, with the via that lands there or with what blocks the best one.

`access` checks only the crossings. OpenROAD's detailed router also tries points off the tracks, such as half
tracks and the centre of a pin shape, so a pin that `access` reports may still be routed. mcon spacing to other
cuts and li1 routing are not checked.

### One pin worked through

The output LO of icsv_conb_1 shows both a crossing that lands and one that is blocked. Its LEF gives two li1
rectangles, (0.155, 1.210) to (1.125, 1.380) and (0.180, 0.445) to (0.350, 1.380). The li1 tracks of the cell lie
at x = 0.24, 0.72 and 1.20 µm and the met1 tracks at y = 0.185 + 0.37 k µm. Four crossings lie on the pin's li1,
three on the column at x = 0.24 and one on the strip at x = 0.72. The strip ends at x = 1.125, short of the track
at 1.20. The kit's via L1M1_PR, as the hs technology LEF gives it, holds 0.17 by 0.17 µm of li1 and of mcon, so
the mcon has no li1 enclosure, and 0.29 by 0.23 µm of met1. The other four mcon vias have the same li1 square.

| crossing | li1 of the via (µm) | against the pin's li1 | met1 of the via against the nearest other met1 | worked out | `access --crossings` |
|---|---|---|---|---|---|
| (0.240, 0.555) | x 0.155 to 0.325 | 0.025 µm left of the column's edge at x = 0.180 | | blocked by 0.025 µm | blocked, li1 reaches 0.025 um past |
| (0.240, 0.925) | x 0.155 to 0.325 | 0.025 µm left of the column's edge | | blocked by 0.025 µm | blocked, li1 reaches 0.025 um past |
| (0.240, 1.295) | (0.155, 1.210) to (0.325, 1.380) | inside, on the strip's left, bottom and top edges | bottom at y = 1.180, 0.940 µm above VGND's top at 0.240 | lands | lands |
| (0.720, 1.295) | (0.635, 1.210) to (0.805, 1.380) | inside, on the strip's bottom and top edges | 0.940 µm from VGND | lands | lands |

The via's met1 runs from y = 1.180 to 1.410, 1.680 µm from VPWR's bottom at 3.090, and the cell has no met1 OBS,
so met1.2 blocks none of them. The listing came from `icsieve access build/lef --tracks build/tracks/tracks.info
--tech-lef $FLOW_HOME/platforms/sky130hs/lef/sky130_fd_sc_hs.tlef --crossings` on commit a533948.

A failing pin of hd checks the other side. B1 of sky130_fd_sc_hd__a2bb2o_2 is li1 from x = 3.730 to 3.990 µm. Of
hd's li1 tracks, which [icsieve on sky130_fd_sc_hd](hd.md) gives, only x = 3.91 lies on it, and the via's li1 there runs from 3.825 to
3.995, 0.005 µm past the pin's right edge. The committed hd report gives `0 of 3 crossings on the pin's li1 land an mcon` at
(3.910, 0.850), with the li1 reaching 0.005 um past, and the three crossings are those at y = 0.85, 1.19 and 1.53,
the met1 tracks of hd between the pin's ends at 0.765 and 1.655.

## What abut and wells leave out

- `abut` does not place cells more than one site high. It lists them on standard error.
- A stacked pair is checked alone, with no other cell in either row. Where one cell's nwell runs past the end of
  the other's, the merged nwell can narrow to a neck that a neighbour in a full row would fill, and `abut` reports
  it. A cell whose nwell stops at or inside its side edge meets other cells in such necks.
- For `nsdm over psdm`, `abut` names both cells with how far each implant reaches, because which of them broke the
  library's convention depends on where the library keeps its implants, which the command does not know.
- `abut --write` lays each pair between two taps at the row's ends only. A pair wider than twice the tap reach,
  which only the widest cells of sky130_fd_sc_hd can make, has diffusion out of reach in that row.
- `wells` takes ndiff and pdiff as all diffusion in the implant, under no poly. Magic also leaves out diffusion
  under both implants or under the diode and diffres markers, so `wells` checks more diffusion than Magic there.

## On icsv

`make sieve`, which `make check` runs before sign-off, checks the built library:

```
target/release/icsieve names build/icsv.gds --cells cells/library.toml
target/release/icsieve grid build/gds
target/release/icsieve models SCHEMATICS
target/release/icsieve abut build/gds --site icsv_333 --write build/rows.gds
target/release/icsieve wells build/rows.gds
target/release/icsieve lefgds build/lef build/gds
target/release/icsv-tracks --platform $FLOW_HOME/platforms/sky130hs/make_tracks.tcl --out build/tracks
target/release/icsieve access build/lef --tracks build/tracks/tracks.info \
    --tech-lef $FLOW_HOME/platforms/sky130hs/lef/sky130_fd_sc_hs.tlef
```

`access` reads the same `tracks.info` that the platform holds, written by `icsv-tracks` from the template, and the
vias of the hs technology LEF, which `block/platform.sh` copies into the platform with only its sites replaced.
`make block-wells`, which `make check` also runs, checks the routed block with `icsieve wells
build/block/6_final.gds`. The table gives the summaries of the CI run of commit 3ed7c05.

| command | subjects | findings |
|---|---|---|
| `names` | 6 structure names | none |
| `grid` | 6 structures | none |
| `models` | 18 devices in 5 schematics | none |
| `abut` | 6 cells in 144 seams side by side and 780 stackings | none |
| `wells` | 144 rows | none |
| `lefgds` | 6 cells with 25 pins | none |
| `access` | 13 signal pins | none |
| `wells` on the routed block | 1 block | none |

`models` reads every cell's schematic except the tap's. The tap's schematic ties its wells through `ntap1` and
`ptap1` elements, which sign-off's lvs reads as wires. No sky130 extraction names them, so `models` reports both,
and the row `icsieve:models:icsv_tap` of `signoff/pending` records that the tap is left out.
[The library](library.md) says why the tap keeps them. You can see both findings with

```
target/release/icsieve models cells/*.cdl
```

## How LEF files are read

icsieve reads LEF through lef21 0.2.0, which refuses several library statements that the kit's tech LEFs and the
flow's merged LEFs hold. The reader in `crates/formats` therefore blanks the statements below before lef21 parses
the file, and keeps every line break, so that an error still names the file's own line. They are passed over by
name, and only between macros, never inside a MACRO or SITE.

| statement | form that is passed over |
|---|---|
| NAMESCASESENSITIVE | `NAMESCASESENSITIVE ON ;` or `OFF`, obsolete after LEF 5.4 |
| USEMINSPACING | `USEMINSPACING OBS OFF ;`, with `OBS` or `PIN` and `ON` or `OFF` |
| CLEARANCEMEASURE | `CLEARANCEMEASURE EUCLIDEAN ;` or `MAXXY` |
| MANUFACTURINGGRID | `MANUFACTURINGGRID 0.005 ;`, since icsieve takes the grid from the tech file |
| PROPERTYDEFINITIONS | everything up to `END PROPERTYDEFINITIONS` |
| LAYER, VIA, VIARULE | everything up to `END` and the statement's name, quoted text included |
| UNITS lines | `TIME NANOSECONDS`, `CAPACITANCE PICOFARADS`, `RESISTANCE OHMS`, `POWER MILLIWATTS`, `CURRENT MILLIAMPS`, `VOLTAGE VOLTS` and `FREQUENCY MEGAHERTZ`, each with a number, leaving `DATABASE MICRONS` to lef21 |

A passed-over statement in any other form, or a block without its `END`, is refused with its file and line.
Nothing inside a passed-over block is read, so its contents are not checked. Any other library statement that
lef21 does not read, such as NONDEFAULTRULE, SPACING, MAXVIASTACK or BEGINEXT, is refused with its file and line.
A POLYGON in a port or an obstruction is kept as its outline, which may have 45 degree edges, as the kit's I/O and
primitive cells have.

The formats test `every_lef_of_the_kit_and_the_platforms_is_read` reads each LEF under the kit's
`libs.ref/*/lef` and `libs.ref/*/techlef` and under the flow's `platforms/sky130hd/lef` and
`platforms/sky130hs/lef`, 20 files in all, and none is refused. These limits of lef21 0.2.0 remain:

- PATH, VIA and ITERATE in a port or an obstruction are refused. None of the 20 files holds one.
- In a macro, only CLASS, SITE, FOREIGN without an orientation, ORIGIN, SIZE, PIN, OBS and SYMMETRY are read.
  PROPERTY, DENSITY, EEQ and FIXEDMASK are refused, and so are a pin's PROPERTY, MUSTJOIN, NETEXPR, TAPERRULE and
  supply sensitivity statements.
- A file of a LEF version above 5.8 is refused.
- Text with a character outside ASCII is refused, because lef21 stops on it.
- A missing value is reported at the line of the token after it (see the known misses in
  [Verification](verification.md)).
