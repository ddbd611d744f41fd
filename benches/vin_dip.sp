LDO VIN dip from 3.3 V and back, 1 us edges, 50 us low, no load
.include "../spice/ldo.spice"
.include "board.spice"
.param vdip=1.5

Vsup vsup 0 dc 3.3 pwl(0 3.3 20u 3.3 21u {vdip} 70u {vdip} 71u 3.3)
xboard vsup vin vout board esr=0.05
xdut vin vout 0 vin vin 0 0 0 0 ldo

* Newton needs a start near regulation; the start-up itself is judged by the startup bench
.nodeset v(vout)=1.8 v(xdut.xloop.vfb)=1.06 v(xdut.xloop.kick)=0 v(xdut.xloop.xcore.xbgea.tail)=0 v(xdut.xloop.ena)=3.3 v(xdut.xloop.enb)=0 v(xdut.xloop.xenable.x)=0 v(xdut.xloop.xenable.n1)=3.3 v(xdut.xloop.xenable.d)=0 v(xdut.xloop.enh)=3.3 v(xdut.xloop.det)=0

* The error is read 300 us after VIN returns, against the operating point at 3.3 V
.control
tran 20n 372u
meas tran vout_op_v find v(vout) at=0
meas tran vout_peak_v max v(vout)
meas tran supply_peak_a min i(vsup)
meas tran after_v find v(vout) at=371u
let supply_peak_ma = -1000*supply_peak_a
let error_pct = 100*abs(after_v - vout_op_v)/vout_op_v
print vout_peak_v supply_peak_ma error_pct

* Largest collector-emitter voltage of the Brokaw pair
let vce_q1 = v(xdut.xloop.xcore.xbgea.x) - v(xdut.xloop.xcore.xbgea.e1)
let vce_q2 = v(xdut.xloop.xcore.xbgea.y) - v(xdut.xloop.xcore.xbgea.ve)
meas tran vce_q1_v max vce_q1
meas tran vce_q2_v max vce_q2
echo "vce_max_v = $&vce_q1_v"
echo "vce_max_v = $&vce_q2_v"
.endc
.end
