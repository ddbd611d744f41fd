LDO EN pulse train at 3.3 V, 20 uA load: 20 enables of 20 us every 100 us, then EN left high
.include "../spice/ldo.spice"
.include "board.spice"

Vsup vsup 0 dc {3.3 + 0}
xboard vsup vin vout board esr=0.05
xdut vin vout 0 en vin 0 0 0 0 ldo
Rload vout 0 90k

* EN falls at 10 us and rises at 90 us + 100 us k; the 21st enable, at 2090 us, stays
Vtrain train 0 dc 3.3 pulse(3.3 0 10u 1u 1u 79u 100u)
Ben en 0 v = max(v(train), 3.3*min(max((time - 2090u)/1u, 0), 1))

* Newton needs a start near regulation; the start-up itself is judged by the startup bench
.nodeset v(vout)=1.8 v(xdut.xloop.vfb)=1.06 v(xdut.xloop.kick)=0 v(xdut.xloop.xcore.xbgea.tail)=0 v(xdut.xloop.ena)=3.3 v(xdut.xloop.enb)=0 v(xdut.xloop.xenable.x)=0 v(xdut.xloop.xenable.n1)=3.3 v(xdut.xloop.xenable.d)=0 v(xdut.xloop.enh)=3.3 v(xdut.xloop.det)=0

.control
op
let settled = v(vout)
set settled_v = "$&settled"
echo "vout_op_v = $settled_v"
reset
tran 100n 2400u 0 1u
meas tran vout_peak_v max v(vout)
meas tran edge_3_v find v(vout) at=290u
meas tran edge_11_v find v(vout) at=1090u
meas tran last_edge_v find v(vout) at=2090u
meas tran settled_late_v find v(vout) at=2390u
* A ratio, so that an output left low by the train stays a positive figure
let last_edge_ratio = last_edge_v/$settled_v
echo "last_edge_ratio = $&last_edge_ratio"
let error_pct = 100*abs(settled_late_v - $settled_v)/$settled_v
echo "error_pct = $&error_pct"
.endc
.end
