# The icsv library

icsv is a small SKY130 standard-cell library on a row of 3.33 µm and a site of 0.48 µm (`icsv_333`). `icsv-gen`
draws every cell from [the template](../template/icsv.toml) and the kit's rules, and sign-off checks each one
on every landing.

| cell | function | sites | area (µm²) | devices (W/L in µm) |
|---|---|---|---|---|
| icsv_inv_1 | Y = !A | 3 | 4.7952 | nfet_01v8 0.74/0.15, pfet_01v8 1.12/0.15 |
| icsv_nand2_1 | Y = !(A & B) | 3 | 4.7952 | nfet_01v8 0.74/0.15 ×2 in series, pfet_01v8 1.12/0.15 ×2 |
| icsv_aoi21_1 | Y = !((A1 & A2) \| B1) | 4 | 6.3936 | nfet_01v8 0.74/0.15 ×2 (A1, A2), special_nfet_01v8 0.36/0.15 (B1), pfet_01v8 1.12/0.15 ×3 |
| icsv_buf_2 | X = A | 5 | 7.992 | nfet_01v8 0.74/0.15 ×3, pfet_01v8 1.12/0.15 ×3 (one of each for A, two in parallel for X) |
| icsv_conb_1 | HI = 1, LO = 0 | 3 | 4.7952 | special_nfet_01v8 0.36/0.15, pfet_01v8 0.42/0.15 |
| icsv_tap | ties the substrate (VNB) to VGND and the nwell (VPB) to VPWR | 1 | 1.5984 | none |

The areas are those that `signoff run signoff/icsv.toml` measured on commit ccfdb34, and icsv_buf_2's on commit
38502bf. Each meets its locked goal. An nfet narrower than 0.42 µm is drawn under areaid.standardc, where Magic
extracts it as `sky130_fd_pr__special_nfet_01v8`, so the schematic names that model.

| cell | inputs | outputs |
|---|---|---|
| icsv_inv_1 | A | Y |
| icsv_nand2_1 | A, B | Y |
| icsv_aoi21_1 | A1, A2, B1 | Y |
| icsv_buf_2 | A | X |
| icsv_conb_1 | | HI, LO |
| icsv_tap | | |

Every signal pin is on li1 and holds an mcon landing at a crossing of an li1 track and a met1 track. Every cell
has VGND and VPWR on met1 with li1 under them. VNB and VPB, the body of the nfets and the pfets, are labels on the
substrate and the nwell, tied by the tap. They are ports of the schematic but not of the LEF, because the routing
platform's technology LEF has no well layers. `signoff/icsv.toml` states the port order of each such cell for that
reason. The tap's ports are VGND, VNB, VPB and VPWR.

## Views

`make` writes every view into `build/`. Sign-off reads the built files, and compares the committed `lef/`, `lib/`
and `verilog/` with them, so when you change a view, run `make copies` and commit the new files with the change.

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

The schematics in `cells/*.cdl` are written from each cell's function and sizes, never from the layout.
`crates/formats` writes LEF through lef21 0.2.0 and then rewrites the few lines that OpenROAD's reader and lef21's
own reader refuse: the SITE and MACRO opening lines and a site's CLASS line.

## How a cell is drawn

`template/icsv.toml` holds every number that the cells share: the row and site, the tracks, the rails, the nwell,
the implants, the rail bands, the tap's edges and the vertical budget of a logic cell. No rail, well or implant
number is written anywhere else. Every other distance is a rule value that `icsv-gen` reads from the kit's Magic
tech file and KLayout deck at run time, so a layer or rule that cannot be found stops the generator.

In the inverter, the NAND and the AOI, the nfets stand against the top of their band and the pfets against the
bottom of theirs, next to the gate contact row at y = 1.360 µm. No gate contact stands closer to a side edge than
half of npc.2 plus Magic's npc grow (0.235 µm), so that the npc and poly head of a mirrored neighbour stay clear.
Each input pin spreads from its gate contact to an mcon landing at the crossing of an li1 track and the nearest
met1 track. Contacts are stacked as many as fit between the li1 rails and the diffusion ends, and a column beneath
an input pad is cut short to keep li.3 to the pad. npc pieces closer than npc.2 are merged, as Magic merges them
when it writes GDS.

