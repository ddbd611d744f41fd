LDO load regulation, 0 to 20 mA at the corner supply
.include "../../spice/ldo.spice"
.include "../board.spice"

Vsup vsup 0 {vdd}
xboard vsup vin vout board esr=0.05
xdut vin vout 0 vin vin 0 0 0 0 ldo
Iload vout 0 dc 0
.save v(vout)

* Newton needs a start near regulation; the start-up itself is judged by the startup bench
.nodeset v(vout)=1.8 v(xdut.xloop.vfb)=1.06 v(xdut.xloop.kick)=0 v(xdut.xloop.xcore.xbgea.tail)=0 v(xdut.xloop.ena)={vdd} v(xdut.xloop.enb)=0 v(xdut.xloop.xenable.x)=0 v(xdut.xloop.xenable.n1)={vdd} v(xdut.xloop.xenable.d)=0 v(xdut.xloop.enh)={vdd} v(xdut.xloop.det)=0

.control
dc iload 0 20m 0.25m
let vout_op_v = v(vout)[0]
let load_regulation_mv = 1000*(v(vout)[0] - v(vout)[80])
print vout_op_v load_regulation_mv

* VOUT against the load, four points a milliampere
let load_ma = vector(81)/4
let vout_v = v(vout)
setscale load_ma
set wr_singlescale
set wr_vecnames
wrdata curve_load_regulation.txt vout_v
.endc
.end
