LDO dropout at 20 mA, VIN swept down from 2.5 V
.include "../../spice/ldo.spice"
.include "../board.spice"

Vsup vsup 0 dc 2.5
xboard vsup vin vout board esr=0.05
xdut vin vout 0 vin vin 0 0 0 0 ldo
Iload vout 0 dc 20m
.save v(vsup) v(vin) v(vout)

* Newton needs a start near regulation; the start-up itself is judged by the startup bench
.nodeset v(vout)=1.8 v(xdut.xloop.vfb)=1.06 v(xdut.xloop.kick)=0 v(xdut.xloop.xcore.xbgea.tail)=0 v(xdut.xloop.ena)=2.5 v(xdut.xloop.enb)=0 v(xdut.xloop.xenable.x)=0 v(xdut.xloop.xenable.n1)=2.5 v(xdut.xloop.xenable.d)=0 v(xdut.xloop.enh)=2.5 v(xdut.xloop.det)=0

* Dropout is read at the VIN pin, past the board's 10 mV, where VOUT is 2% below its level at 2.5 V.
* The sweep stops at 2.0 V, because below about 1.9 V VOUT collapses and the 20 mA source then
* drives it negative.
.control
dc vsup 2.5 2.0 -5m
let vout_op_v = v(vout)[0]
let target_v = 0.98*vout_op_v
meas dc vin_drop_v find v(vin) when v(vout)=$&target_v fall=1
meas dc vsup_drop_v find v(vsup) when v(vout)=$&target_v fall=1
let dropout_mv = 1000*(vin_drop_v - target_v)
let dropout_supply_mv = 1000*(vsup_drop_v - target_v)
print vout_op_v dropout_mv dropout_supply_mv

* VOUT against the VIN pin
let vin_v = v(vin)
let vout_v = v(vout)
setscale vin_v
set wr_singlescale
set wr_vecnames
wrdata curve_dropout.txt vout_v
.endc
.end