The inverter's single gate stands flush with the right edge, so that its drain column meets the output's track at
x = 1.200 µm, and its gate contact is on a poly head at the left.

The NAND's two gates stand on the inner site boundaries, so that the middle column meets the track at x = 0.720 µm.
Its gate contacts are on poly heads over the end columns, and the output runs down the middle track, between the
two input pads, to the right-hand nfet contact.

The AOI's gates B1, A1 and A2 stand on the site boundaries. B1's 0.36 µm nfet keeps to the bottom of the band, so
its gate contact sits lower than the others, over the first column. The output rises between the pads of B1 and A1
and turns back over B1's pad to the first pfet column. The inner pfet node passes beneath the VPWR contacts, which
are cut short. A1's contact stands on its own gate, with licon.8a at the top and bottom of its head, because a head
centred between two gates at the 0.48 µm pitch would come within poly.2 of the next gate.

The buffer is two inverters on one diffusion. The output stage's two fingers stand at the left, around the output
column at x = 0.720 µm, and the input stage at the right, with the gates on the first three inner site boundaries.
The fingers are joined by poly across the contact row and contacted on a head beside the second finger, placed as
far right as poly.2 to A's gate allows. From that contact the inner node runs right on li1 to the input stage's
drain column. A's contact stands past the end of the diffusion, which is why the cell needs a fifth site. The output
crosses the contact row one li.3 space left of the fingers' contact, and the nfet contacts beside that contact are
cut short.

The tie cell's nfet stands at the left, against the VGND rail's li1, and its pfet at the right, against the VPWR
rail's li1. Each device drives the other's gate. LO crosses the cell on the met1 track at y = 1.295 µm and HI on the
one at y = 2.035 µm, so the two nets never meet on li1.

The tap has a p-tap under psdm and an n-tap under nsdm and nwell, each tied to its rail through an li1 strip of
0.31 µm, which leaves half of li.3 to each side of the site. Each tap's two licons sit at its rail's end, so that
the strip from the rail is short. The tap keeps the logic cells' implants in the rail bands, so that a flipped row
above or below never counter-dopes it.

Before a cell is written, the generator checks the li1 of every pair of nets against li.3 and the gate contacts
against licon.14, each layer is merged into outlines, and a cell whose nsdm and psdm overlap, or whose layer would
enclose a hole, stops the generator. These checks guard the generator's arithmetic. The kit's DRC is run by
`signoff`.

