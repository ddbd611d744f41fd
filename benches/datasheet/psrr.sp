LDO supply rejection from VSUP to VOUT
.include "../../spice/ldo.spice"
.include "../board.spice"
.param iload=1m esr=0.05

Vsup vsup 0 dc {vdd} ac 1
xboard vsup vin vout board esr={esr}
* EN high, code 16 (TRIM4 high)
xdut vin vout 0 vin vin 0 0 0 0 ldo
Rload vout 0 {1.8/max(iload, 1e-9)}

* Newton needs a start near regulation; the start-up itself is judged by the startup bench
.nodeset v(vout)=1.8 v(xdut.xloop.vfb)=1.06 v(xdut.xloop.kick)=0 v(xdut.xloop.xcore.xbgea.tail)=0 v(xdut.xloop.ena)={vdd} v(xdut.xloop.enb)=0 v(xdut.xloop.xenable.x)=0 v(xdut.xloop.xenable.n1)={vdd} v(xdut.xloop.xenable.d)=0 v(xdut.xloop.enh)={vdd} v(xdut.xloop.det)=0

.control
op
let vout_op_v = v(vout)
print vout_op_v

* A fresh start for the .ac operating point, as in the loop bench
reset
ac dec 20 10 10meg
let psrr_db = -db(v(vout)/v(vsup))
meas ac psrr_100hz_db find psrr_db at=100
meas ac psrr_10khz_db find psrr_db at=10k
meas ac psrr_100khz_db find psrr_db at=100k

set wr_singlescale
set wr_vecnames
wrdata curve_psrr.txt psrr_db
.endc
.end
