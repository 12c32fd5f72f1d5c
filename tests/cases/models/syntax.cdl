* Netlist syntax that icsieve models reads
* Continuations, inline comments, spaces around '=', lower-case cards and a call of an own subcircuit.
.subckt inner A Y VGND VNB VPB VPWR
MN Y A VGND VNB nfet_01v8 m=1 w=0.65
+ l=0.15 mult=1 $ the length is on the continuation
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w = 1.0 l = 0.15 ; spaces around '='
.ends inner

.SUBCKT outer A Y VGND VNB VPB VPWR
*.PININFO A:I Y:O VGND:I VNB:I VPB:I VPWR:I
XI0 A mid VGND VNB VPB VPWR / inner
XI1 mid Y VGND VNB VPB VPWR inner
MN2 Y A VGND VNB sky130_fd_pr__special_nfet_01v8 w=3.6e-01 l=1.5e-01
RSHORT Y Y 0
.ENDS outer
