LDO no-load line step, VIN 2.5 to 3.3 V and back with 1 us edges
.include "../spice/ldo.spice"
.include "board.spice"

Vsup vsup 0 dc 3.3 pwl(0 2.5 20u 2.5 21u 3.3 340u 3.3 341u 2.5)
xboard vsup vin vout board esr=0.05
xdut vin vout 0 vin vin 0 0 0 0 ldo

* Newton needs a start near regulation; the start-up itself is judged by the startup bench
.nodeset v(vout)=1.8 v(xdut.xloop.vfb)=1.06 v(xdut.xloop.kick)=0 v(xdut.xloop.xcore.xbgea.tail)=0 v(xdut.xloop.ena)=3.3 v(xdut.xloop.enb)=0 v(xdut.xloop.xenable.x)=0 v(xdut.xloop.xenable.n1)=3.3 v(xdut.xloop.xenable.d)=0 v(xdut.xloop.enh)=3.3 v(xdut.xloop.det)=0

* References: the operating point at 3.3 V (dc value) and the transient's own at 2.5 V (pwl at 0).
* Each solve starts afresh, since a second solve from the last one can fail to converge.
.control
op
let high = v(vout)
set high_v = "$&high"
echo "vout_op_v = $high_v"
reset

tran 20n 660u
meas tran low_v find v(vout) at=0
echo "vout_op_v = $&low_v"
meas tran vout_peak_v max v(vout)
meas tran supply_peak_a min i(vsup)
let supply_peak_ma = -1000*supply_peak_a
print supply_peak_ma
meas tran up_v find v(vout) at=321u
meas tran down_v find v(vout) at=641u
let error_pct = 100*abs(up_v - $high_v)/$high_v
echo "error_pct = $&error_pct"
let error_pct = 100*abs(down_v - low_v)/low_v
echo "error_pct = $&error_pct"
.endc
.end
