Model load step between two loads, 1 us edges

.param ilight=1e-4 iheavy=2e-2 esr=0.05
Vsup vsup 0 {vdd}
xboard vsup vin vout board esr={esr}
xdut vin vout 0 vin vin 0 0 0 0 ldo
Rlight vout 0 {1.8/ilight}
Istep vout 0 dc 0 pwl(0 0 20u 0 21u {iheavy - ilight} 120u {iheavy - ilight} 121u 0)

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
.endc
.end
