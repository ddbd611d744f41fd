LDO output shorted through 20 mohm for 50 us, then released, no load
.include "../spice/ldo.spice"
.include "board.spice"
.param vshort=3.3

Vsup vsup 0 dc {vshort}
xboard vsup vin vout board esr=0.05
xdut vin vout 0 vin vin 0 0 0 0 ldo

* The short is a conductance that ramps to 1 / 20 mohm in 1 us and back. A B-source is used
* because a voltage-controlled switch stopped the transient on timestep errors.
Vshort ctl 0 dc 0 pwl(0 0 20u 0 21u 1 70u 1 71u 0)
Bshort vout 0 i = v(vout)*v(ctl)/0.02

* Newton needs a start near regulation; the start-up itself is judged by the startup bench
.nodeset v(vout)=1.8 v(xdut.xloop.vfb)=1.06 v(xdut.xloop.kick)=0 v(xdut.xloop.xcore.xbgea.tail)=0 v(xdut.xloop.ena)={vshort} v(xdut.xloop.enb)=0 v(xdut.xloop.xenable.x)=0 v(xdut.xloop.xenable.n1)={vshort} v(xdut.xloop.xenable.d)=0 v(xdut.xloop.enh)={vshort} v(xdut.xloop.det)=0

* Recovery is read 300 us after the release, against the operating point
.control
op
let settled = v(vout)
set settled_v = "$&settled"
echo "vout_op_v = $settled_v"
reset
tran 20n 372u
meas tran pass_peak_a min i(vsup) from=21u to=71u
meas tran pass_end_a avg i(vsup) from=60u to=70u
meas tran vfb_low_v min v(xdut.xloop.vfb)
meas tran vout_peak_v max v(vout) from=71u to=372u
meas tran after_v find v(vout) at=371u
let short_peak_ma = -1000*pass_peak_a
let short_ma = -1000*pass_end_a
let error_pct = 100*abs(after_v - $settled_v)/$settled_v
print short_peak_ma short_ma vfb_low_v vout_peak_v error_pct

* Largest collector-emitter voltage of the Brokaw pair
let vce_q1 = v(xdut.xloop.xcore.xbgea.x) - v(xdut.xloop.xcore.xbgea.e1)
let vce_q2 = v(xdut.xloop.xcore.xbgea.y) - v(xdut.xloop.xcore.xbgea.ve)
meas tran vce_q1_v max vce_q1
meas tran vce_q2_v max vce_q2
echo "vce_max_v = $&vce_q1_v"
echo "vce_max_v = $&vce_q2_v"
.endc
.end
