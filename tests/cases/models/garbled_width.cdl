* A width that is no number
.SUBCKT garbled A Y VGND VNB
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.4x2 l=0.15
.ENDS garbled
