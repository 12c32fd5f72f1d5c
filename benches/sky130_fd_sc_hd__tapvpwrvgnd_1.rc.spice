* sky130_fd_sc_hd__tapvpwrvgnd_1 ties, resistance counted from the kit's layout
* The count follows the rules of cells/icsv_tap.rc.spice: mcon 9.3 ohm, li1 12.8 ohm per square,
* an n-tap licon 185 ohm and a p-tap licon 585 ohm, from the extract section of the kit's Magic tech
* file, with squares counted along the strip's centreline from the mcon's centre, each stretch over
* the width of the li1 it runs in. The kit's cell has no body ports, so VNB and VPB name its p-tap and
* n-tap for the tie bench. The generator's tests recount both ties from the kit's GDS.
.subckt sky130_fd_sc_hd__tapvpwrvgnd_1 VGND VNB VPB VPWR

* n-tie: mcon, 0.085 um of 0.46 um rail (0.185 square) and 0.355 um of 0.29 um strip (1.224 squares),
* then two licons 0.295 um of strip (1.017 squares) apart
Rn1 VPWR n_li 9.3
Rn2 n_li n_a 18.03
Rn3 n_a VPB 185
Rn4 n_a n_b 13.02
Rn5 n_b VPB 185

* p-tie: mcon, 0.085 um of 0.46 um rail (0.185 square) and 0.470 um of 0.29 um strip (1.621 squares),
* then one licon
Rp1 VGND p_li 9.3
Rp2 p_li p_a 23.11
Rp3 p_a VNB 585
.ends sky130_fd_sc_hd__tapvpwrvgnd_1
