* Unit-scale cases for icsieve models
* The kit's subcircuit models take micrometres: w=0.36 and w=360000u are 0.36 um.
* w=0.36u is 3.6e-7 um and w=360000 is 360000 um, each a scale of 10^6 off.
.SUBCKT units A Y VGND VNB
XPLAIN Y A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMICROUNITS Y A VGND VNB sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u
XMETRES Y A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36u l=0.15
XNOSUFFIX Y A VGND VNB sky130_fd_pr__special_nfet_01v8 w=360000 l=0.15
.ENDS units
