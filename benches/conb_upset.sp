* icsv_conb_1 recovery from HI at 0 V and LO at the supply

* Hold both outputs at the wrong rails for the operating point, then release them
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
xdut vgnd vgnd vpwr vpwr hi lo icsv_conb_1
.ic v(hi)=0 v(lo)={vdd}

* Both devices start off, so only leakage moves the outputs at first
.tran 100n 200u

* Report each output at the end as a share of the supply, and when HI passed 90 %
.meas tran hi_volts find v(hi) at=200u
.meas tran lo_volts find v(lo) at=200u
.meas tran hi_share param='hi_volts/vdd'
.meas tran lo_share param='lo_volts/vdd'
.meas tran recovery_seconds when v(hi)='0.9*vdd' rise=1
.meas tran recovery_us param='recovery_seconds*1e6'
.end
