# icsieve and icsv

icsieve is a checker for people who draw standard cells on SKY130. It reads a library's GDS, LEF and SPICE together
with the kit's own technology files, and it reports the faults that a cell checked on its own does not show: a seam
that breaks when two cells abut, a pin that a router cannot reach, a device whose netlisted model differs from the
name that extraction gives it, and a merged GDS in which one name stands for two structures. Each finding names its
cause and its place.

icsieve is proved on icsv, a small cell library that this project draws itself with `icsv-gen`, a generator that
uses the same geometry code. Every icsv cell is rebuilt from source and signed off with `signoff` on each landing.

So far the project holds the foundation and the five central cells of the first release: icsv_inv_1, icsv_nand2_1,
icsv_aoi21_1, icsv_conb_1 and icsv_tap. Their Liberty and Verilog and the icsieve commands are not written yet.
`signoff/pending` lists every cell, command, view and fault that is still to come.

## Getting started

You need the machine's EDA tools and process kit (see below). From a fresh clone, two commands set everything up:

```
make          # build the generator and write the library views into build/
make check    # run the tests, rebuild the views, then sign off
```

`make` writes these files:

| file | contents |
|---|---|
| `build/gds/CELL.gds` | the layout of each cell |
| `build/lef/CELL.lef` | the abstract of each cell |
| `build/lef/icsv_site.lef` | the row site `icsv_333` |
| `build/icsv.gds` | every cell merged into one library |

`make check` is the test command that CI runs through `.ci/run`. It fails when a test fails or when sign-off says
FAIL, and it prints `signoff/pending` last.

## What the project needs

| tool | used for |
|---|---|
| Rust toolchain (`cargo`) | the generator, the crates and their tests |
| `signoff` | sign-off of the library |
| Magic, netgen, KLayout, ngspice | called by `signoff` |
| Python with the `klayout` module, named by `PYTHON_EXE` | the geometry core's comparison with KLayout |
| sky130A, found through `PDK_ROOT` and `PDK` | every rule, layer and grid value that the generator draws to |

`signoff` is installed on the machine and is the project's sign-off. It runs the kit's DRC, LVS, extraction and the
other checks on what was just built, and its last line is the verdict. Only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, and no release is cut while that list
holds a row. Read `signoff help` for its checks.

`signoff/icsv.toml` configures the run and includes `signoff/icsv.limits.toml`, which is locked along with the rows
of `signoff/pending`. You may narrow or drop a pending row once what it names is built and passes, and you may add
only rows whose reason starts with 'tool:'. `signoff lock` compares the project with the locked copies.

## The library

| cell | function | sites | area (µm²) | devices (W/L in µm) |
|---|---|---|---|---|
| icsv_inv_1 | Y = !A | 3 | 4.7952 | nfet_01v8 0.74/0.15, pfet_01v8 1.12/0.15 |
| icsv_nand2_1 | Y = !(A & B) | 3 | 4.7952 | nfet_01v8 0.74/0.15 ×2 in series, pfet_01v8 1.12/0.15 ×2 |
| icsv_aoi21_1 | Y = !((A1 & A2) \| B1) | 4 | 6.3936 | nfet_01v8 0.74/0.15 ×2 (A1, A2), special_nfet_01v8 0.36/0.15 (B1), pfet_01v8 1.12/0.15 ×3 |
| icsv_conb_1 | HI = 1, LO = 0 | 3 | 4.7952 | special_nfet_01v8 0.36/0.15, pfet_01v8 0.42/0.15 |
| icsv_tap | ties the substrate to VGND and the nwell to VPWR | 1 | 1.5984 | none |

The areas are those that `signoff run signoff/icsv.toml` measured on commit ccfdb34. Each meets its locked goal.
An nfet narrower than 0.42 µm is drawn under areaid.standardc, where Magic extracts it as
`sky130_fd_pr__special_nfet_01v8`, so the schematic names that model.

| cell | inputs | outputs |
|---|---|---|
| icsv_inv_1 | A | Y |
| icsv_nand2_1 | A, B | Y |
| icsv_aoi21_1 | A1, A2, B1 | Y |
| icsv_conb_1 | | HI, LO |
| icsv_tap | | |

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

The tie cell's nfet stands at the left, against the VGND rail's li1, and its pfet at the right, against the VPWR
rail's li1. Each device drives the other's gate. LO crosses the cell on the met1 track at y = 1.295 µm and HI on the
one at y = 2.035 µm, so the two nets never meet on li1.

The tap has a p-tap under psdm and an n-tap under nsdm and nwell, each tied to its rail through li1. It keeps the logic
cells' implants in the rail bands, so that a flipped row above or below never counter-dopes it.

Before a cell is written, the generator checks the li1 of every pair of nets against li.3 and the gate contacts against
licon.14, each layer is merged into outlines, and a cell whose nsdm and psdm overlap, or whose layer would enclose a
hole, stops the generator. These checks guard the generator's own arithmetic. The kit's DRC is run by `signoff`.

The device construction follows OpenRAM's ptx: the poly pitch is the largest of the plain, contacted-poly and
contact-to-gate pitches (0.48 µm from the kit's rules), and the active length of n gates is 0.68 + 0.48 (n - 1) µm.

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

## Repository layout

| path | contents |
|---|---|
| `crates/geometry` | the Manhattan geometry core: rectangles, polygons and regions in nanometres |
| `crates/technology` | readers for the Magic tech file and the KLayout deck |
| `crates/formats` | GDS through gds21 and LEF through lef21 |
| `crates/generator` | `icsv-gen` and one source file for each cell family |
| `template/icsv.toml` | the template |
| `cells/` | `library.toml` (names, ports, functions, sizes) and the hand-written CDL of each cell |
| `benches/` | SPICE testbenches that sign-off runs |
| `lef/` | committed LEF, equal to the built LEF |
| `signoff/` | `icsv.toml`, the locked `icsv.limits.toml`, and `pending` |
| `doc/design_review.rst` | the faults found in the plan, with their fixes and covers |
| `tests/cases/`, `tests/fixtures/` | test inputs written here, and files taken from elsewhere |

The schematics in `cells/*.cdl` are written from each cell's function and sizes, never from the layout. When a change
moves a view, run `make` and commit the new `lef/` files, because sign-off compares them with the rebuilt ones.

## CI time

`.ci/run` installs the Debian packages that it calls, builds with `cargo build --release --locked` and runs
`make check`. The steps below were timed on clean clones of commit ccfdb34 with an empty HOME, once on all 8 cores
of this machine and once held to 2 cores with `taskset -c 0,1`. The first two rows come from the step times that
`.ci/run` prints. The sign-off row was timed again on its own in the built clone.

| step | 8 cores (s) | 2 cores (s) |
|---|---|---|
| install and build, crates fetched into an empty HOME | 20 | 64 |
| `make check`: tests with their compilation, views and sign-off | 15 | 28 |
| `signoff run signoff/icsv.toml` alone, within `make check` | 8 | 10 |
| whole `.ci/run` | 35 | 92 |

The whole run takes about a minute and a half on 2 cores, well inside the 60 minutes that CI allows.

## Known misses

| test | what it shows |
|---|---|
| `formats` LEF test of a missing number | lef21 0.2.0 names the line of the token after the missing number, so the error points one line late. The test stands, marked ignored, until the reader can name the right line. |

## Packages

gds21 and lef21 0.2.0 are the versions that crates.io serves and that build here. lef21 0.2.0 writes a few lines
that OpenROAD's reader and its own reader refuse (the SITE and MACRO opening lines and a site's CLASS line), so
`crates/formats` writes through lef21 and then rewrites exactly those lines.
