LDO EN swept slowly up and down between the rails: thresholds, supply current, VOUT at 1.8 V logic
.include "../spice/ldo.spice"
.include "board.spice"
.param iload=0 vsupply=3.3

Vsup vsup 0 dc {vsupply}
xboard vsup vin vout board esr=0.05
Ven en 0 dc 0 pwl(0 0 50u 0 {50u + 1m*vsupply} {vsupply})
xdut vin vout 0 en vin 0 0 0 0 ldo
Rload vout 0 {1.8/max(iload, 1e-9)}

* Newton needs a start near regulation; the start-up itself is judged by the startup bench
.nodeset v(vout)=1.8 v(xdut.xloop.vfb)=1.06 v(xdut.xloop.kick)=0 v(xdut.xloop.xcore.xbgea.tail)=0 v(xdut.xloop.ena)={vsupply} v(xdut.xloop.enb)=0 v(xdut.xloop.det)=0

.control
op
let supply = v(vsup)
let half = 0.5*supply
set supply_v = "$&supply"
set half_v = "$&half"
reset

* Up as a ramp of 1 V/ms from shutdown, stopped where X, the input stage, crosses half of VIN. Below that
* point the ramp is slow enough to read as DC, and beyond it the enable would start the regulator,
* which the start-up benches judge, where a DC step from shutdown into regulation often fails.
stop when v(xdut.xloop.xenable.x) < $half_v
tran 1u 3400u 0 1u
let supply_ua = -1e6*i(vsup)
meas tran rising_v find v(en) when v(xdut.xloop.xenable.x)=$half_v fall=1
let up_max_ua = vecmax(supply_ua)
set rising_v = "$&rising_v"
set up_max_ua = "$&up_max_ua"
reset

* Down as a DC sweep from the enabled operating point, whose ends give the enabled and shutdown currents
dc ven $supply_v 0 -5m
let supply_ua = -1e6*i(vsup)
let last = length(supply_ua) - 1
let enabled_ua = supply_ua[0]
let shutdown_na = 1000*supply_ua[last]
let base_ua = max(supply_ua[0], supply_ua[last])
let vout_rail_v = v(vout)[0]
meas dc falling_v find v(en) when v(xdut.xloop.xenable.x)=$half_v rise=1
meas dc vout_logic_v find v(vout) at=1.8
let hysteresis_v = $rising_v - falling_v
let logic_offset_mv = 1000*abs(vout_logic_v - vout_rail_v)

* The down sweep holds both ends, so the excess cannot be negative; abs covers a few fA of rounding
let crossover_ua = abs(max($up_max_ua, vecmax(supply_ua)) - base_ua)
echo "rising_v = $rising_v"
echo "falling_v = $&falling_v"
echo "hysteresis_v = $&hysteresis_v"
echo "crossover_ua = $&crossover_ua"
echo "shutdown_na = $&shutdown_na"
echo "enabled_ua = $&enabled_ua"
echo "logic_offset_mv = $&logic_offset_mv"
echo "vout_op_v = $&vout_rail_v"
.endc
.end
