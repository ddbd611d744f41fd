LDO EN toggled at 3.3 V from a charged output, two enables
.include "../spice/ldo.spice"
.include "board.spice"
.param iload=0

Vsup vsup 0 dc 3.3
xboard vsup vin vout board esr=0.05
Ven en 0 dc 3.3 pulse(3.3 0 20u 1u 1u 199u 520u)
xdut vin vout 0 en vin 0 0 0 0 ldo
Rload vout 0 {1.8/max(iload, 1e-9)}

* Newton needs a start near regulation; the start-up itself is judged by the startup bench
.nodeset v(vout)=1.8 v(xdut.xloop.vfb)=1.06 v(xdut.xloop.kick)=0 v(xdut.xloop.xcore.xbgea.tail)=0 v(xdut.xloop.ena)=3.3 v(xdut.xloop.enb)=0 v(xdut.xloop.xenable.x)=0 v(xdut.xloop.xenable.n1)=3.3 v(xdut.xloop.xenable.d)=0 v(xdut.xloop.enh)=3.3 v(xdut.xloop.det)=0

* EN rises at 221 and 741 us; each error is read 300 us later, against the operating point
.control
op
let settled = v(vout)
set settled_v = "$&settled"
echo "vout_op_v = $settled_v"
reset
tran 100n 1042u 0 100n
meas tran vout_peak_v max v(vout)
meas tran first_v find v(vout) at=521u
meas tran second_v find v(vout) at=1041u
let error_pct = 100*abs(first_v - $settled_v)/$settled_v
echo "error_pct = $&error_pct"
let error_pct = 100*abs(second_v - $settled_v)/$settled_v
echo "error_pct = $&error_pct"
print vout_peak_v
.endc
.end
