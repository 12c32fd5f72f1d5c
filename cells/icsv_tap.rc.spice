* icsv_tap ties, resistance counted from the drawn tap
* Values are typical ones from the extract section of the kit's Magic tech file: mcon 9.3 ohm,
* li1 12.8 ohm per square, an n-tap licon 185 ohm and a p-tap licon 585 ohm. Squares are counted
* along the strip's centreline from the mcon's centre, each stretch over the width of the li1 it runs
* in. Well and substrate resistance is left out, so the drops it gives are the least that the drawn
* tap can show. The generator's tests recount both ties from the drawing.
.subckt icsv_tap VGND VNB VPB VPWR

* n-tie: mcon, 0.240 um of 0.48 um rail (0.500 square) and 0.195 um of 0.31 um strip (0.629 square),
* then two licons at the top of the n-tap, 0.17 um of strip (0.548 square) apart
Rn1 VPWR n_li 9.3
Rn2 n_li n_a 14.45
Rn3 n_a VPB 185
Rn4 n_a n_b 7.02
Rn5 n_b VPB 185

* p-tie: mcon, 0.240 um of 0.48 um rail (0.500 square) and 0.195 um of 0.31 um strip (0.629 square),
* then two licons at the bottom of the p-tap, 0.17 um of strip (0.548 square) apart
Rp1 VGND p_li 9.3
Rp2 p_li p_a 14.45
Rp3 p_a VNB 585
Rp4 p_a p_b 7.02
Rp5 p_b VNB 585

* Rail-to-rail capacitance, as Magic extracts it
Cw0 VGND VPWR 0.38591f
.ends icsv_tap
