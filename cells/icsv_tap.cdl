* icsv_tap schematic
* The p-tap ties the substrate to VGND and the n-tap ties the well to VPWR, so the wells are no ports.
.SUBCKT icsv_tap VGND VPWR
*.PININFO VGND:I VPWR:I
.ENDS icsv_tap
