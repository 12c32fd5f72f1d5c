# icsieve and icsv

icsieve is a checker for people who draw standard cells on SKY130. It reads a library's GDS, LEF and SPICE together
with the kit's own technology files, and it reports the faults that a cell checked on its own does not show: a seam
that breaks when two cells abut, a pin that a router cannot reach, a device whose netlisted model differs from the
name that extraction gives it, and a merged GDS in which one name stands for two structures. Each finding names its
cause and its place.

icsieve is proved on icsv, a small cell library that this project draws itself with `icsv-gen`, a generator that
uses the same geometry code. Every icsv cell is rebuilt from source and signed off with `signoff` on each landing.

So far the project holds the foundation, the five central cells of the first release (icsv_inv_1, icsv_nand2_1,
icsv_aoi21_1, icsv_conb_1 and icsv_tap) and icsv_buf_2, which the routed block needs, with their Liberty at tt and
ss and their Verilog from `icsv-char`, and an adder and comparator block that OpenROAD places and routes with every
row cell. All seven icsieve commands are written, `names`, `grid`, `models`, `abut`, `wells`, `lefgds` and
`access`, and they run on icsv in `make check` and on sky130_fd_sc_hd in `make hd-report`. `signoff/pending` lists
every cell, view and figure that is still to come.

You run icsieve on the files that a library ships, from any folder. Build it with `cargo build --release` and put
`target/release` on your `PATH`. These lines check the kit's sky130_fd_sc_hd, one line for each command. `wells`
checks rows, so the line before it has `abut --write` lay rows of a few cells, each pair between two taps.

```
hd=$PDK_ROOT/$PDK/libs.ref/sky130_fd_sc_hd
icsieve names $hd/gds/sky130_fd_sc_hd.gds
icsieve grid $hd/gds/sky130_fd_sc_hd.gds
icsieve models $hd/cdl/sky130_fd_sc_hd.cdl $hd/spice/sky130_fd_sc_hd.spice
icsieve abut $hd/gds/sky130_fd_sc_hd.gds --cells $hd/lef/sky130_fd_sc_hd.lef --site unithd --site-lef $hd/techlef/sky130_fd_sc_hd__nom.tlef
printf '%s\n' sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__a21oi_1 sky130_fd_sc_hd__conb_1 sky130_fd_sc_hd__tapvpwrvgnd_1 > rows.txt
icsieve abut $hd/gds/sky130_fd_sc_hd.gds --cells rows.txt --site unithd --site-lef $hd/techlef/sky130_fd_sc_hd__nom.tlef --tap sky130_fd_sc_hd__tapvpwrvgnd_1 --write rows.gds
icsieve wells rows.gds
icsieve lefgds $hd/lef/sky130_fd_sc_hd.lef $hd/gds/sky130_fd_sc_hd.gds --site-lef $hd/techlef/sky130_fd_sc_hd__nom.tlef
icsieve access $hd/lef/sky130_fd_sc_hd.lef --tracks $PDK_ROOT/$PDK/libs.tech/openlane/sky130_fd_sc_hd/tracks.info --tech-lef $hd/techlef/sky130_fd_sc_hd__nom.tlef
```

Each line was run as written, from an empty folder outside the project, with the release build of commit 204ac5b.
The findings are those of the section on sky130_fd_sc_hd.

| command | exit status | summary on standard error |
|---|---|---|
| `names` | 0 | 446 structure names, 0 findings |
| `grid` | 1 | 446 structures, 16 findings (x.1b 16) |
| `models` | 0 | 13,747 devices in the CDL and the SPICE, 0 findings |
| `abut` | 1 | 430 cells in 739,600 seams side by side and 17,534,540 stackings, 156 findings (npc.2 156) |
| `abut --write` | 0 | 5 cells, 100 rows written, 0 findings |
| `wells` | 0 | 100 arrangements, 0 findings |
| `lefgds` | 0 | 437 cells with 3,526 pins, 0 findings |
| `access` | 1 | 1,763 signal pins of 437 cells, 160 findings (access 160) |

Without `--cells`, `--site-lef` or `--tech-lef`, a command reads the project's own `cells/library.toml`,
`lef/icsv_site.lef` or the kit's hd technology LEF where it exists, and says on standard error which file it read.
Where the file does not exist, it stops and names the option that you must give. `access` also takes the flow's
`$FLOW_HOME/platforms/sky130hd/make_tracks.tcl` as its tracks file, with the same findings.

This checks the model of every device in icsv's schematics:

```
target/release/icsieve models cells/*.cdl
```

It finds nothing in the logic cells and reports the two well ties of icsv_tap, `ntap1` and `ptap1`, which no
extraction names. The section on icsv says why the tap keeps them.

## Getting started

You need the machine's EDA tools and process kit (see below). From a fresh clone, `make` and `make check` set everything up:

```
make            # build, write the layouts, extract them and characterise the cells into build/
make check      # rebuild the views, run the tests, icsieve and the netgen test, then sign off
make copies     # copy the built LEF, Liberty and Verilog over the committed ones
make hd-report  # run icsieve on sky130_fd_sc_hd into doc/hd_findings.txt
```

The programs that `make` builds in `target/release` (`icsv-gen`, `icsv-char`, `icsv-compare`, `icsv-tracks` and
`icsieve`) print their options with `--help`.

`make` writes these files:

| file | contents |
|---|---|
| `build/gds/CELL.gds` | the layout of each cell |
| `build/lef/CELL.lef` | the abstract of each cell |
| `build/lef/icsv_site.lef` | the row site `icsv_333` |
| `build/icsv.gds` | every cell merged into one library |
| `build/extracted/CELL.spice` | the netlist that `signoff extract` gives, which is characterised and signed off |
| `build/lib/icsv_CORNER.lib` | Liberty at each locked corner |
| `build/verilog/CELL.v` | the function of each cell, with path delays from the tt Liberty |
| `build/char/CORNER/CELL/` | the ngspice deck, log and waveforms of each characterisation run |

`make block` (which `make check` runs) adds the routing platform in `build/platform/icsv` and the routed block in
`build/block`, as the section on the routed block describes.

`make check` is the test command that CI runs through `.ci/run`. It fails when a test fails or when sign-off says
FAIL, and it prints `signoff/pending` last.

## What the project needs

| tool | used for |
|---|---|
| Rust toolchain (`cargo`) | the generator, the crates and their tests |
| `signoff` | sign-off of the library |
| Magic, netgen, KLayout, ngspice | called by `signoff`, and ngspice by `icsv-char` |
| OpenSTA (`sta`), Yosys, Icarus Verilog | the tests that read the written Liberty and Verilog |
| OpenROAD and OpenROAD-flow-scripts, found through `FLOW_HOME` | the routed block, on a copy of the flow's sky130hs platform |
| GNU `time` (Debian package `time`) | called by the flow for every step |
| Python with the `klayout` module, named by `PYTHON_EXE` | the geometry core's comparison with KLayout |
| sky130A, found through `PDK_ROOT` and `PDK` | every rule, layer and grid value that the generator draws to |

`signoff` is installed on the machine and is the project's sign-off. It runs the kit's DRC, LVS, extraction and the
other checks on what was just built, and its last line is the verdict. Only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, and no release is cut while that list
holds a row. Read `signoff help` for its checks.

`signoff/icsv.toml` configures the run and includes `signoff/icsv.limits.toml`, which is locked along with the rows
of `signoff/pending`. You may narrow or drop a pending row once what it names is built and passes, and you may add
only rows whose reason starts with 'tool:'. `signoff lock` compares the project with the locked copies.

## icsieve

icsieve reads a library's files with the kit's Magic tech file, which it finds at
`$PDK_ROOT/$PDK/libs.tech/magic/$PDK.tech` unless you name another with `--tech`. `abut` also reads the kit's
KLayout deck, `$PDK_ROOT/$PDK/libs.tech/klayout/drc/sky130A_mr.drc` unless you name another with `--deck`.
`access` reads the vias of the kit's technology LEF,
`$PDK_ROOT/$PDK/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef` unless you name another with
`--tech-lef`. Every rule value, grid and device name comes from those files, so the commands run as typed.

| command | checks | values from |
|---|---|---|
| `icsieve names merged.gds` | every structure name that the file holds more than once with different contents, and what differs | none |
| `icsieve grid GDS...` | every vertex, path point, reference origin (each copy of an array) and label on the manufacturing grid | the `gridlimit` of the tech file's gdsii output style |
| `icsieve models NETLIST...` | each device's netlisted model against the name that extraction gives it at its width, and W or L at the wrong unit scale | the tech file's `device` lines and its `cifinput` style |
| `icsieve abut GDS... --site SITE` | every cell beside every cell and stacked over every cell, and each seam's rails, width and spacing, and nsdm over psdm | the tech file's and the deck's rules, and the SITE of `--site-lef` |
| `icsieve wells GDS` | every diffusion of a row or block within reach of a tap of its well, and every nwell tapped | the tech file's `ptap_reach` and `ntap_reach` steps |
| `icsieve lefgds LEF GDS` | SIZE against the layout's outline and in whole sites, each PIN shape inside drawn metal of a net that carries the pin's label, and every drawn li1 and met1 shape under a PIN or an OBS | the tech file's GDS layers, and the SITEs of the LEF and of `--site-lef` |
| `icsieve access LEF... --tracks TRACKS` | every signal pin for a crossing of an li1 track and a met1 track where an mcon lands | the tracks file (OpenLane's `tracks.info` or the flow's `make_tracks.tcl`), the vias of the technology LEF and the tech file's met1.2 |

