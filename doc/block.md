# The routed block

icsv_block is a small combinational design that is placed and routed with the icsv cells, so that sign-off can judge
the library in a real layout. It adds two 8-bit numbers with a carry, compares them without sign, and drives a
constant identity. Its RTL ([icsv_block.v](../block/icsv_block.v)), constraints and flow settings are in `block/`.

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
delay and 1 ns of output delay on every port. The Liberty limits every transition to the last entry of its tables.

## Running the flow

You route the block with one command:

```
make block    # characterise the views, write the platform, then place and route into build/block
```

`make block` runs `make platform` first, which rebuilds the views and the characterisation as every target does,
builds `icsv-tracks` and writes the platform. It then deletes `build/block` and runs ORFS (`$FLOW_HOME/Makefile`) from
synthesis to the final report, on as many cores as `nproc` gives. The flow's seed, `OR_SEED`, is fixed at 1 in
`block/config.mk`. The flow's own lvs target is never called, because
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

## The platform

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
on prBoundary. A DRC that cannot see the wiring passes, so read a DRC pass on a routed block together with its LVS.

## The tracks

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
line for each layer and direction, which `icsieve access` reads. A li1 or met1 line of the platform is replaced,
never copied. A missing file, a line that is not a `make_tracks` line with its four offsets and pitches, or a missing
layer from met2 to met5 stops it with exit status 2. The first line of `make_tracks.tcl` names both inputs.
`tracks.info` holds no comment line, so that a reader that takes each line as four fields reads all of it.

## Results

The figures below are from the clean-clone run of `.ci/run` on commit 3ed7c05, held to 2 cores.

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

In that run, sign-off's `routed` passed every item. Each of the six row cells is used as now drawn, Magic and KLayout
find no DRC violation, and LVS matches 738 devices.

## Second calculations for the block

`crates/characterizer/tests/block_figures.rs` runs in `make test` and computes the block's figures a second way.

| figure | second calculation | on commit 9d7480b | allowed |
|---|---|---|---|
| area and utilisation | the placed cells of `6_final.def`, each weighed by its LEF size, over the rows' sites | 1138.1 µm² and 2036.4 µm² filled, against the flow's 1138 µm² (56 %) and 2036 µm² (100 %) | 1 µm² and 1 % of the core |
| worst path delay | the slowest Liberty table delay of each cell, at its input slew and output load from OpenSTA's report of the final netlist with its SPEF | 1.4985 ns against OpenSTA's 1.4970 ns for the 14 cells | 3 % |

The same path summed at the other edge of every cell gives 1.3500 ns, 10 % short, and the test fails if that sum, or
twice the right one, would also pass. The test also checks that OpenSTA's arrival at four digits rounds to the
2.50 ns of the flow's report.

## Step times

| step | cores | time (s) | run |
|---|---:|---:|---|
| the flow, as `make block` prints it inside `.ci/run` | 2 | 61 | 8372681 |
| the flow, as `make block` prints it inside `.ci/run` | 8 | 46 | 9d7480b |
| `make block` in the built clone, after `rm -rf build/block` | 2 | 408 | 8372681 |
| `make block` in the built clone, after `rm -rf build/block` | 8 | 273 | 8372681 |

Each was timed on a clean clone of its commit, on all 8 cores or under `taskset -c 0,1`, where `nproc` gives 2.
`make block` includes the views, extraction and characterisation that `make platform` reruns.
