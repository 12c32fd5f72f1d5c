* icsv_aoi21_1 schematic
* B1's nfet is 0.36 um wide, under the 0.42 um of nfet_01v8, so it takes the narrow model.
.SUBCKT icsv_aoi21_1 A1 A2 B1 VGND VNB VPB VPWR Y
*.PININFO A1:I A2:I B1:I VGND:I VNB:I VPB:I VPWR:I Y:O
XMNB1 Y B1 VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMNA1 Y A1 stack VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMNA2 stack A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMPA1 pull A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMPA2 pull A2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMPB1 Y B1 pull VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
.ENDS icsv_aoi21_1