Each command prints one line for each finding on standard output, in the form
`SUBJECT PLACE: RULE: MEASURED, needs REQUIRED; CAUSE`, and its progress and the number of subjects it checked on
standard error. For example, a 0.36 µm nfet that a schematic names nfet_01v8 gives

```
icsv_conb_1 XMN cells/icsv_conb_1.cdl:6: extracted model: sky130_fd_pr__nfet_01v8 at w = 0.36 um, needs sky130_fd_pr__special_nfet_01v8; scnfet under areaid.standardc extracts as sky130_fd_pr__special_nfet_01v8 by the tech file's line 5818 (w<0.42)
```

| exit status | meaning |
|---|---|
| 0 | nothing found |
| 1 | one finding or more |
| 2 | an input is missing, of the wrong kind or cannot be read, a line cannot be parsed (the message names the file and line), a listed cell has no file, or nothing was checked |

The summary on standard error counts the findings by rule, such as `156 findings: npc.2 156`, and every command's
`--help` ends with these statuses.

`grid`, `models`, `abut` and `access` take files or folders. For a folder they check `NAME.gds`, `NAME.cdl` or
`NAME.lef` of every cell that the list of `--cells` names. The list is a library TOML file of `[[cell]]` tables
with `name = "..."`, a LEF file whose MACROs are the list, or a text file with one name a line. Without `--cells`
they read `cells/library.toml` where it exists, as in this project, and otherwise ask for the list. `abut` always
needs a list, and given a file it takes each listed cell from the file's structure of that name. `access` given a
file checks every MACRO in it. `lefgds` takes a LEF file and a GDS file, and
checks every MACRO of the LEF against the structure of its name, or a LEF folder and a GDS folder, and checks
`NAME.lef` against `NAME.gds` for every listed cell. `names --cells LIST` requires every listed cell to be a
structure of the file.

### How LEF files are read

icsieve reads LEF through lef21 0.2.0, which refuses several library statements that the kit's tech LEFs and
the flow's merged LEFs hold. The reader in `crates/formats` therefore blanks the statements below before lef21
parses the file, and keeps every line break, so that an error still names the file's own line. They are passed
over by name, and only between macros, never inside a MACRO or SITE.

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
lef21 does not read, such as NONDEFAULTRULE, SPACING, MAXVIASTACK or BEGINEXT, is refused with its file and line
as before. A POLYGON in a port or an obstruction is kept as its outline, which may have 45 degree edges, as the
kit's I/O and primitive cells have.

The formats test `every_lef_of_the_kit_and_the_platforms_is_read` reads each LEF under the kit's
`libs.ref/*/lef` and `libs.ref/*/techlef` and under the flow's `platforms/sky130hd/lef` and
`platforms/sky130hs/lef`, 20 files in all, and none is refused. These limits of lef21 0.2.0 remain:

- PATH, VIA and ITERATE in a port or an obstruction are refused. None of the 20 files holds one.
- In a macro, only CLASS, SITE, FOREIGN without an orientation, ORIGIN, SIZE, PIN, OBS and SYMMETRY are read.
  PROPERTY, DENSITY, EEQ and FIXEDMASK are refused, and so are a pin's PROPERTY, MUSTJOIN, NETEXPR, TAPERRULE and
  supply sensitivity statements.
- A file of a LEF version above 5.8 is refused.
- Text with a character outside ASCII is refused, because lef21 stops on it.
- A missing value is reported at the line of the token after it (see Known misses).

### How abut places cells

`abut` takes each cell's frame from its areaid.standardc box and requires the frame to be a whole number of sites
wide. Cells more than one site high are listed on standard error and not placed. Side by side, every cell meets
every cell, itself included, in the orientation pairs N|N, N|FN, FN|N and FN|FN. Stacked, every pair of cells shares
the bottom rail and the top rail, the second cell in the flipped row (FS or S), in both flips of each cell and at
every whole-site offset at which the two overlap. The tap is one of the cells, so it meets every cell both ways.

At each seam `abut` checks the layers below. A spacing is Euclidean, so corners that are too close count, and
corners that touch with nothing joining them are a fault of zero spacing. A part of the merged layer narrower
than the width rule is a fault. So is a neck, where an edge of one cell faces an edge of the other across the
merged layer closer than the width rule. A neck is measured corner to corner where the two edges do not overlap,
as the kit's deck measures width. li1 of two cells that meets along 5 nm of edge is therefore a li.1 finding of
0.005 µm. Each seam reports the worst fault of each rule.

The test `platform_cell` takes sky130_fd_sc_hs__o21ai_1 from the flow's sky130hs platform and moves its nwell's
left edge in by 0.085 µm. Stacked N over S at x = -1.920 µm, the two nwells then overlap by 0.690 µm along the
top rail and by 0.380 µm across it, and `abut` reports nwell.1 at 0.787 µm, the distance corner to corner.
KLayout 0.30.8's `width_check` with the Euclidean metric, run once by hand through the klayout Python module on
the same two rectangles, gave 0.788 µm. `abut` rounds down to the nanometre.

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
diffusion and never on tap. An overlap that one cell holds on its own is left to that cell's own checks.

The cause names the cell whose edge opens a gap. A cell is named unless it keeps at least half the spacing rule
clear of its edge, so an npc that ends at its edge is named beside a neighbour that keeps 0.135 µm clear, and an
nwell pulled back inside the edge is named beside a mirror of itself:

```
icsv_inv_1|icsv_inv_1 N|FN (1.440, 1.650): nwell.2a: nwell gap 0.380 um across the seam, needs 1.270 um; icsv_inv_1 nwell stops 0.190 um inside its right edge
```

A side-by-side subject is `LEFT|RIGHT` with the two orientations, and its place is in the pair's frame, the left
frame's corner at (0, 0). A stacked subject is `FIRST/SECOND` with the orientations and the second cell's x offset in
µm, the first cell in the row of orientation N and the second in the flipped row. Its place is in the first cell's
frame, so y = 0 is the bottom rail and the row height is the top rail.

`abut` keeps only the shapes within the spacing rule of each seam, widened by the farthest that any cell of the
library draws that layer past its edge. It checks each group of layers apart, and keeps each distinct edge strip
and each distinct one-site window along a rail once, so its time follows the number of distinct strips. `--jobs`
sets its threads, one for each core unless you say.

A stacked window is one site of a cell along one rail. Across the rail it holds every shape within the layer's
spacing rule of the rail, widened in the same way. Along the rail it holds every shape within the largest
spacing rule of the group on either side of the site. On icsv the nwell depth is nwell.2a's 1.270 µm and the
nwell's 0.190 µm past the side edges, so a window along the top rail holds every nwell shape above y = 1.870 µm.
A pair of windows reports every fault that reaches its site, placed at the fault's start or at the site's start,
whichever is later. Until commit afbf303 a window reported only the faults that started inside its site. An nwell
gap across the rail that ran the whole width of the cell started outside every site, so it was never reported. `--write rows.gds` writes every side-by-side pair as a row of
its own between two taps named by `--tap` (default `icsv_tap`), each row a structure that places the four cells.

### How wells grows the reach

`wells` checks the top structures that place other structures, such as the rows that `abut --write` lays and a
routed block, each as one subject. A lone cell is not a subject. A p-tap is a licon under li1 on tap or diffusion in
psdm outside nwell, and an n-tap the same in nsdm inside nwell, as the tech file's `cifinput` style reads them. Each
reach grows from its taps' licons in the steps of the tech file's `ptap_reach` and `ntap_reach` blocks, with the
well mask applied after each step, so it is a square of 14.915 µm about the licon edge that never crosses a well
edge. Every piece of ndiff outside the p-tap reach (LU.2), every piece of pdiff outside the n-tap reach (LU.3) and
every nwell without an n-tap (nwell.4) is a finding. Deep nwell stops the command with exit status 2.

### What abut and wells leave out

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

### How lefgds compares a LEF with its layout

A cell's outline is its areaid.standardc box, as in `abut`. Where the layout also draws the boundary layer
(235/4), that box must match as well. The LEF box runs from minus ORIGIN to SIZE minus ORIGIN, and its width and
height must each be a whole number of the macro's SITE. The SITE comes from the LEF itself or from `--site-lef`
(`lef/icsv_site.lef` unless you name another), and a SITE that neither defines stops the run with exit status 2.
sky130_fd_sc_hd draws its outline on 236/0, a layer that the tech file's GDS style does not write, so only
areaid.standardc is compared there.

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

### How access finds a landing

The tracks file's `li1 X` line gives the x of each li1 track and its `met1 Y` line the y of each met1 track. A
`make_tracks` line of the flow's platforms gives both axes of its layer, and both forms may stand in one file. The
crossings are taken in the macro's own coordinates, from its lower-left corner, as for a cell placed where the row
starts on the tracks' origin. In icsv and hd the track pitch equals the site width and the tracks lie symmetric
within each row, so a cell placed at another site or flipped sees the same crossings. A macro whose crossings move
when it is flipped is named on standard error.

The vias are every VIA of the technology LEF whose layers are li1, mcon and met1, five in the kit's file. A via
lands at a crossing when its li1 lies inside the pin's li1, edges touching included, and its met1 keeps met1.2
(0.14 µm in the tech file) from the met1 of every other pin, the rails included, and of the OBS, measured corner
to corner. A signal pin passes when one crossing has a via that lands. A pin with met1 also passes where a crossing
lies on its met1. Power and ground pins are the rails and are not checked. A signal pin with neither li1 nor met1
is named on standard error and not checked.

