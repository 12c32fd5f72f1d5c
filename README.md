# icsieve and icsv

icsieve is a checker for people who draw standard cells on SKY130. It reads a library's GDS, LEF and SPICE together
with the kit's own technology files, and it reports the faults that a cell checked on its own does not show: a seam
that breaks when two cells abut, a pin that a router cannot reach, a device whose netlisted model differs from the
name that extraction gives it, and a merged GDS in which one name stands for two structures. Each finding names its
cause and its place.

icsieve is proved on icsv, a small cell library that this project draws itself with `icsv-gen`, a generator that
uses the same geometry code. Every icsv cell is rebuilt from source and signed off with `signoff` on each landing.

So far the project holds the foundation and the first two cells, icsv_inv_1 and icsv_tap. The icsieve commands are not
written yet. `signoff/pending` lists every cell, command, view and fault that is still to come.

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
| icsv_tap | ties the substrate to VGND and the nwell to VPWR | 1 | 1.5984 | none |

The areas are those that `signoff run signoff/icsv.toml` measured on commit 43aa460. Both meet their locked goals.

| pin | icsv_inv_1 | icsv_tap | layer |
|---|---|---|---|
| A | input | | li1 |
| Y | output | | li1 |
| VGND | ground rail | ground rail | met1, with li1 under it |
| VPWR | power rail | power rail | met1, with li1 under it |
| VNB, VPB | body of the nfet and the pfet, tied by a tap | | substrate and nwell labels |

VNB and VPB are ports of the schematic but not of the LEF, because the routing platform's technology LEF has no
well layers. `signoff/icsv.toml` states the port order of each such cell for that reason.

## How a cell is drawn

`template/icsv.toml` holds every number that the cells share: the row and site, the tracks, the rails, the nwell, the
implants, the rail bands, the tap's edges and the vertical budget of a logic cell. No rail, well or implant number is
written anywhere else. Every other distance is a rule value that `icsv-gen` reads from the kit's Magic tech file and
KLayout deck at run time, so a layer or rule that cannot be found stops the generator.

The inverter's devices stand flush with the right edge, half a diffusion space inside it, so that the drain column
meets the li1 track of the output. The nfet sits against the gate contact row and the pfet against the nwell edge.
The gate contact is on a poly head at the left, at least half of npc.2 plus Magic's npc grow inside the edge, so
that the npc of a mirrored neighbour stays clear. The input pin spreads from that contact to an mcon landing at the
crossing of the first li1 track and the nearest met1 track. Contacts are stacked as many as fit between the li1
rails and the diffusion ends.

Before a cell is written, each of its layers is merged into outlines, and a cell whose nsdm and psdm overlap, or
whose layer would enclose a hole, stops the generator.

The tap has a p-tap under psdm and an n-tap under nsdm and nwell, each tied to its rail through li1. It keeps the
logic cells' implants in the rail bands, so that a flipped row above or below never counter-dopes it.

The device construction follows OpenRAM's ptx: the poly pitch is the largest of the plain, contacted-poly and
contact-to-gate pitches (0.48 µm from the kit's rules), and the active length of n gates is 0.68 + 0.48 (n - 1) µm.

## Repository layout

| path | contents |
|---|---|
| `crates/geometry` | the Manhattan geometry core: rectangles, polygons and regions in nanometres |
| `crates/technology` | readers for the Magic tech file and the KLayout deck |
| `crates/formats` | GDS through gds21 and LEF through lef21 |
| `crates/generator` | `icsv-gen` and one source file for each cell family |
| `template/icsv.toml` | the template |
| `cells/` | `library.toml` (names, ports, functions, sizes) and the hand-written CDL of each cell |
| `lef/` | committed LEF, equal to the built LEF |
| `signoff/` | `icsv.toml`, the locked `icsv.limits.toml`, and `pending` |
| `doc/design_review.rst` | the faults found in the plan, with their fixes and covers |
| `tests/cases/`, `tests/fixtures/` | test inputs written here, and files taken from elsewhere |

The schematics in `cells/*.cdl` are written from each cell's function and sizes, never from the layout. When a change
moves a view, run `make` and commit the new `lef/` files, because sign-off compares them with the rebuilt ones.

## CI time

`.ci/run` installs the Debian packages that it calls, builds with `cargo build --release --locked` and runs
`make check`. The steps below were timed on a clean clone of commit 43aa460 with an empty HOME, once on all 8 cores
of this machine and once held to 2 cores with `taskset -c 0,1`.

| step | 8 cores (s) | 2 cores (s) |
|---|---|---|
| build, crates fetched into an empty HOME | 21 | 57 |
| `cargo test` | 6 | 12 |
| generate (`make views`) | under 1 | under 1 |
| `signoff run signoff/icsv.toml` | 7 | 9 |

The whole run therefore takes under 2 minutes on 2 cores, well inside the 60 minutes that CI allows.

## Known misses

| test | what it shows |
|---|---|
| `formats` LEF test of a missing number | lef21 0.2.0 names the line of the token after the missing number, so the error points one line late. The test stands, marked ignored, until the reader can name the right line. |

## Packages

gds21 and lef21 0.2.0 are the versions that crates.io serves and that build here. lef21 0.2.0 writes a few lines
that OpenROAD's reader and its own reader refuse (the SITE and MACRO opening lines and a site's CLASS line), so
`crates/formats` writes through lef21 and then rewrites exactly those lines.
