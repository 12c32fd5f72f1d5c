* A subcircuit without .ENDS
.SUBCKT unclosed A Y VGND VNB
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
