LDO EN swept up and down between the rails: thresholds, supply current, VOUT at 1.8 V logic
.include "../spice/ldo.spice"
.include "board.spice"
.param iload=0 vsupply=3.3

Vsup vsup 0 dc {vsupply}
xboard vsup vin vout board esr=0.05
* The first point of each sweep is solved from this start: in shutdown for the up sweep, near
* regulation for the down sweep
.param updown=1
Ven en 0 dc 0
xdut vin vout 0 en vin 0 0 0 0 ldo
Rload vout 0 {1.8/max(iload, 1e-9)}

.param on={1 - updown} alt=0
.nodeset v(vout)={1.8*on} v(xdut.xloop.vfb)={1.06*on} v(xdut.xloop.kick)=0 v(xdut.xloop.xcore.xbgea.tail)=0
+ v(xdut.xloop.ena)={vsupply*on} v(xdut.xloop.enb)={vsupply*updown} v(xdut.xloop.xenable.x)={vsupply*updown}
+ v(xdut.xloop.xenable.n1)={vsupply*on} v(xdut.xloop.xenable.d)={vsupply*updown} v(xdut.xloop.enh)={vsupply*on} v(xdut.xloop.det)=0
+ v(xdut.xloop.gate)={vsupply - on*(1 - alt)*(0.3 + 70*iload)} v(xdut.xloop.xcore.eaout)={vsupply - on*(1 - alt)*(0.2 + 37*iload)}

* Each sweep stops where X, the input stage, crosses half of VIN, within a step of where the input
* snaps and before ENB and ENA move. A DC point that jumps between shutdown and regulation often fails
* to converge, and the regulator's start and stop are judged by the start-up and EN benches.
.control
op
let supply = v(vsup)
let half = 0.5*supply
set supply_v = "$&supply"
set half_v = "$&half"
reset

* Up from shutdown, whose supply current is the shutdown current
stop when v(xdut.xloop.xenable.x) < $half_v
dc ven 0 $supply_v 2m
let supply_ua = -1e6*i(vsup)
let last = length(supply_ua) - 1
let shutdown_ua = supply_ua[0]
let rising_v = v(en)[last]
let up_max_ua = vecmax(supply_ua[0,last - 1])
set rising_v = "$&rising_v"
set shutdown_ua = "$&shutdown_ua"
set up_max_ua = "$&up_max_ua"
delete all
reset

* Down from regulation. Where the first start point falls back to a transient operating point off
* regulation, the sweep is run again from a start without GATE and EAOUT.
set found = 0
foreach start 0 1
  if $found = 0
    alterparam updown=0
    alterparam alt=$start
    reset
    delete all
    stop when v(xdut.xloop.xenable.x) > $half_v
    dc ven $supply_v 0 -2m
    let in_range = (v(vout)[0] gt 1.7) and (v(vout)[0] lt 1.9)
    set found = "$&in_range"
  end
end
let supply_ua = -1e6*i(vsup)
let last = length(supply_ua) - 1
let enabled_ua = supply_ua[0]
let vout_op_v = v(vout)[0]
let falling_v = v(en)[last]
let down_max_ua = vecmax(supply_ua[0,last - 1])
meas dc vout_logic_v find v(vout) at=1.8
let base_ua = max($shutdown_ua, enabled_ua)

* Up to the point before each snap. The down sweep starts at the enabled current, so the excess
* cannot be negative; abs covers a few fA of rounding.
let crossover_ua = abs(max($up_max_ua, down_max_ua) - base_ua)
let hysteresis_v = $rising_v - falling_v
let shutdown_na = 1000*$shutdown_ua
let logic_offset_mv = 1000*abs(vout_logic_v - vout_op_v)
echo "rising_v = $rising_v"
echo "falling_v = $&falling_v"
echo "hysteresis_v = $&hysteresis_v"
echo "crossover_ua = $&crossover_ua"
echo "shutdown_na = $&shutdown_na"
echo "enabled_ua = $&enabled_ua"
echo "logic_offset_mv = $&logic_offset_mv"
echo "vout_op_v = $&vout_op_v"
.endc
.end