For a failing pin, the finding names the nearest crossing (the best of those on the pin's li1, or else the one
closest to it), the via that comes closest to landing there, and what blocks it. That is how far the via's li1
reaches past the pin's li1, as the largest distance from any point of it to the pin's li1, rounded up to the next
nanometre, and the nearest met1 closer than met1.2. A via is refused wherever any of its li1 lies outside the
pin's li1, also where the pin is two rectangles with a gap under the via. With
`--crossings`, `access` also lists each crossing on each pin's li1 on standard error, with the via that lands
there or with what blocks the best one.

`access` checks only the crossings. OpenROAD's detailed router also tries points off the tracks, such as half
tracks and the centre of a pin shape, so a pin that `access` reports may still be routed. mcon spacing to other
cuts and li1 routing are not checked.

### How models predicts a name

`models` reads the `device` lines of the tech file's first extract style, in its default variant. A
`device msubcircuit` line gives the model that extraction writes for some Magic types, with size conditions such as
`w<0.42`. The tech file's first `cifinput` style, the one that reads the kit's GDS, says which types are read under
the standard-cell area (areaid.standardc) and which elsewhere. For each device, `models` takes the types that extract
as its netlisted model, keeps those that can be drawn where the device is, and predicts the models of every line for
those types whose conditions its size meets. The netlisted model must be one of them.

Every device is taken as drawn under areaid.standardc, as in a standard cell. Give `--outside-standard-cell` for
other layouts. M elements may name their model by the kit CDL's short name, such as `nfet_01v8`. Sizes are in
micrometres, as the kit's subcircuit models take them, so `w=360000u` is 0.36 µm and `w=0.36u` is a unit-scale
finding. The least legal width and length are the smallest values of the tech file's rules diff/tap.2 and
poly.1a. A size a million times that or more is also a unit-scale finding.

Calls of the netlists' own subcircuits, devices of classes without size conditions (such as the kit's poly resistor,
an `rsubcircuit`) and elements other than M and X are counted on standard error and not checked.

### On icsv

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
In `make sieve` on commit a533948, `lefgds` checked the six cells with their 25 pins and `access` their 13 signal
pins, and neither found anything.

`make check` also runs `icsieve wells build/block/6_final.gds` on the routed block (`make block-wells`). On commit
261a86d, `abut` checked the six cells in 144 seams side by side and 780 stackings and found nothing, and `wells`
found every diffusion of the 144 rows, and of the block, within reach. `make sieve` in the CI run of commit
a70741f, whose stacked windows see the faults described under "How abut places cells", again found nothing in
`abut` and `wells`.

#### One pin worked by hand

The output LO of icsv_conb_1 shows both a crossing that lands and one that is blocked. Its LEF gives two li1
rectangles, (0.155, 1.210) to (1.125, 1.380) and (0.180, 0.445) to (0.350, 1.380). The li1 tracks of the cell lie at
x = 0.24, 0.72 and 1.20 µm and the met1 tracks at y = 0.185 + 0.37 k µm. Four crossings lie on the pin's li1,
three on the column at x = 0.24 and one on the strip at x = 0.72. The strip ends at x = 1.125, short of the track at
1.20. The kit's via L1M1_PR, as the hs technology LEF gives it, holds 0.17 by 0.17 µm of li1 and of mcon, so the
mcon has no li1 enclosure, and 0.29 by 0.23 µm of met1. The other four mcon vias have the same li1 square.

| crossing | li1 of the via (µm) | against the pin's li1 | met1 of the via against the nearest other met1 | by hand | `access --crossings` |
|---|---|---|---|---|---|
| (0.240, 0.555) | x 0.155 to 0.325 | 0.025 µm left of the column's edge at x = 0.180 | | blocked by 0.025 µm | blocked, li1 reaches 0.025 um past |
| (0.240, 0.925) | x 0.155 to 0.325 | 0.025 µm left of the column's edge | | blocked by 0.025 µm | blocked, li1 reaches 0.025 um past |
| (0.240, 1.295) | (0.155, 1.210) to (0.325, 1.380) | inside, on the strip's left, bottom and top edges | bottom at y = 1.180, 0.940 µm above VGND's top at 0.240 | lands | lands |
| (0.720, 1.295) | (0.635, 1.210) to (0.805, 1.380) | inside, on the strip's bottom and top edges | 0.940 µm from VGND | lands | lands |

The via's met1 runs from y = 1.180 to 1.410, 1.680 µm from VPWR's bottom at 3.090, and the cell has no met1 OBS,
so met1.2 blocks none of them. The listing came from `icsieve access build/lef --tracks build/tracks/tracks.info
--tech-lef $FLOW_HOME/platforms/sky130hs/lef/sky130_fd_sc_hs.tlef --crossings` on commit a533948.

