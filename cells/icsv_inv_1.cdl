* icsv_inv_1 schematic
.SUBCKT icsv_inv_1 A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
.ENDS icsv_inv_1
