LDO transient from the reported second DC solution, VOUT 1.891 V at 20 mA
.include "../spice/ldo.spice"
.include "board.spice"

Vsup vsup 0 dc {vdd}
xboard vsup vin vout board esr=0.05
xdut vin vout 0 vin vin 0 0 0 0 ldo
Rload vout 0 90

* The state a DC sweep once settled in, after other analyses in the same session
.ic v(vout)=1.891 v(xdut.xloop.vfb)=1.055

.control
tran 100n 1m
meas tran vout_start_v find v(vout) at=0
meas tran vout_20u_v find v(vout) at=20u
meas tran vout_end_v find v(vout) at=1m
.endc
.end
