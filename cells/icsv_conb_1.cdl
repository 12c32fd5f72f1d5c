* icsv_conb_1 schematic
* Each output drives the other device's gate, so HI settles at VPWR and LO at VGND.
* The nfet is 0.36 um wide, under the 0.42 um of nfet_01v8, so it takes the narrow model.
.SUBCKT icsv_conb_1 VGND VNB VPB VPWR HI LO
*.PININFO VGND:I VNB:I VPB:I VPWR:I HI:O LO:O
XMN LO HI VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMP HI LO VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ENDS icsv_conb_1
