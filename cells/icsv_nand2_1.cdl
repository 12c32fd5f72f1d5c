* icsv_nand2_1 schematic
.SUBCKT icsv_nand2_1 A B VGND VNB VPB VPWR Y
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I Y:O
XMNA stack A VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMNB Y B stack VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMPB Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
.ENDS icsv_nand2_1