The device construction follows OpenRAM's ptx: the poly pitch is the largest of the plain, contacted-poly and
contact-to-gate pitches (0.48 µm from the kit's rules), and the active length of n gates is 0.68 + 0.48 (n - 1) µm.

## The tap's ties

`benches/tap_ties.sp` forces 1 mA through each tie of icsv_tap and reports how far each body moves from its rail.
The bound is the kit's one-site tap, `sky130_fd_sc_hd__tapvpwrvgnd_1`, run through the same bench, so icsv_tap
must tie each well at least as firmly. Each `[[spec]]` row's bound is the kit tap's drop rounded up to 0.1 mV.

| row | tie | icsv_tap, tt_025C_1v80 (mV) | icsv_tap, ss_100C_1v60 (mV) | kit tap (mV) | bound (mV) |
|---|---|---|---|---|---|
| tap_vpb_tie | VPB to VPWR | 117.972 | 117.972 | 122.974 | 123.0 |
| tap_vnb_tie | VNB to VGND | 317.995 | 317.995 | 617.410 | 617.5 |

The icsv figures are from `signoff run signoff/icsv.toml` on commit b283359, and the kit's from `make kit-tap` on
the same commit, which runs the kit's netlist through the bench and prints its two drops.

Sign-off extracts the tap, which has no transistor, with each tie as a 1 mΩ wire, even with `parasitics = "rc"`.
So the bench runs on tie netlists counted from the layout, `cells/icsv_tap.rc.spice` for icsv_tap, which
`extracted` names for the tap, and `benches/sky130_fd_sc_hd__tapvpwrvgnd_1.rc.spice` for the kit's tap. Both are
counted by one rule with the typical values of the extract section of the kit's Magic tech file. A tie is the
rail's mcon, then the li1 from the mcon's centre to the nearest licon, then the licons as a ladder with the li1
between them. Squares are counted along the strip's centreline, each stretch over the width of the li1 that it
runs in. Well and substrate resistance is left out, so the real drops are larger. The drops do not change with the
corner, because the netlists hold resistors only.

| resistor | icsv_tap n-tie (Ω) | kit n-tie (Ω) | icsv_tap p-tie (Ω) | kit p-tie (Ω) |
|---|---|---|---|---|
| mcon | 9.3 | 9.3 | 9.3 | 9.3 |
| li1 from the mcon to the first licon | 14.45 (1.129 squares) | 18.03 (1.409 squares) | 14.45 (1.129 squares) | 23.11 (1.805 squares) |
| first licon | 185 | 185 | 585 | 585 |
| li1 to the second licon | 7.02 (0.548 square) | 13.02 (1.017 squares) | 7.02 (0.548 square) | none |
| second licon | 185 | 185 | 585 | none |
| tie | 117.97 | 122.97 | 317.99 | 617.41 |

The n-tie's margin over the kit's is 5.0 Ω, or 4 %. It comes from a wider strip (0.31 µm against the kit's
0.29 µm) and the licons at the top of the n-tap, 0.195 µm of strip from the rail's edge where the kit's first
licon is 0.355 µm away. The generator's `ties` tests count both taps again from their layouts, icsv_tap from its
drawing and the kit's from the kit's GDS, and compare each tie with its netlist within 0.1 Ω. They also check that
each bound is the kit tap's drop rounded up.

### The tap's schematic

The tap's schematic ties its wells through `ntap1` and `ptap1` elements, which sign-off's lvs reads as wires. The
kit's tap, sky130_fd_sc_hd__tapvpwrvgnd_1, is a subcircuit with no device. A schematic of icsv_tap with its
four ports and no element passed lvs ("0 devices and 4 ports match"), lef and routed in
`signoff run signoff/icsv.toml --only lvs,lef,routed,spec` on commit 9a3b59e. It failed both rows of the tap's
bench in the spec check, which then no longer took `cells/icsv_tap.rc.spice` as the tap's extraction ("2 nets in
the layout, 4 in the schematic"). A schematic of VGND and VPWR alone, as the kit's tap has, was not run, because
the bench needs VPB and VNB as ports to measure the ties. The tap therefore keeps its ties.

## The tie cell's start-up

icsv_conb_1 has no inputs, so two benches of its own show that its outputs settle. `benches/conb_start.sp` ramps
VPWR from 0 V with every node of the extracted cell at 0 V, and reports each output after 40 ns as a share of the
supply. `benches/conb_upset.sp` starts from the wrong state, HI at 0 V and LO at the supply, where both devices are
off, and reports each output after 200 µs. Both benches run the cell with nothing on HI or LO. The 200 µs window
was set at about ten times the slowest recovery seen at the locked corners with no load. Sign-off runs both benches
at both corners through the `[[spec]]` rows in `signoff/icsv.toml`, each bounded to within 10 % of the output's
rail.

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

A load on HI or LO slows the recovery, because the same leakage must charge it too, and the Liberty sets no limit on
the load of either output. With 74.2 fF from each output to ground, the largest load of a drive-1 table, HI passes
90 % of the supply after 1,075 µs at tt_025C_1v80 and 185 µs at ss_100C_1v60. At tt_025C_1v80 HI is still at 39 mV
when the upset rows read it at 200 µs. These figures come from `conb_upset`'s deck as sign-off writes it at each
corner, with the two capacitors added and the transient run to 3 ms, on commit 405ce11. No sign-off row runs them.
