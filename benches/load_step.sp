LDO load step 0.1 to 20 mA and back, 1 us edges
.include "../spice/ldo.spice"
.include "board.spice"
.param esr=0.05

Vsup vsup 0 {vdd}
xboard vsup vin vout board esr={esr}
xdut vin vout 0 vin vin 0 0 0 0 ldo
Rlight vout 0 18k
Istep vout 0 dc 0 pwl(0 0 20u 0 21u 19.9m 120u 19.9m 121u 0)

* Newton needs a start near regulation; the start-up itself is judged by the startup bench
.nodeset v(vout)=1.8 v(xdut.xloop.vfb)=1.06 v(xdut.xloop.kick)=0 v(xdut.xloop.xcore.xbgea.tail)=0 v(xdut.xloop.ena)={vdd} v(xdut.xloop.enb)=0 v(xdut.xloop.xenable.x)=0 v(xdut.xloop.xenable.n1)={vdd} v(xdut.xloop.xenable.d)=0 v(xdut.xloop.enh)={vdd} v(xdut.xloop.det)=0

* Both figures are taken from the level before each edge, so they include the static load regulation
.control
tran 20n 260u
meas tran vout_op_v find v(vout) at=0
meas tran light_v avg v(vout) from=10u to=20u
meas tran heavy_v avg v(vout) from=110u to=120u
meas tran low_v min v(vout) from=20u to=120u
meas tran high_v max v(vout) from=120u to=260u
let undershoot_mv = 1000*(light_v - low_v)
let overshoot_mv = 1000*(high_v - heavy_v)
print undershoot_mv overshoot_mv

* VOUT against time for the datasheet
let vout_v = v(vout)
set wr_singlescale
set wr_vecnames
wrdata curve_load_step.txt vout_v

* Largest collector-emitter voltage of the Brokaw pair
let vce_q1 = v(xdut.xloop.xcore.xbgea.x) - v(xdut.xloop.xcore.xbgea.e1)
let vce_q2 = v(xdut.xloop.xcore.xbgea.y) - v(xdut.xloop.xcore.xbgea.ve)
meas tran vce_q1_v max vce_q1
meas tran vce_q2_v max vce_q2
echo "vce_max_v = $&vce_q1_v"
echo "vce_max_v = $&vce_q2_v"
.endc
.end
