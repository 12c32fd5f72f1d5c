* A device whose model no extraction names
.SUBCKT unknown A Y VGND VNB
XN Y A VGND VNB sky130_fd_pr__nokit_nfet w=0.42 l=0.15
.ENDS unknown
