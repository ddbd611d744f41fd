LDO no-load quiescent current
.include "../spice/ldo.spice"
.include "board.spice"
.param esr=0.05

Vsup vsup 0 {vdd}
xboard vsup vin vout board esr={esr}
xdut vin vout 0 vin vin 0 0 0 0 ldo

* Newton needs a start near regulation; the start-up itself is judged by the startup bench
.nodeset v(vout)=1.8 v(xdut.xloop.vfb)=1.06 v(xdut.xloop.kick)=0 v(xdut.xloop.xcore.xbgea.tail)=0 v(xdut.xloop.ena)={vdd} v(xdut.xloop.enb)=0 v(xdut.xloop.xenable.x)=0 v(xdut.xloop.xenable.n1)={vdd} v(xdut.xloop.xenable.d)=0 v(xdut.xloop.enh)={vdd} v(xdut.xloop.det)=0

* From the operating point, so the self-biased core starts where it settles
.control
tran 1u 200u
meas tran iq_a avg i(vsup) from=100u to=200u
let iq_ua = -1e6*iq_a
meas tran vout_v avg v(vout) from=100u to=200u
meas tran vout_op_v find v(vout) at=0
print iq_ua
.endc
.end
