* A card that the reader does not know
.SUBCKT card A Y VGND VNB
.nokit
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS card
