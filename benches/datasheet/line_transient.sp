LDO line transient, VIN 2.5 to 3.3 V and back with 1 us edges
.include "../../spice/ldo.spice"
.include "../board.spice"
.param iload=0

Vsup vsup 0 dc 2.5 pwl(0 2.5 20u 2.5 21u 3.3 340u 3.3 341u 2.5)
xboard vsup vin vout board esr=0.05
xdut vin vout 0 vin vin 0 0 0 0 ldo
* A resistor, as in the startup bench, so that no load is a true open
Rload vout 0 {1.8/max(iload, 1e-9)}
.save v(vout)

* Newton needs a start near regulation; the start-up itself is judged by the startup bench
.nodeset v(vout)=1.8 v(xdut.xloop.vfb)=1.06 v(xdut.xloop.kick)=0 v(xdut.xloop.xcore.xbgea.tail)=0 v(xdut.xloop.ena)=2.5 v(xdut.xloop.enb)=0 v(xdut.xloop.xenable.x)=0 v(xdut.xloop.xenable.n1)=2.5 v(xdut.xloop.xenable.d)=0 v(xdut.xloop.enh)=2.5 v(xdut.xloop.det)=0

* Each deviation is taken from the level just before its edge. At no load VOUT is still settling
* 300 us after the rising edge, so the falling edge starts from that level, not from the final one.
.control
tran 20n 660u
meas tran vout_op_v find v(vout) at=0
meas tran before_rise_v avg v(vout) from=10u to=20u
meas tran before_fall_v avg v(vout) from=330u to=340u
let rise_deviation = abs(v(vout) - before_rise_v)
let fall_deviation = abs(v(vout) - before_fall_v)
meas tran rise_peak_v max rise_deviation from=20u to=340u
meas tran fall_peak_v max fall_deviation from=340u to=660u
let line_rise_mv = 1000*rise_peak_v
let line_fall_mv = 1000*fall_peak_v
print line_rise_mv line_fall_mv
.endc
.end
