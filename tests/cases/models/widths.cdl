* Width limit cases for icsieve models
* Under areaid.standardc an nfet narrower than 0.42 um extracts as special_nfet_01v8.
* Each model is given one grid step either side of 0.42 um, in the full and the short kit names.
.SUBCKT widths A Y VGND VNB
XFULLNARROWSPECIAL Y A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.415 l=0.15
XFULLWIDENFET Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MSHORTNARROWSPECIAL Y A VGND VNB special_nfet_01v8 m=1 w=0.415 l=0.15
MSHORTWIDENFET Y A VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
XFULLNARROWNFET Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.415 l=0.15
XFULLWIDESPECIAL Y A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.42 l=0.15
MSHORTNARROWNFET Y A VGND VNB nfet_01v8 m=1 w=0.415 l=0.15
MSHORTWIDESPECIAL Y A VGND VNB special_nfet_01v8 m=1 w=0.42 l=0.15
.ENDS widths
