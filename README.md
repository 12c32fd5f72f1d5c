# icsieve and icsv

icsieve is a checker for people who draw standard cells on SKY130. It reads a library's GDS, LEF and SPICE together
with the kit's own technology files, and it reports the faults that a cell checked on its own does not show: a seam
that breaks when two cells abut, a pin that a router cannot reach, a device whose netlisted model differs from the
name that extraction gives it, and a merged GDS in which one name stands for two structures. Each finding names its
cause and its place.

icsieve is proved on icsv, a small cell library that this project draws itself with `icsv-gen`, a generator that
uses the same geometry code. Every icsv cell is rebuilt from source and signed off with `signoff` on each landing,
and an adder and comparator block is placed and routed with the cells in OpenROAD.

## Getting started

You need the machine's EDA tools and process kit (see below). From a fresh clone, these two commands set everything
up and test it:

```
make            # build, write the layouts, extract them and characterise the cells into build/
make check      # rebuild the views, run the tests, icsieve and the netgen test, then sign off
```

`make check` is the test command that CI runs through `.ci/run`. It fails when a test fails or when sign-off says
FAIL, and it prints `signoff/pending` last. These targets do one part each:

```
make copies     # copy the built LEF, Liberty and Verilog over the committed ones
make hd-report  # run icsieve on sky130_fd_sc_hd into doc/hd_findings.txt
make block      # place and route the block into build/block
```

The programs that `make` builds in `target/release` (`icsv-gen`, `icsv-char`, `icsv-compare`, `icsv-tracks` and
`icsieve`) print their options with `--help`.

## A first run of icsieve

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

Each command prints one line for each finding on standard output and ends with a summary on standard error. Each
line was run as written, from an empty folder outside the project, with the release build of commit 204ac5b.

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

[icsieve on sky130_fd_sc_hd](doc/hd.md) says what these findings are. Inside this project the commands fall back
to `cells/library.toml` for their cell list and `lef/icsv_site.lef` for their site, so the lines of `make sieve`
name fewer options.

## The guide

| page | subject |
|---|---|
| [icsieve](doc/icsieve.md) | the seven commands, their inputs, findings and limits, and their run on icsv |
| [icsieve on sky130_fd_sc_hd](doc/hd.md) | the findings on the kit's library, and icsieve's time beside the kit's DRC deck |
| [The icsv library](doc/library.md) | the cells, their views, how a cell is drawn, the tap's ties and the tie cell's start-up |
| [Characterisation](doc/characterisation.md) | `icsv-char`, the Liberty, timing beside sky130_fd_sc_hd and the second calculations |
| [The routed block](doc/block.md) | the block, its platform and tracks, its results and step times |
| [Verification](doc/verification.md) | the planted faults, the netgen test, known misses and CI time |
| [Design review](doc/design_review.rst) | the faults found in the plan, with their fixes and covers |
| [The hd report](doc/hd_findings.txt) | icsieve's findings on sky130_fd_sc_hd, written by `make hd-report` |

## What the project needs

| tool | used for |
|---|---|
| Rust toolchain (`cargo`) | the generator, the crates and their tests |
| `signoff` | sign-off of the library |
| Magic, netgen, KLayout, ngspice | called by `signoff`, and ngspice by `icsv-char` |
| OpenSTA (`sta`), Yosys, Icarus Verilog | the tests that read the written Liberty and Verilog |
| OpenROAD and OpenROAD-flow-scripts, found through `FLOW_HOME` | the routed block, on a copy of the flow's sky130hs platform |
| GNU `time` (Debian package `time`) | called by the flow for every step |
| Python 3 | the test of the guide's links |
| Python with the `klayout` module, named by `PYTHON_EXE` | the geometry core's comparison with KLayout |
| sky130A, found through `PDK_ROOT` and `PDK` | every rule, layer and grid value that the generator draws to |

gds21 and lef21 0.2.0 are the versions that the package registry serves and that build here. The registry also
serves lef21 3.0.0-pre.2, a pre-release whose reader takes the UNITS lines but still refuses MANUFACTURINGGRID,
USEMINSPACING, CLEARANCEMEASURE, PROPERTYDEFINITIONS, LAYER, VIA, VIARULE and, after LEF 5.4, NAMESCASESENSITIVE.
The project therefore stays on 0.2.0 and passes those statements over itself, as [icsieve](doc/icsieve.md)
describes under "How LEF files are read".

## Sign-off

`signoff` is installed on the machine and is the project's sign-off. It runs the kit's DRC, LVS, extraction and
the other checks on what was just built, and its last line is the verdict. Only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, and no release is cut while that
list holds a row. Read `signoff help` for its checks.

`signoff/icsv.toml` configures the run and includes `signoff/icsv.limits.toml`, which is locked along with the rows
of `signoff/pending`. You may narrow or drop a pending row once what it names is built and passes, and you may add
only rows whose reason starts with 'tool:'. `signoff lock` compares the project with the locked copies.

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
| `cells/` | `library.toml` (names, ports, functions, sizes), the CDL of each cell, written from its function and sizes, `characterise.toml` (the table grids) and the tap's tie netlist |
| `benches/` | SPICE testbenches that sign-off runs, and the kit tap's tie netlist that bounds the tap's bench |
| `block/` | the routed block's RTL, SDC and flow settings, and the platform overlay |
| `lef/`, `lib/`, `verilog/` | committed LEF, Liberty and Verilog, equal to the built ones |
| `signoff/` | `icsv.toml`, the locked `icsv.limits.toml`, and `pending` |
| `doc/` | the guide |
| `tests/cases/` | test inputs and planted faults written here |
| `tests/lvs/` | the netgen test: Magic extraction, netgen comparison and the script's own tests |
| `tests/docs/` | the test of the guide's links, make targets and paths, and its own tests |
| `tests/harness.sh` | the case harness that the shell tests share |

## Status

The project holds the five central cells of the first release (icsv_inv_1, icsv_nand2_1, icsv_aoi21_1,
icsv_conb_1 and icsv_tap) and icsv_buf_2, which the routed block needs, with their Liberty at tt and ss and their
Verilog. All seven icsieve commands are written. [signoff/pending](signoff/pending) lists every cell, view and
figure that is still to come.
