Design review
=============

Rows 1 to 9 are the faults that the design review of the plan found, as its report "Design review of the
architecture" gives them. Rows 10 and 11 are cases found later by reading the plan and the specification, and
row 12 was found while drawing icsv_aoi21_1. Rows 13 and 14 were found while characterising the central cells, and rows 15 to 17
while preparing and running the routed block. Row 18 is finding D2 of the report "Design review of the
architecture", which counted the kit's tap, and row 19 was found by re-simulating the Liberty at slow inputs and
large loads. Each row
is a failing case with the fix that the plan took, and the test or run that covers it. A row whose cover names a
later issue is not covered yet, and its part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 40 12 26 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The tap had psdm below and nsdm above the nwell edge, opposite to a logic cell, so each implant met its like
       only at a corner of every tap seam. The kit's KLayout deck flagged nsdm.1, nsdm.2, psdm.1 and psdm.2 there.
     - blocks the release
     - The tap's psdm ends at y = 1.270 µm and its nsdm starts at y = 2.030 µm, 0.38 µm from the nwell edge.
     - sign-off ``drc`` and ``abutment`` on icsv_tap beside icsv_inv_1 (the first central cells issue); the
       ``abut`` test ``implants_that_meet_their_like_only_at_a_corner_are_reported``, in which a tap with psdm
       below and nsdm above the nwell edge gives nsdm.1 and psdm.1 faults of zero spacing beside a logic cell
   * - 2
     - The tap's diffusions lay in the rail bands, where a flipped row brings its own implant, so the p-tap got
       nsdm as well. The deck checks nsdm over psdm only on diffusion, not on tap.
     - causes a wrong result
     - Every cell keeps nsdm in y = -0.190 to 0.190 µm and psdm in y = 3.140 to 3.520 µm. The p-tap lies within
       y = 0.315 to 1.145 µm and the n-tap within 2.155 to 3.015 µm. ``abut`` stacks cells across both rails and
       reports nsdm over psdm on tap.
     - generator test that the tap's edges match the template; the ``abut`` test
       ``a_tap_under_the_rail_is_counter_doped_by_the_row_below``, which reports nsdm over psdm on diffusion
   * - 3
     - With the 0.36 µm nfet of icsv_conb_1 netlisted as nfet_01v8, sign-off ``lvs`` still passes, because it
       compares special_nfet_01v8 as nfet_01v8. A fault that expects ``lvs`` to fail can never be caught.
     - blocks the release
     - ``icsieve models`` is the first catch. An own test extracts icsv_conb_1 with Magic and compares it in netgen
       with the kit's setup file. The entry that expects ``lvs`` to fail stays, pending with a 'tool:' reason.
     - the fault entries ``narrow_nfet_model`` (``icsieve models`` through ``make sieve``) and
       ``narrow_nfet_model_netgen`` (``make netgen-lvs``), both caught; ``narrow_nfet_model_lvs`` stays in
       ``signoff/pending`` under its 'tool:' row
   * - 4
     - ``icsieve wells`` on a bare pair from ``abut --write``, such as icsv_inv_1 beside icsv_nand2_1 flipped, finds
       an nwell with no n-tap and fails a correct library.
     - blocks the release
     - ``abut --write`` lays real rows, each pair between two taps, with taps at most twice the reach apart.
     - the ``abut`` test ``written_rows_pass_wells_and_the_same_pair_without_taps_fails``, and ``make sieve``, which
       runs ``wells`` on the 144 rows that ``abut --write`` lays for icsv
   * - 5
     - The nwell runs 0.19 µm past each cell edge, so neighbours overlap by 0.38 µm and a pull-back of 0.19 µm or
       less opens no gap. The planned example finding could not occur.
     - causes a wrong result
     - The planted fault pulls icsv_inv_1's right nwell edge back by 0.38 µm. It is caught against icsv_inv_1
       mirrored, with a gap of 0.380 µm.
     - the fault entry ``nwell_pullback``, caught by ``icsieve abut`` against icsv_inv_1 mirrored with a gap of
       0.380 µm; the ``abut`` tests ``pulling_the_nwell_back_by_0_000_or_0_005_um_opens_no_gap``,
       ``an_nwell_ending_at_the_edge_passes_and_one_step_inside_fails`` (gap 0.010 µm) and
       ``the_planted_pull_back_gives_a_gap_of_0_380_um``
   * - 6
     - Magic grows the tap licon orthogonally by 14.915 µm in steps and cuts the reach by the nwell after each
       step. The plan measured 15 µm in Euclidean distance across wells. It also scaled ``gridlimit 5`` into 50 nm.
     - causes a wrong result
     - The reach is built as Magic builds it, and the grid limit is read as nanometres.
     - technology reader test that reads a 5 nm grid; the reach unit test
       ``kit_reaches_are_15_um_from_the_licon_centre``, which adds half of licon.1 to the grow steps; the
       ``wells`` tests ``ndiff_at_the_reach_passes_and_one_step_past_fails`` (14.915 and 14.920 µm),
       ``pdiff_at_the_reach_passes_and_one_step_past_fails``,
       ``a_diagonal_inside_the_square_passes_and_past_its_corner_fails``, ``an_nwell_band_cuts_the_p_tap_reach``
       and ``a_gap_in_the_nwell_cuts_the_n_tap_reach``
   * - 7
     - A command given an empty ``build/gds``, or a folder without icsv_tap.gds, checked nothing and exited 0.
     - causes a wrong result
     - Each command takes its expected cells from ``cells/library.toml`` or the LEF, and exits 2 when a listed cell
       has no file or nothing was checked.
     - the ``names``, ``grid`` and ``models`` tests of ``crates/icsieve``: an empty file, a missing file, a GDS cut
       mid-record, a file with no structure, an empty folder and a folder without one listed cell each exit 2
   * - 8
     - With every gate contact in one row at the 0.48 µm poly pitch, the licons leave 0.31 µm, less than the
       0.51 µm that an li1 strip and two spaces need. The outputs of icsv_nand2_1 and icsv_aoi21_1 cannot cross
       that row.
     - blocks the release
     - Gate contacts go on poly heads jogged over cut-short end contacts, at two heights, and each input pin
       reaches a met1 track crossing at an li1 track.
     - sign-off ``drc``, ``lvs``, ``lef`` and ``abutment`` on icsv_nand2_1 and icsv_aoi21_1 within their locked
       areas, all passing in ``signoff run signoff/icsv.toml`` on a clean clone of commit ccfdb34; the generator
       tests that every signal pin holds a landing at a track crossing; ``icsieve access`` on every cell in
       ``make sieve``
   * - 9
     - Characterising the sky130_fd_sc_hd cells for the datasheets was left out of the CI budget, which would then
       take 59 to 64 minutes on 2 cores.
     - costs time
     - The kit cells run at tt only, at the points that the datasheet prints, with their own budget row.
     - the CI timing per step in the guide's page on verification, measured by each issue that adds a step
   * - 10
     - A gate contact over the end contact column, at x = 0.175 to 0.345 µm, puts npc at x = 0.075 µm. Against
       its mirror the npc gap is 0.150 µm where npc.2 needs 0.27 µm, and a poly head with 0.08 µm enclosure
       leaves 0.190 µm where poly.2 needs 0.21 µm. Each cell is clean alone, and ``abut`` did not check poly or npc.
     - causes a wrong result
     - The generator keeps every gate contact at least half of npc.2 plus the npc grow inside the cell edge, so
       the npc gap to a mirrored neighbour is at least 0.27 µm. ``abut`` checks poly and npc width and spacing
       at each seam, with limit cases for a cell against its mirror.
     - sign-off ``abutment`` on icsv_inv_1 against its mirror; the ``abut`` test
       ``poly_and_npc_at_a_mirrored_seam_pass_at_the_rule_and_fail_a_step_inside``, with poly and npc a grid step
       either side of poly.2 and npc.2 across a mirrored seam
   * - 11
     - ``abut`` stacked cells over and under each other at no stated horizontal offset, while a placer may put
       the one-site tap under any site of a wider cell. An implant that reaches into the rail band in an inner
       site only would pass with the edges aligned and fail in a legal placement.
     - causes a wrong result
     - ``abut`` stacks each pair at every whole-site offset at which the two cells overlap, in both X
       orientations, with a limit case that holds the fault in an inner site.
     - the ``abut`` test ``an_implant_past_the_band_in_an_inner_site_meets_the_tap_at_one_offset``: nsdm 0.005 µm
       past the rail band in the middle site of a three-site cell is reported only with the tap under that site,
       and nsdm that stops at the band passes
   * - 12
     - The plan puts gate contacts on poly heads over the inner contact columns. Between two gates at the 0.48 µm
       pitch the poly is 0.33 µm apart, and a head of 0.27 µm (licon.1 plus licon.8 on both sides) centred there
       leaves 0.03 µm to each gate, where poly.2 needs 0.21 µm. icsv_aoi21_1's A1 cannot be contacted that way.
     - blocks the release
     - Heads go over the end columns where a cell has them. A1's contact stands on its own gate, offset toward
       its pad, with licon.8a at the top and bottom of its head, so that the head keeps poly.2 to A2's gate.
       B1's narrow nfet leaves room above it, so B1's contact sits lower, and the output crosses the contact row
       between B1 and A1. The generator refuses a head that comes within poly.2 of the next gate.
     - sign-off ``drc`` and ``lvs`` on icsv_aoi21_1 in ``signoff run signoff/icsv.toml`` on commit ccfdb34
   * - 13
     - The tap's bench is to hold VPB within 10 mV of VPWR and VNB within 10 mV of VGND with 1 mA through each
       tie. A one-site tap holds two licons on each tap diffusion, and the kit's Magic tech file gives an n-tap
       licon 185 Ω and a p-tap licon 585 Ω, so the contacts alone drop 92 mV and 293 mV at 1 mA. Meeting 10 mV
       would take 19 n-tap or 59 p-tap contacts in parallel. Sign-off extracts the tap, which has no transistor,
       with its ties as 1 mΩ wires, so its own netlist cannot show the drop.
     - blocks the release
     - The bound is now the kit's own one-site tap, sky130_fd_sc_hd__tapvpwrvgnd_1, as the plan's section "The
       tap's bench" states it. Its ties are counted from its layout in the kit's GDS by the rules of
       ``cells/icsv_tap.rc.spice`` and run through the same bench, which gives 122.97 mV and 617.41 mV. The rows'
       bounds are 123.0 mV and 617.5 mV, rounded up to 0.1 mV. The bench still runs on counted netlists, because
       sign-off extracts the tap's ties as wires.
     - ``tap_vpb_tie`` and ``tap_vnb_tie`` in ``signoff run signoff/icsv.toml`` (row 18 gives the commit and
       figures), and the generator's ``ties`` tests, which recount both taps from their layouts and check that
       each bound is the kit tap's drop rounded up
   * - 14
     - A table point simulated as one transient, input rising and then falling, starts its second edge from the
       state that the first edge left. Sign-off starts each edge from the operating point, and there
       icsv_aoi21_1's A1 to Y rise at tt came out 4.7 % slower than the table, against the 5 % that ``arcs``
       allows. The inner node voltages at the second edge were not probed.
     - causes a wrong result
     - Each edge runs in its own transient from the operating point before it.
     - sign-off ``arcs`` on commit 921e2c0, whose 48 sampled delays and slews all lie within 0.5 % of its ngspice
   * - 15
     - The first release has no buffer, and the flow cannot run without one. OpenROAD's ``repair_design``, which the
       flow's resize step always calls, stops with ``[ERROR RSZ-0022] no buffers found.`` This was seen on commit
       38502bf with two icsv_inv_1 in series, the committed tt Liberty and icsv_buf_2 set ``dont_use``. With
       icsv_buf_2 allowed, the same run finishes. Synthesis also names a buffer in ``MIN_BUF_CELL_AND_PORTS``.
     - blocks the release
     - icsv_buf_2 is drawn with the routed block, ahead of the other later cells, and takes its full place in the
       library with its CDL, LEF, Liberty, Verilog and every sign-off check.
     - sign-off ``drc``, ``lvs``, ``lef``, ``logic`` and ``arcs`` on icsv_buf_2, and ``routed``
   * - 16
     - The Liberty named the input axis of its power tables ``input_net_transition`` and gave no ``max_transition``.
       OpenROAD crashed in ``report_power`` at the floorplan after OpenSTA's "unsupported table axes", and the flow's
       clock tree step stopped with CTS-0107 for icsv_buf_2, although the block has no clock.
     - blocks the release
     - ``icsv-char`` names a power table's input axis ``input_transition_time``, as Liberty does, and writes each
       output's ``max_transition`` and the library's ``default_max_transition`` at the end of the table grid.
     - the Liberty writer's unit tests, its OpenSTA test, which now reports power and fails when the axis is
       ``input_net_transition``, and ``make block`` on commit 9d7480b with the Liberty as written
   * - 17
     - The hs platform's KLayout technology file gives the DEF layer suffixes in tags that KLayout 0.30 does not read,
       so the flow's GDS carried every wire and via of the block on layers that the kit does not have. Sign-off's
       ``routed`` DRC then passed, and only its LVS failed (756 nets in the layout against 396 in the schematic).
     - causes a wrong result
     - ``block/platform.sh`` rewrites those tags in the form that KLayout 0.30 reads and puts the die outline on
       prBoundary.
     - sign-off ``routed`` on commit 9d7480b, whose LVS matches 738 devices
   * - 18
     - Counted by the same rules, the kit's one-site tap ties VPB through 122.97 Ω (two licons under a 0.29 µm li1
       strip with its mcon) and icsv's first tap through 130.09 Ω, so "at least as firm as the kit's tap" failed by
       6 % on VPB.
     - blocks the release
     - The tie strips are 0.31 µm wide, half of li.3 from each side of the site. The n-tap licons sit at the top
       of the n-tap and the p-tap licons at the bottom of the p-tap, next to their rails. The n-tie counts
       117.97 Ω and the p-tie 317.99 Ω, against the kit's 122.97 Ω and 617.41 Ω.
     - the tap bench's two ``[[spec]]`` rows against the kit tap's counted figures in ``signoff run
       signoff/icsv.toml`` on commit b283359, which report 117.972 mV and 317.995 mV, and the generator's ``ties``
       tests
   * - 19
     - The step ignored the output's edge and one ringing sample set the leakage, so icsv_buf_2 entries missed
       re-simulation.
     - causes a wrong result
     - Step by the faster edge, and take leakage from the operating point.
     - the ``resimulation`` tests
