* icsv_buf_2 schematic
* The output stage is two fingers, each the size of icsv_inv_1's devices.
.SUBCKT icsv_buf_2 A VGND VNB VPB VPWR X
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I X:O
XMNA inverted A VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMPA inverted A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMNX X inverted VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15 m=2
XMPX X inverted VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15 m=2
.ENDS icsv_buf_2
