* icsv_conb_1 start-up from every node at 0 V

* Ramp the supply from 0 V, with every node of the cell starting at 0 V
vpwr vpwr 0 pwl(0 0 1n {vdd})
vgnd vgnd 0 0
xdut vgnd vgnd vpwr vpwr hi lo icsv_conb_1

.tran 10p 40n uic

* Report each output at the end as a share of the supply
.meas tran hi_volts find v(hi) at=40n
.meas tran lo_volts find v(lo) at=40n
.meas tran hi_share param='hi_volts/vdd'
.meas tran lo_share param='lo_volts/vdd'
.end
