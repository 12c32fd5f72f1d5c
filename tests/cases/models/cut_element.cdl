* A transistor cut before its model, as a file cut short leaves it
.SUBCKT cut A Y VGND VNB
MN Y A VGND