A failing pin of hd checks the other side. B1 of sky130_fd_sc_hd__a2bb2o_2 is li1 from x = 3.730 to 3.990 µm. Of
hd's li1 tracks at x = 0.23 + 0.46 k µm, only x = 3.91 lies on it, and the via's li1 there runs from 3.825 to
3.995, 0.005 µm past the pin's right edge. `access` reports `0 of 3 crossings on the pin's li1 land an mcon` at
(3.910, 0.850), with the li1 reaching 0.005 um past, and the three crossings are those at y = 0.85, 1.19 and 1.53,
the met1 tracks of hd between the pin's ends at 0.765 and 1.655.

`models` reads every cell's schematic except the tap's. The tap's schematic ties its wells through `ntap1` and
`ptap1` elements, which sign-off's lvs reads as wires. No sky130 extraction names them, so `models` reports both,
and the row `icsieve:models:icsv_tap` of `signoff/pending` records that the tap is left out.

The kit's own tap, sky130_fd_sc_hd__tapvpwrvgnd_1, is a subcircuit with no device. The same was tried for icsv_tap,
with its four ports and no element, in `signoff run signoff/icsv.toml --only lvs,lef,routed,spec` on commit
9a3b59e. lvs ("0 devices and 4 ports match"), lef and routed passed. The spec check failed both rows of the tap's
bench, because it no longer takes `cells/icsv_tap.rc.spice` as the tap's extraction: "2 nets in the layout, 4 in
the schematic". A schematic of VGND and VPWR alone, as the kit's tap has, was not tried, because the bench needs
VPB and VNB as ports to measure the ties. The tap therefore keeps its ties.

### On sky130_fd_sc_hd

`make hd-report` runs the seven commands on the kit's merged GDS, CDL, SPICE and LEF and writes
`doc/hd_findings.txt`, which CI prints and which does not gate it. A command that cannot run fails the report.
`abut` runs with site unithd from the kit's tech LEF, `sky130_fd_sc_hd__nom.tlef`, as it ships, and with
sky130_fd_sc_hd__tapvpwrvgnd_1 as the tap. `wells` runs on the 1,936 rows that `abut --write` lays for 22 cells,
every 20th cell of the LEF and the tap, since rows of all 430 cells would fill a GDS file of some 250 MB. The table
gives the findings of `make hd-report` on commit 5a71af7 for the first three commands, on commit d4baaa3 for
`abut` and `wells`, and on commit a533948 for `lefgds` and `access`. Until commit dc5e93d the script copied unithd's SITE statement out of the tech LEF into a file
of its own. `make hd-report` on commit dc5e93d, given the tech LEF as it ships, gave the same findings line for line.

| command | subjects | findings |
|---|---|---|
| `names` | 446 structure names | none |
| `grid` | 446 structures | 16 points off the 5 nm grid in 9 cells |
| `models` | 13,747 devices in the CDL and the SPICE | none |
| `abut` | 430 cells in 739,600 seams side by side and 17,534,540 stackings | 156 npc.2 gaps side by side |
| `wells` | 1,936 rows | none |
| `lefgds` | 437 cells with 3,526 pins | none |
| `access` | 1,763 signal pins | 160 pins of 95 cells with no crossing where an mcon lands |

Every off-grid point lies on a label or pin purpose, none on a mask layer. Twelve are text labels on 64/5, 64/59
and 68/5, such as VPWR at y = 2.598 µm in the seven lpflow_lsbuf isowell cells. The other four are the corners of
a SUBPIN shape (122/16) in sky130_fd_sc_hd__a2111oi_1, from y = -0.067 to 0.103 µm. The plan asks for labels on
the grid as well as shapes, so these stand as findings.

All 156 findings are npc gaps between sky130_fd_sc_hd__and2_0 or sky130_fd_sc_hd__conb_1 and one of 59 other
cells, 136 seams with and2_0 and 20 with conb_1. The 59 draw npc up to a side edge. and2_0 keeps its npc 0.160 µm
inside its left edge and conb_1 0.255 µm inside both edges, which leaves a gap below npc.2's 0.27 µm, so `abut`
names and2_0 or conb_1 as the cause. The seven lpflow_lsbuf isowell cells are two rows high and
were not placed.

`lefgds` and `access` ran in `make hd-report` on commit a533948. `lefgds` found every hd pin inside labelled
metal and every drawn li1 and met1 under a PIN or an OBS. It left out the shapes of 894 pins on other layers, the
VPB and VNB body pins on nwell and pwell. `access` ran with hd's `tracks.info` from the kit's OpenLane folder
(li1 tracks at x = 0.23 + 0.46 k µm, met1 tracks at y = 0.17 + 0.34 k µm) and the vias of the kit's tech LEF. Every
one of its 160 findings is an mcon whose li1 would stick out of the pin at the best crossing, by 0.005 µm for 48
pins and by up to 0.170 µm. For 8 of them met1.2 also blocks the crossing, and 27 pins have no crossing on their li1
at all. hd's pins are not drawn on li1 tracks, and its router reaches them off the tracks (see "How access finds a
landing"), so these findings say where hd breaks icsv's rule of a landing at a crossing, not that hd cannot be
routed. The two probe cells' X pins, on met3 to met5, were not checked.

The kit's CDL names its 209 narrow nfets (207 of 0.36 µm and 2 of 0.39 µm) special_nfet_01v8 and its two 0.36 µm
hvt pfets special_pfet_01v8_hvt, and so does its SPICE. `models` predicts the same names for all of them.

The times below are the median of five runs of the release build of commit 122bf9a on this machine, with the files
in the page cache.

| command | input | time (s) | peak memory (MB) |
|---|---|---|---|
| `names` | the merged GDS, 4.2 MB | 0.14 | 21 |
| `grid` | the merged GDS, 4.2 MB | 0.12 | 28 |
| `models` | the CDL and the SPICE, 1.0 and 0.9 MB | 0.21 | 19 |
| `lefgds` | the merged LEF and GDS, 1.4 and 4.2 MB | 0.95 | 32 |
| `access` | the merged LEF, 1.4 MB | 1.31 | 18 |

The rows of `lefgds` and `access` are the median of five runs of the release build of commit a533948, timed the
same way. Both run on one thread.

`abut` on the whole library took 7.46 s of wall time on all 8 cores of this machine in that run of commit d4baaa3,
within the 30 s the plan aims at. Its side-by-side pass took 1.66 s, which is 0.0180 ms of one thread per seam,
counted as the pass's wall time times its 8 threads over 739,600 seams. `abut` checks each distinct pair of edge
strips once, and hd's 739,600 seams hold 428,771 distinct pairs. In the same run the kit's KLayout deck, with its
front-end and back-end checks on one thread, took 60.4 ms of processor time per seam on 300 of the same seams,
every 2465th in `abut`'s order, after a run on one seam was taken off for its start-up. The deck therefore took
about 3,400 times as long per seam (3,356 in that run). Four runs of `make hd-report` on all 8 cores, on commits
57e8bd0, 261a86d, dbd987a and d4baaa3, gave ratios of 3,742, 4,963, 3,991 and 3,356, since both times vary from
run to run.

Per thread, `abut` runs faster on fewer threads, so the ratio depends on the cores it is given. The table sets the
run above beside the `make hd-report` step of the 2-core CI run of commit b1ef138 (see "CI time").

| run | threads | `abut` wall time (s) | side-by-side pass (s) | ms of one thread per seam | deck, ms per seam | ratio |
|---|---|---|---|---|---|---|
| `make hd-report`, commit d4baaa3 | 8 | 7.46 | 1.66 | 0.0180 | 60.4 | 3,356 |
| `.ci/run` held to 2 cores, commit b1ef138 | 2 | 15.05 | 3.03 | 0.0082 | 69.73 | 8,504 |

Commit afbf303 made each stacked window report every fault that reaches its site and added the necks (see "How
abut places cells"). `make hd-report` gave the same 156 findings before and after, and `abut` took longer, mostly
in its stacked pass. The rows below ran on all 8 cores of this machine while nothing else ran. The last two rows
are the median of five runs of `abut` alone on the whole library, the two builds taken in turn.

| run | commit | `abut` wall time (s) | stacked pass (s) |
|---|---|---|---|
| `make hd-report` | 98b248f | 3.35 | 2.45 |
| `make hd-report`, the run in `doc/hd_findings.txt` | afbf303 | 5.20 | 4.18 |
| `make hd-report`, a second run | afbf303 | 4.92 | 3.69 |
| `abut` alone, median of five | 98b248f | 4.21 | 3.11 |
| `abut` alone, median of five | afbf303 | 4.79 | 3.61 |

The deck also ran on the first 40 seams that `abut` reports. It marks npc.2 at each of them, at the same distance
to 1 nm and at `abut`'s place, and marks nothing else there. On the 300 sampled seams it marks one fault, an m1.6
metal area. A run on the same sample while the script was written placed that marker on an m1 island inside
sky130_fd_sc_hd__tapvgnd2_1, clear of both its side edges, so it is a fault of that cell alone.

`abut --write` writes each row as it lays it and prints `icsieve abut: wrote N of M rows` at every tenth of the
rows, so the time it takes grows in proportion to the rows. The rows of the whole library, 739,600 of them, fill a
file of 247 MB. Before commit 4772d50 the writer compared every structure with every reference, so its time grew
with the square of the rows, and it held every row in memory until it had encoded them all. The table gives one
run of each with `--jobs 8` on this machine, which other work shared. The lists take every 20th, 10th
and 5th MACRO of the kit's LEF, counting from the first, leave out the one lpflow_lsbuf cell that each of them
picks and add the tap, which gives 22, 44 and 88 cells. The writing is the time between the stacked pass's line
and the `wrote N rows` line on standard error. Both commits wrote the same bytes for each of the three lists. The
run of the whole library on commit 42a61fb was stopped by `timeout 900` while it was still writing. It held 588 MB
at the stop and left no file.

| run | commit | rows | file size (MB) | wall time (s) | writing (s) | peak memory (MB) |
|---|---|---|---|---|---|---|
| 22 cells | 42a61fb | 1,936 | 0.81 | 0.49 | 0.04 | 25.8 |
| 22 cells | 4772d50 | 1,936 | 0.81 | 0.49 | 0.02 | 24.8 |
| 44 cells | 42a61fb | 7,744 | 2.92 | 1.68 | 0.99 | 33.9 |
| 44 cells | 4772d50 | 7,744 | 2.92 | 0.89 | 0.10 | 27.0 |
| 88 cells | 42a61fb | 30,976 | 10.96 | 20.01 | 18.31 | 81.4 |
| 88 cells | 4772d50 | 30,976 | 10.96 | 2.13 | 0.43 | 34.2 |
| whole library, 430 cells | 42a61fb | 739,600 | no file | 900, stopped | over 887, stopped | 588 at the stop |
| whole library, 430 cells | 4772d50 | 739,600 | 247.2 | 13.39 | 6.29 | 101.6 |

Each cell is written with the structures that it places, once for each name, so the rows of
sky130_fd_sc_hd__macro_sparecell hold its seven cells. Two cells that place different structures of one name
stop the run, since one file cannot hold both.

`wells` looks up each row's cells and references through an index of the file, so its time also grows in
proportion to the rows. Before commit e7c3cd5 each row's flattening searched every reference and every structure
name of the file. The table gives one run of `wells` on the rows of the three lists above, the two builds taken
in turn on this machine while other work shared it.

| rows | commit | wall time (s) | peak memory (MB) |
|---|---|---|---|
| 1,936 | 81eedbb | 2.29 | 16.2 |
| 1,936 | e7c3cd5 | 1.28 | 16.5 |
| 7,744 | 81eedbb | 11.42 | 50.2 |
| 7,744 | e7c3cd5 | 6.05 | 50.6 |
| 30,976 | 81eedbb | 149.32 | 183.9 |
| 30,976 | e7c3cd5 | 27.05 | 183.4 |

## The library

| cell | function | sites | area (µm²) | devices (W/L in µm) |
|---|---|---|---|---|
| icsv_inv_1 | Y = !A | 3 | 4.7952 | nfet_01v8 0.74/0.15, pfet_01v8 1.12/0.15 |
| icsv_nand2_1 | Y = !(A & B) | 3 | 4.7952 | nfet_01v8 0.74/0.15 ×2 in series, pfet_01v8 1.12/0.15 ×2 |
| icsv_aoi21_1 | Y = !((A1 & A2) \| B1) | 4 | 6.3936 | nfet_01v8 0.74/0.15 ×2 (A1, A2), special_nfet_01v8 0.36/0.15 (B1), pfet_01v8 1.12/0.15 ×3 |
| icsv_buf_2 | X = A | 5 | 7.992 | nfet_01v8 0.74/0.15 ×3, pfet_01v8 1.12/0.15 ×3 (one of each for A, two in parallel for X) |
| icsv_conb_1 | HI = 1, LO = 0 | 3 | 4.7952 | special_nfet_01v8 0.36/0.15, pfet_01v8 0.42/0.15 |
| icsv_tap | ties the substrate (VNB) to VGND and the nwell (VPB) to VPWR | 1 | 1.5984 | none |

The areas are those that `signoff run signoff/icsv.toml` measured on commit ccfdb34, and icsv_buf_2's on commit
38502bf. Each meets its locked goal.
An nfet narrower than 0.42 µm is drawn under areaid.standardc, where Magic extracts it as
`sky130_fd_pr__special_nfet_01v8`, so the schematic names that model.

| cell | inputs | outputs |
|---|---|---|
| icsv_inv_1 | A | Y |
| icsv_nand2_1 | A, B | Y |
| icsv_aoi21_1 | A1, A2, B1 | Y |
| icsv_buf_2 | A | X |
| icsv_conb_1 | | HI, LO |
| icsv_tap | | |

The tap's ports are VGND, VNB, VPB and VPWR. Its schematic ties VNB to VGND and VPB to VPWR through tap devices.

Every signal pin is on li1 and holds an mcon landing at a crossing of an li1 track and a met1 track. Every cell has
VGND and VPWR on met1 with li1 under them. VNB and VPB, the body of the nfets and the pfets, are labels on the
substrate and the nwell, tied by the tap. They are ports of the schematic but not of the LEF, because the routing
platform's technology LEF has no well layers. `signoff/icsv.toml` states the port order of each such cell for that
reason.

## How a cell is drawn

`template/icsv.toml` holds every number that the cells share: the row and site, the tracks, the rails, the nwell, the
implants, the rail bands, the tap's edges and the vertical budget of a logic cell. No rail, well or implant number is
written anywhere else. Every other distance is a rule value that `icsv-gen` reads from the kit's Magic tech file and
KLayout deck at run time, so a layer or rule that cannot be found stops the generator.

In the inverter, the NAND and the AOI, the nfets stand against the top of their band and the pfets against the bottom
of theirs, next to the gate contact row at y = 1.360 µm. No gate contact stands closer to a side edge than half of npc.2 plus Magic's npc grow
(0.235 µm), so that the npc and poly head of a mirrored neighbour stay clear. Each input pin spreads from its gate
contact to an mcon landing at the crossing of an li1 track and the nearest met1 track. Contacts are stacked as many as
fit between the li1 rails and the diffusion ends, and a column beneath an input pad is cut short to keep li.3 to the
pad. npc pieces closer than npc.2 are merged, as Magic merges them when it writes GDS.

The inverter's single gate stands flush with the right edge, so that its drain column meets the output's track at
x = 1.200 µm, and its gate contact is on a poly head at the left.

The NAND's two gates stand on the inner site boundaries, so that the middle column meets the track at x = 0.720 µm.
Its gate contacts are on poly heads over the end columns, and the output runs down the middle track, between the two
input pads, to the right-hand nfet contact.

The AOI's gates B1, A1 and A2 stand on the site boundaries. B1's 0.36 µm nfet keeps to the bottom of the band, so its
gate contact sits lower than the others, over the first column. The output rises between the pads of B1 and A1 and
turns back over B1's pad to the first pfet column. The inner pfet node passes beneath the VPWR contacts, which are cut
short. A1's contact stands on its own gate, with licon.8a at the top and bottom of its head, because a head centred
between two gates at the 0.48 µm pitch would come within poly.2 of the next gate.

The buffer is two inverters on one diffusion. The output stage's two fingers stand at the left, around the output
column at x = 0.720 µm, and the input stage at the right, with the gates on the first three inner site boundaries.
The fingers are joined by poly across the contact row and contacted on a head beside the second finger, placed as far
right as poly.2 to A's gate allows. From that contact the inner node runs right on li1 to the input stage's drain
column. A's contact stands past the end of the diffusion, which is why the cell needs a fifth site. The output
crosses the contact row one li.3 space left of the fingers' contact, and the nfet contacts beside that contact are
cut short.

The tie cell's nfet stands at the left, against the VGND rail's li1, and its pfet at the right, against the VPWR
rail's li1. Each device drives the other's gate. LO crosses the cell on the met1 track at y = 1.295 µm and HI on the
one at y = 2.035 µm, so the two nets never meet on li1.

The tap has a p-tap under psdm and an n-tap under nsdm and nwell, each tied to its rail through an li1 strip of 0.31 µm,
which leaves half of li.3 to each side of the site. Each tap's two licons sit at its rail's end, so that the strip
from the rail is short. The tap keeps the logic cells' implants in the rail bands, so that a flipped row above or
below never counter-dopes it.

Before a cell is written, the generator checks the li1 of every pair of nets against li.3 and the gate contacts against
licon.14, each layer is merged into outlines, and a cell whose nsdm and psdm overlap, or whose layer would enclose a
hole, stops the generator. These checks guard the generator's own arithmetic. The kit's DRC is run by `signoff`.

The device construction follows OpenRAM's ptx: the poly pitch is the largest of the plain, contacted-poly and
contact-to-gate pitches (0.48 µm from the kit's rules), and the active length of n gates is 0.68 + 0.48 (n - 1) µm.

## Characterisation

`icsv-char` characterises each cell on the netlist that `signoff extract signoff/icsv.toml` writes, which is the
netlist that sign-off simulates too. It loads the kit's combined models (`libs.tech/combined/sky130.lib.spice`) at
each corner that the locked limits name, and runs one ngspice process for each cell at each corner, in its own
folder under `build/char`, with one thread. Workers run in parallel up to the number of cores, or as many as
`--jobs` gives, and each run is printed as it finishes. Sign-off reads `build/lib` and `build/verilog`.

| corner | process | supply (V) | temperature (°C) | Liberty |
|---|---|---|---|---|
| tt_025C_1v80 | tt | 1.8 | 25 | `lib/icsv_tt_025C_1v80.lib` |
| ss_100C_1v60 | ss | 1.6 | 100 | `lib/icsv_ss_100C_1v60.lib` |

Every arc has NLDM tables of 7 by 7 over input transition and output load. The grid of each drive strength is in
`cells/characterise.toml`, and a cell takes the grid of the drive that ends its name. Drive 1 spans 10 ps to 1.5 ns
and 0.5 fF to 74.2 fF, and drive 2 takes the same transitions and twice the loads. Each output's max_capacitance and max_transition are the
last load and transition of its grid, and the library's default_max_transition is the least of those transitions, so
that the flow's repair steps keep every slew and load inside the tables. Delay tables name their input axis
input_net_transition and power tables input_transition_time, as Liberty defines them. The header states the thresholds (delay at 50 %, transition from 20 % to 80 %) and the
driver, a straight ramp, as a normalized driver waveform. Each edge runs in its own transient that starts from the
operating point before the edge, as sign-off's does, and the output must settle within 1 % of its rail before the
window ends, or the run fails.

| figure | how it is measured |
|---|---|
| delay, transition | at every grid point, for each side state in which the input moves the output; each entry takes the slowest side state |
| internal energy | supply energy over the edge's window, less the leakage over that window and, on a rising output, the load's C·V² |
| pin capacitance | charge that the input source gives over a full swing, divided by the supply, at the grid entry that `cells/characterise.toml` names, in the first side state in which the pin moves the output |
| leakage | supply current at the operating point of every input state, times the supply |

Each figure is kept to six significant digits. The Verilog of each cell holds its function and one path delay for
each arc, the tt cell_rise and cell_fall entries at the grid entry that `cells/characterise.toml` names (53.1 ps and
6.09 fF), rounded to 1 ps. Run `make copies` after a change that moves a view, and commit `lib/` and `verilog/`
with it, because sign-off compares them with the rebuilt ones.

The Liberty is built as a liberty-db 0.17.5 library and formatted by it. liberty-db writes its own first line,
`** Generated by liberty-db`, which OpenSTA and Yosys refuse, so `icsv-char` gives the library a two-line comment
in its place. Nothing else in its text is changed afterwards. `icsv-compare` and the second calculations read
Liberty with the crate's own reader, because liberty-db 0.17.5 keeps only the first of two timing groups with the same related pin, sense, type and
`when`, and reads a missing `time_unit` as 1 ns.

### Timing beside sky130_fd_sc_hd

`make compare` interpolates the delay of each arc at 50 ps input transition and 9.6 fF load from the committed tt
Liberty and from the kit's `sky130_fd_sc_hd__tt_025C_1v80.lib`. The table is its output on commit 5202d96, and the
icsv_buf_2 row on commit 38502bf.
A ratio below 1 means that the icsv cell is faster.

| icsv cell | kit cell | arc | icsv rise (ps) | kit rise (ps) | icsv fall (ps) | kit fall (ps) | rise ratio | fall ratio |
|---|---|---|---:|---:|---:|---:|---:|---:|
| icsv_inv_1 | sky130_fd_sc_hd__inv_1 | A to Y | 78.9 | 89.5 | 53.6 | 60.7 | 0.88 | 0.88 |
| icsv_nand2_1 | sky130_fd_sc_hd__nand2_1 | A to Y | 88.3 | 98.7 | 79.2 | 81.1 | 0.89 | 0.98 |
| icsv_nand2_1 | sky130_fd_sc_hd__nand2_1 | B to Y | 81.4 | 105.6 | 76.2 | 84.7 | 0.77 | 0.90 |
| icsv_nand2_1 | sky130_fd_sc_hd__nand2_1 | mean of 2 arcs | 84.9 | 102.2 | 77.7 | 82.9 | 0.83 | 0.94 |
| icsv_aoi21_1 | sky130_fd_sc_hd__a21oi_1 | A1 to Y | 162.6 | 215.5 | 86.8 | 91.5 | 0.75 | 0.95 |
| icsv_aoi21_1 | sky130_fd_sc_hd__a21oi_1 | A2 to Y | 177.3 | 234.0 | 89.6 | 95.8 | 0.76 | 0.94 |
| icsv_aoi21_1 | sky130_fd_sc_hd__a21oi_1 | B1 to Y | 155.9 | 208.8 | 83.9 | 61.5 | 0.75 | 1.36 |
| icsv_aoi21_1 | sky130_fd_sc_hd__a21oi_1 | mean of 3 arcs | 165.3 | 219.4 | 86.8 | 82.9 | 0.75 | 1.05 |
| icsv_buf_2 | sky130_fd_sc_hd__buf_2 | A to X | 85.2 | 117.7 | 96.6 | 134.7 | 0.72 | 0.72 |

icsv_aoi21_1's B1 falls 36 % slower than the kit's, because its B1 nfet is 0.36 µm wide where the kit's is
0.65 µm. icsv_buf_2 is faster partly because its input stage is as large as icsv_inv_1, where the kit's is
0.42 µm and 0.64 µm, so its input capacitance is 2.97 fF against the kit's 1.73 fF. The kit's SPICE netlists of these cells use high-threshold pfets (pfet_01v8_hvt), which is one reason that
their rise delays are longer. Note that the kit's tables come from its own characterisation, not from the netlist that `signoff extract`
gives, so the ratios compare two methods as well as two layouts.

### Second calculations

`cargo test --release -p characterizer --test second_calculation -- --nocapture`, run after `make characterise`,
computes one figure of each kind that sign-off does not re-simulate in a second way and compares it with the tt
Liberty. Input capacitance is W·L·Cox of each gate with its overlap and fringe capacitance, from the model cards,
plus the extracted wiring on the pin. The inverter's delay is 0.69·R·C, with R = ¾·VDD/Idsat from a DC run of each
transistor alone, C from the load and the extracted output capacitance, plus a share of the input ramp. Internal
energy is C·V² of the output's own capacitance at the smallest transition. Leakage is the off transistor's current
at the supply. A figure passes within a factor of √2, so a figure off by a factor of 2 fails, and the delay and
leakage checks also fail if the other edge or input state would pass.

The energy of each edge is also simulated a second way, in one ngspice run of the extracted inverter at the
smallest transition and load. A rises and falls 2 ns later, and ngspice integrates the VPWR current over a 2 ns
window around each edge. The edge's energy is VDD times that charge, less the leakage over the window and, on the
rising output, the load's C·V². The output must have settled within 1 % of the supply at each window's end.
rise_power must match the rising output and fall_power the falling output, each within √2 and of the same sign,
and each must lie outside √2 of the other edge's figure. fall_power is negative at this point, because charge
flows back into VPWR as A rises. The test also exchanges the two tables in a copy of the Liberty and fails unless
that copy is refused. This run uses the characteriser's netlist, models and simulator, so it checks the windows,
the edges, the signs, the units and the subtractions, and the C·V² row above checks the size independently.

| figure | point | second value | Liberty | ratio |
|---|---|---|---|---|
| icsv_inv_1 A capacitance (fF) | tt | 3.203 | 2.831 | 0.884 |
| icsv_nand2_1 A capacitance (fF) | tt | 3.156 | 2.740 | 0.868 |
| icsv_nand2_1 B capacitance (fF) | tt | 3.157 | 2.820 | 0.893 |
| icsv_aoi21_1 A1 capacitance (fF) | tt | 3.185 | 2.822 | 0.886 |
| icsv_aoi21_1 A2 capacitance (fF) | tt | 3.164 | 2.706 | 0.855 |
| icsv_aoi21_1 B1 capacitance (fF) | tt | 2.574 | 2.349 | 0.913 |
| icsv_inv_1 cell_fall (ps) | 10 ps, 32.2 fF | 95.6 | 101.2 | 1.059 |
| icsv_inv_1 cell_rise (ps) | 10 ps, 32.2 fF | 156.0 | 175.0 | 1.122 |
| icsv_inv_1 rise plus fall energy (fJ) | 10 ps, 0.5 fF | 5.585 | 6.426 | 1.151 |
| icsv_inv_1 rise_power (fJ) | 10 ps, 0.5 fF | 7.653 | 7.654 | 1.000 |
| icsv_inv_1 fall_power (fJ) | 10 ps, 0.5 fF | -1.228 | -1.227 | 0.999 |
| icsv_inv_1 leakage with A high (nW) | tt | 0.5268 | 0.5268 | 1.000 |
| icsv_inv_1 leakage with A low (nW) | tt | 0.003498 | 0.003498 | 1.000 |

The ratios are from that test on commit 5202d96, and the rise_power and fall_power rows from that test on commit
b283359. The leakage rows agree exactly because the second run uses
the same model at the same bias, so they check the state, the unit and the sign rather than the model.

## The tie cell's start-up

icsv_conb_1 has no inputs, so two benches of its own show that its outputs settle. `benches/conb_start.sp` ramps
VPWR from 0 V with every node of the extracted cell at 0 V, and reports each output after 40 ns as a share of the
supply. `benches/conb_upset.sp` starts from the wrong state, HI at 0 V and LO at the supply, where both devices are
off, and reports each output after 200 µs. That window is the bench's own choice, about ten times the slowest recovery
seen at the locked corners. Sign-off runs both benches at both corners through the `[[spec]]` rows in
`signoff/icsv.toml`, each bounded to within 10 % of the output's rail.

| row | start | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|---|
| conb_high | every node at 0 V | 1.000 | 1.000 |
| conb_low | every node at 0 V | 0.000 | 0.000 |
| conb_high_upset | HI at 0 V, LO at the supply | 1.000 | 1.000 |
| conb_low_upset | HI at 0 V, LO at the supply | 0.000 | 0.000 |

From the wrong state the cell recovers through leakage alone, so it is slow. HI passes 90 % of the supply after
21.6 µs at tt_025C_1v80 and 4.1 µs at ss_100C_1v60, as `conb_upset` reports in `recovery_us`. A colder corner
leaks less and would recover later. It was not run, because the locked corners are these two.

The values are from `signoff run signoff/icsv.toml` on commit f16e428, and the recovery times are in the run logs
of `conb_upset` from that run.

## The tap's ties

`benches/tap_ties.sp` forces 1 mA through each tie of icsv_tap and reports how far each body moves from its rail.
The bound is the kit's own one-site tap, `sky130_fd_sc_hd__tapvpwrvgnd_1`, run through the same bench, so icsv_tap
must tie each well at least as firmly. Each `[[spec]]` row's bound is the kit tap's drop rounded up to 0.1 mV.

| row | tie | icsv_tap, tt_025C_1v80 (mV) | icsv_tap, ss_100C_1v60 (mV) | kit tap (mV) | bound (mV) |
|---|---|---|---|---|---|
| tap_vpb_tie | VPB to VPWR | 117.972 | 117.972 | 122.974 | 123.0 |
| tap_vnb_tie | VNB to VGND | 317.995 | 317.995 | 617.410 | 617.5 |

Sign-off extracts the tap, which has no transistor, with each tie as a 1 mΩ wire, even with `parasitics = "rc"`.
So the bench runs on tie netlists counted from the layout, `cells/icsv_tap.rc.spice` for icsv_tap, which `extracted`
names for the tap, and `benches/sky130_fd_sc_hd__tapvpwrvgnd_1.rc.spice` for the kit's tap. Both are counted by
one rule with the typical values of the extract section of the kit's Magic tech file. A tie is the rail's mcon,
then the li1 from the mcon's centre to the nearest licon, then the licons as a ladder with the li1 between them.
Squares are counted along the strip's centreline, each stretch over the width of the li1 that it runs in. Well
and substrate resistance is left out, so the real drops are larger. The drops do not change with the corner,
because the netlists hold resistors only.

| resistor | icsv_tap n-tie (Ω) | kit n-tie (Ω) | icsv_tap p-tie (Ω) | kit p-tie (Ω) |
|---|---|---|---|---|
| mcon | 9.3 | 9.3 | 9.3 | 9.3 |
| li1 from the mcon to the first licon | 14.45 (1.129 squares) | 18.03 (1.409 squares) | 14.45 (1.129 squares) | 23.11 (1.805 squares) |
| first licon | 185 | 185 | 585 | 585 |
| li1 to the second licon | 7.02 (0.548 square) | 13.02 (1.017 squares) | 7.02 (0.548 square) | none |
| second licon | 185 | 185 | 585 | none |
| tie | 117.97 | 122.97 | 317.99 | 617.41 |

The n-tie's margin over the kit's is 5.0 Ω, or 4 %. It comes from a wider strip (0.31 µm against the kit's 0.29 µm)
and the licons at the top of the n-tap, 0.195 µm of strip from the rail's edge where the kit's first licon is
0.355 µm away. icsv_tap's first layout, with 0.17 µm strips and its licons centred on each tap, counted 130.09 Ω
and 329.07 Ω.

The generator's `ties` tests count both taps again from their layouts, icsv_tap from its drawing and the kit's
from the kit's GDS, and compare each tie with its netlist within 0.1 Ω. They also check that each bound is the
kit tap's drop rounded up. `make kit-tap` runs the kit's netlist through the bench and prints its two drops. The
icsv figures are from `signoff run signoff/icsv.toml` on commit b283359, and the kit's from `make kit-tap` on the
same commit.

## The routed block

icsv_block is a small combinational design that is placed and routed with the icsv cells, so that sign-off can judge
the library in a real layout. It adds two 8-bit numbers with a carry, compares them without sign, and drives a
constant identity. Its RTL, constraints and flow settings are in `block/`.

| port | direction | bits | function |
|---|---|---|---|
| a | input | 8 | first operand |
| b | input | 8 | second operand |
| carry_in | input | 1 | carry into bit 0 |
| sum | output | 8 | a + b + carry_in, low 8 bits |
| carry_out | output | 1 | carry out of bit 7 |
| a_less | output | 1 | 1 when a < b |
| a_equal | output | 1 | 1 when a = b |
| id | output | 8 | the constant 0xA5 |
| carry_echo | output | 1 | carry_in, passed on to a chained block |

Every row cell of the library has a reason to be in the block.

| cell | how it enters the block |
|---|---|
| icsv_inv_1, icsv_nand2_1, icsv_aoi21_1 | ABC maps the adder and the comparator onto them |
| icsv_conb_1 | the bits of `id` are constants, which synthesis ties to HI and LO |
| icsv_buf_2 | synthesis buffers `carry_echo`, a wire from port to port, and placement buffers every input and every output that a gate drives |
| icsv_tap | tapcell places it at the hs platform's distance of 14 µm, and it fills the gaps that remain until icsv_fill_1 exists |

The block has no clock pin, so `block/icsv_block.sdc` times it against a virtual clock of 5 ns, with 1 ns of input
delay and 1 ns of output delay on every port. The Liberty limits every transition to 1.5 ns, where its tables end.

### Running the flow

```
make block    # characterise the views, write the platform, then place and route into build/block
```

`make block` runs `make platform` first, which rebuilds the views and the characterisation as every target does,
builds `icsv-tracks` and writes the platform. It then deletes `build/block` and runs ORFS (`$FLOW_HOME/Makefile`) from
synthesis to the final report, on as many cores as `nproc` gives. The flow's seed, `OR_SEED`, is fixed at 1 in
`block/config.mk`. The flow's own `make lvs` is never called, because
it fails as installed, and sign-off runs LVS itself. `make test`, and so `make check`, runs `make block` first,
because some tests read the routed block.

| file | contents |
|---|---|
| `build/block/6_final.odb`, `build/block/6_final.gds` | the routed block, which `[routed]` in `signoff/icsv.toml` names |
| `build/block/reports/icsv/icsv_block/base/` | the flow's reports, among them `synth_stat.txt` and `6_finish.rpt` |
| `build/block/logs/icsv/icsv_block/base/` | the log of each step, with `6_report.log` last |
| `build/platform/icsv/` | the platform that the flow reads |

Sign-off's `routed` check reads the two final files. It checks that the block holds every row cell as now drawn,
runs Magic's and KLayout's DRC on the GDS, and compares the GDS with the block's netlist over the cells' schematics.
It does not judge the block's timing, antennas or density.

### The platform

`block/platform.sh` copies ORFS's sky130hs platform, which has the same 0.48 µm site and 0.37 µm met1 pitch as icsv,
to `build/platform/icsv` and puts the icsv cells in place of the hs cells. It is run afresh each time and fails on
the first missing input. `block/platform.mk` becomes the platform's `config.mk`.

| item | sky130hs | icsv |
|---|---|---|
| site | `unit` in the technology LEF | `icsv_333` from `build/lef/icsv_site.lef`, in place of the hs sites in a copy of the same technology LEF |
| cell LEF | `sky130_fd_sc_hs_merged.lef` | the LEF of every cell in `cells/library.toml`, merged into `icsv_merged.lef` |
| Liberty | `sky130_fd_sc_hs__tt_025C_1v80.lib` | `build/lib/icsv_tt_025C_1v80.lib` |
| GDS | `sky130_fd_sc_hs.gds` | `build/icsv.gds` |
| tie cells | sky130_fd_sc_hs__conb_1 HI and LO | icsv_conb_1 HI and LO |
| minimum buffer | sky130_fd_sc_hs__buf_4 | icsv_buf_2 |
| ABC driver cell | sky130_fd_sc_hs__buf_1 | icsv_inv_1 |
| tap and filler | tapvpwrvgnd_1 and fill_1 to fill_8 | icsv_tap |
| adder, latch and clock gate maps | the hs map files | none |
| cells left out of equivalence checks | sky130_fd_sc_hs__tapvpwrvgnd* | icsv_tap |
| tracks | hs `make_tracks.tcl` | written by `icsv-tracks` |
| KLayout technology | `sky130hs.lyt` and `sky130hs.lyp` | `icsv.lyt` and `icsv.lyp`, with the DEF layer suffixes in the tags that KLayout 0.30 reads |

ABC sizes its mapping against an input driven by icsv_inv_1, the weakest cell of the library, as hs does with its
weakest buffer. icsv_buf_2 would let it assume twice that drive.

The power grid, the tap rule and the routing layers are the hs platform's own. Its `pdn.tcl` lays met1 followpins
0.48 µm wide, which matches the icsv rails.

KLayout 0.30 ignores the older layer tags of the hs technology file, which would put every wire and via of the routed
block on layers that the kit does not have. The overlay writes those tags in the newer form and puts the die outline
on prBoundary. Before that change, sign-off's `routed` DRC passed a block whose wiring it could not see, and only its
LVS failed, so read a DRC pass on a routed block together with its LVS.

### The tracks

`icsv-tracks` writes the routing tracks from the li1 and met1 values of `template/icsv.toml` and the met2 to met5
lines of the hs platform's `make_tracks.tcl`.

```
target/release/icsv-tracks --template template/icsv.toml --platform $FLOW_HOME/platforms/sky130hs/make_tracks.tcl --out DIR
```

| layer | x offset (µm) | x pitch (µm) | y offset (µm) | y pitch (µm) | from |
|---|---|---|---|---|---|
| li1 | 0.24 | 0.48 | 0.185 | 0.37 | the template's li1 tracks, and its met1 tracks across them |
| met1 | 0.185 | 0.37 | 0.185 | 0.37 | the template's met1 tracks |
| met2 to met5 | | | | | the hs platform's lines as they are |

It writes `make_tracks.tcl`, which the flow sources at the floorplan, and `tracks.info` in OpenLane's format, one
line for each layer and direction, which `icsieve access` will read. A li1 or met1 line of the platform is replaced,
never copied. A missing file, a line that is not a `make_tracks` line with its four offsets and pitches, or a missing
layer from met2 to met5 stops it with exit status 2. The first line of `make_tracks.tcl` names both inputs.
`tracks.info` holds no comment line, so that a reader that takes each line as four fields reads all of it.

### Results

The figures below are from the clean-clone run of `.ci/run` on commit 9d7480b, on 8 cores. The run on 2 cores
wrote the same cell counts and the same worst path.

| cell | after synthesis | in the routed block | area in the block (µm²) |
|---|---:|---:|---:|
| icsv_nand2_1 | 76 | 76 | 364.44 |
| icsv_inv_1 | 55 | 55 | 263.74 |
| icsv_aoi21_1 | 32 | 32 | 204.60 |
| icsv_buf_2 | 9 | 29 | 231.77 |
| icsv_conb_1 | 2 | 8 | 38.36 |
| icsv_tap, by tapcell | | 22 | 35.16 |
| icsv_tap, as filler | | 562 | 898.30 |
| total | 174 | 784 | 2036.36 |

The synthesis counts are from `synth_stat.txt` and the routed ones from the components of `6_final.def`. Global
placement removed the 9 buffers of synthesis, among them the one on `carry_echo`, and put icsv_buf_2 on the 17 inputs
and on the 12 outputs that a gate drives. The floorplan gave each `id` bit a tie cell of its own.

| figure | value | source |
|---|---|---|
| die | 49.81 µm × 49.81 µm | `2_1_floorplan.log` |
| core | 47.04 µm × 43.29 µm, 2036.36 µm² in 13 rows | `2_1_floorplan.log` |
| logic and tap cells | 1138 µm², 56 % of the core | `3_3_place_gp.log` to `5_2_route.log` |
| detailed routing violations | 0 | `5_2_route.log`, `5_route_drc.rpt` |
| antenna violations | 0 nets, 0 pins | `5_2_route.log` |
| worst path at tt | carry_in to sum[5] through 14 cells, arrival 2.50 ns, slack 1.50 ns | `6_finish.rpt`, with parasitics from OpenRCX |

In that run, sign-off's `routed` passed every item: each of the six row cells is used as now drawn, Magic and KLayout
find no DRC violation, and LVS matches 738 devices.

### Second calculations for the block

`crates/characterizer/tests/block_figures.rs` runs in `make test` and computes the block's figures a second way.

| figure | second calculation | on commit 9d7480b | allowed |
|---|---|---|---|
| area and utilisation | the placed cells of `6_final.def`, each weighed by its LEF size, over the rows' sites | 1138.1 µm² and 2036.4 µm² filled, against the flow's 1138 µm² (56 %) and 2036 µm² (100 %) | 1 µm² and 1 % of the core |
| worst path delay | the slowest Liberty table delay of each cell, at its input slew and output load from OpenSTA's report of the final netlist with its SPEF | 1.4985 ns against OpenSTA's 1.4970 ns for the 14 cells | 3 % |

The same path summed at the other edge of every cell gives 1.3500 ns, 10 % short, and the test fails if that sum, or
twice the right one, would also pass. The test also checks that OpenSTA's arrival at four digits rounds to the
2.50 ns of the flow's own report.

### Step times

| step | 8 cores (s) | 2 cores (s) |
|---|---:|---:|
| the flow, as `make block` prints it inside `.ci/run` | 46 | 41 |
| `make block` in the built clone, after `rm -rf build/block` | 72 | 86 |

Each was timed on clean clones of commit 9d7480b, on 8 cores and under `taskset -c 0,1`, where `nproc` gives 2.
`make block` includes the views, extraction and characterisation that `make platform` reruns.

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

### The netgen test

`make netgen-lvs` extracts each cell's built GDS with Magic (`tests/lvs/extract.tcl`) and compares it with the cell's
schematic in netgen under the kit's own setup file, which keeps special_nfet_01v8 and nfet_01v8 apart
(`tests/lvs/compare.sh`). A cell passes only when netgen's report says that the circuits match uniquely, every pin
list is equivalent and no property differs. Run folders are `build/lvs/CELL`. `tests/lvs/test_compare.sh`, which
`make check` runs, tests the script on planted cases.

Two things in the script are worth knowing. Magic 8.3.629 reading icsv's GDS leaves some labels on polygon pins
without a port (HI of icsv_conb_1, X of icsv_buf_2, Y of icsv_aoi21_1), so the script makes every label a port and
prints which ones it made. The tap's schematic ties its wells through `ntap1` and `ptap1`, which the kit does not
define, so the script defines each as the zero-ohm resistor that Magic writes for a tie.

## Repository layout

| path | contents |
|---|---|
| `crates/geometry` | the Manhattan geometry core: rectangles, polygons and regions in nanometres |
| `crates/technology` | readers for the Magic tech file (layers, grid, rules, resistances, device lines and input types), the KLayout deck, the vias of a technology LEF and a tracks file |
| `crates/formats` | GDS through gds21 and LEF through lef21 |
| `crates/generator` | `icsv-gen`, one source file for each cell family, `icsv-tracks`, and the count of a tap's ties |
| `crates/characterizer` | `icsv-char`, its Liberty and Verilog writers, and `icsv-compare` |
| `crates/icsieve` | the `icsieve` checker, `hd_report.sh`, which writes `doc/hd_findings.txt`, and `deck_seams.py`, which runs the kit's KLayout deck on seams for that report |
| `template/icsv.toml` | the template |
| `cells/` | `library.toml` (names, ports, functions, sizes), the hand-written CDL of each cell, `characterise.toml` (the table grids) and the tap's tie netlist |
| `benches/` | SPICE testbenches that sign-off runs, and the kit tap's tie netlist that bounds the tap's bench |
| `block/` | the routed block's RTL, SDC and flow settings, and the platform overlay |
| `lef/`, `lib/`, `verilog/` | committed LEF, Liberty and Verilog, equal to the built ones |
| `signoff/` | `icsv.toml`, the locked `icsv.limits.toml`, and `pending` |
| `doc/design_review.rst` | the faults found in the plan, with their fixes and covers |
| `tests/cases/`, `tests/fixtures/` | test inputs and planted faults written here, and files taken from elsewhere |
| `tests/lvs/` | the netgen test: Magic extraction, netgen comparison and the script's own tests |
| `doc/hd_findings.txt` | icsieve's findings on sky130_fd_sc_hd, written by `make hd-report` |

The schematics in `cells/*.cdl` are written from each cell's function and sizes, never from the layout. When a change
moves a view, run `make copies` and commit the new `lef/`, `lib/` and `verilog/` files, because sign-off compares
them with the rebuilt ones.

## CI time

`.ci/run` installs the Debian packages that it calls, builds with `cargo build --release --locked` and runs
`make check`. The steps below were timed on clean clones of commit 9d7480b with an empty HOME, once on all 8 cores
of this machine and once held to 2 cores with `taskset -c 0,1`. The first two rows and the last come from the step
times that `.ci/run` prints, the characterisation and flow rows from the times that `icsv-char` and `make block`
print, and the faults row from sign-off's own report. Other builds ran on the remaining cores during the 2-core run.

| step | 8 cores (s) | 2 cores (s) |
|---|---|---|
| install and build, crates fetched into an empty HOME | 74 | 139 |
| `make check`: views, extraction, characterisation, the block, tests with their compilation, and sign-off | 153 | 279 |
| characterisation alone, `icsv-char` with one worker for each core | 24 | 55 |
| the block's flow alone, as `make block` prints it | 46 | 41 |
| sign-off's `faults` check, which rebuilds the generator in each copy | 23 | 60 |
| whole `.ci/run` | 227 | 418 |

The whole run takes about seven minutes on 2 cores, well inside the 60 minutes that CI allows.

The icsieve commands, the netgen test and four more fault entries came later. A clean clone of commit 22ec544, held
to 2 cores with an empty HOME while other builds ran on the remaining cores, took 773 s in all, from the step times
that `.ci/run` printed and the log's last write.

| step | 2 cores (s) |
|---|---|
| install and build, crates fetched into an empty HOME | 214 |
| `make hd-report` | 1 |
| `make check`, with `make sieve`, `make netgen-lvs` and the netgen test's own cases | 558 |
| sign-off's `faults` check, seven entries, from sign-off's own report | 165 |
| whole `.ci/run` | 773 |

`icsieve abut` and `wells`, the deck's runs in `make hd-report` and the deck script's tests came next. A clean clone
of commit b1ef138, held to 2 cores with an empty HOME while other builds ran on the remaining cores, took 1,189 s in
all, from the step times that `.ci/run` printed and the log's last write.

| step | 2 cores (s) |
|---|---|
| install and build, crates fetched into an empty HOME | 274 |
| `make hd-report`, with `abut` on the whole library and two runs of the deck | 68 |
| `make check`, with `abut`, `wells` and the deck script's tests | 847 |
| sign-off's `faults` check, nine entries, from sign-off's own report | 299 |
| whole `.ci/run` | 1,189 |

The whole run now takes about 20 minutes on 2 cores, inside the 60 minutes that CI allows.

The LEF reader that passes over the kit's library statements, and the clap options of every program, came next.
A clean clone of commit a19f198, held to 2 cores with an empty HOME while nothing else ran, took 628 s in all, from
the step times that `.ci/run` printed and the log's last write.

| step | 2 cores (s) |
|---|---|
| install and build, crates fetched into an empty HOME | 158 |
| `make hd-report` | 37 |
| `make check` | 433 |
| sign-off's `faults` check, nine entries, from sign-off's own report | 186 |
| whole `.ci/run` | 628 |

Stacked windows that report every fault reaching their site, the neck check and the fault `nwell_top_pullback`
came next. A clean clone of commit a70741f, held to 2 cores with an empty HOME while nothing else ran, took 681 s
in all, from the step times that `.ci/run` printed and the log's last write. In its `make hd-report`, `abut` took
8.72 s on 2 threads, 6.71 s of them in the stacked pass.

| step | 2 cores (s) |
|---|---|
| install and build, crates fetched into an empty HOME | 159 |
| `make hd-report` | 39 |
| `make check` | 483 |
| sign-off's `faults` check, ten entries, from sign-off's own report | 189 |
| whole `.ci/run` | 681 |

`icsieve lefgds` and `access` in `make sieve` and `make hd-report`, and the fault `label_moved`, came next. A clean
clone of commit 544e0ee, held to 2 cores with an empty HOME while nothing else ran, took 716 s in all, from the step
times that `.ci/run` printed and the log's last write. In its `make hd-report`, `lefgds` took 0.80 s and `access` 1.08 s
on the whole of sky130_fd_sc_hd.

| step | 2 cores (s) |
|---|---|
| install and build, crates fetched into an empty HOME | 158 |
| `make hd-report` | 42 |
| `make check` | 516 |
| sign-off's `faults` check, eleven entries, from sign-off's own report | 224 |
| whole `.ci/run` | 716 |

Messages for users of other libraries, the access gap fix, the make_tracks reader, the linear row writer and the
indexed `wells` came next. A clean clone of commit fefe555, held to 2 cores with an empty HOME while other work ran
on the remaining cores, took 1,108 s in all, from the step times that `.ci/run` printed and the log's last write.

| step | 2 cores (s) |
|---|---|
| install and build, crates fetched into an empty HOME | 238 |
| `make hd-report` | 56 |
| `make check` | 814 |
| sign-off's `faults` check, eleven entries, from sign-off's own report | 359 |
| whole `.ci/run` | 1,108 |

## Known misses

| test | what it shows |
|---|---|
| `second_calculation`, input capacitance | The second calculation compares each pin's capacitance, and its rise and fall capacitance are nearly equal, so it cannot tell them apart if they are swapped. |
| `formats` LEF test of a missing number | lef21 0.2.0 names the line of the token after the missing number, so the error points one line late. The test stands, marked ignored, until the reader can name the right line. |
| `lefgds` test `a_layout_without_a_boundary_fails_size` | `lefgds` takes the areaid.standardc box as a cell's outline and compares the boundary layer (235/4) only where one is drawn, because hd's cells draw none. A layout that lacks the boundary layer therefore passes. The test stands, marked ignored. |
| sign-off's lvs on a tap with no device | In the trial that the section on icsv describes, lvs passed a schematic of icsv_tap whose four ports meet nothing ("0 devices and 4 ports match"), although Magic extracts the tap as two nets, VPB with VPWR and VNB with VGND. A schematic that leaves out a tie passes lvs there. `signoff` cannot be changed here, and the tap's schematic keeps both ties. |

## Packages

gds21 and lef21 0.2.0 are the versions that the package registry serves and that build here. The registry also
serves lef21 3.0.0-pre.2, a pre-release whose reader takes the UNITS lines but still refuses MANUFACTURINGGRID,
USEMINSPACING, CLEARANCEMEASURE, PROPERTYDEFINITIONS, LAYER, VIA, VIARULE and, after LEF 5.4, NAMESCASESENSITIVE.
The project therefore stays on 0.2.0 and passes those statements over itself (see "How LEF files are read").

lef21 0.2.0 writes a few lines that OpenROAD's reader and its own reader refuse (the SITE and MACRO opening lines
and a site's CLASS line), so `crates/formats` writes through lef21 and then rewrites exactly those lines.
