LDO loop gain and phase by a break between VOUT and VSNS
.include "../../spice/ldo.spice"
.include "../board.spice"
.param iload=1m esr=0.05

Vsup vsup 0 {vdd}
xboard vsup vin vout board esr={esr}
xdut vin vout vsns 0 vin vin 0 0 0 0 ldo_loop
Rload vout 0 {1.8/max(iload, 1e-9)}

* Newton needs a start near regulation; the start-up itself is judged by the startup bench
.nodeset v(vout)=1.8 v(xdut.vfb)=1.06 v(xdut.kick)=0 v(xdut.xcore.xbgea.tail)=0 v(xdut.ena)={vdd} v(xdut.enb)=0 v(xdut.xenable.x)=0 v(xdut.xenable.n1)={vdd} v(xdut.xenable.d)=0 v(xdut.enh)={vdd} v(xdut.det)=0

* Loop break, as in the loop bench
Vbreak vsns vout dc 0 ac 1

.control
op
let vout_op_v = v(vout)
print vout_op_v

* A fresh start for the .ac operating point, as in the loop bench
reset
ac dec 20 1 100meg
let loop_gain = -v(vout)/v(vsns)
let loop_db = db(loop_gain)
let loop_deg = 180/pi*cph(loop_gain)
meas ac crossover_hz when loop_db=0 fall=1
meas ac phase_deg find loop_deg at=crossover_hz
meas ac dc_gain_db find loop_db at=1
let pm_deg = 180 + phase_deg
print pm_deg

set wr_singlescale
set wr_vecnames
wrdata curve_loop.txt loop_db loop_deg
.endc
.end
