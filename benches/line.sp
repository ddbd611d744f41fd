LDO line regulation at 20 mA
.include "../spice/ldo.spice"
.include "board.spice"

Vsup vsup 0 dc 2.5
xboard vsup vin vout board esr=0.05
xdut vin vout 0 vin vin 0 0 0 0 ldo
Rload vout 0 90

* Newton needs a start near regulation; the start-up itself is judged by the startup bench
.nodeset v(vout)=1.8 v(xdut.xloop.vfb)=1.06 v(xdut.xloop.kick)=0 v(xdut.xloop.xcore.xbgea.tail)=0 v(xdut.xloop.ena)=2.5 v(xdut.xloop.enb)=0 v(xdut.xloop.xenable.x)=0 v(xdut.xloop.xenable.n1)=2.5 v(xdut.xloop.xenable.d)=0 v(xdut.xloop.enh)=2.5 v(xdut.xloop.det)=0

.control
dc vsup 2.5 3.3 0.4
let dvout_mv = 1000*abs(v(vout)[2] - v(vout)[0])
let vout_op_v = v(vout)[0]
print dvout_mv vout_op_v
.endc
.end
