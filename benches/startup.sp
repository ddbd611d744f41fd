LDO start-up, VIN ramped from 0 in 100 us
.include "../spice/ldo.spice"
.include "board.spice"
.param iload=0 vramp=2.5 esr=0.05

Vsup vsup 0 dc {vramp} pwl(0 0 100u {vramp})
xboard vsup vin vout board esr={esr}
xdut vin vout 0 vin vin 0 0 0 0 ldo
* A resistor, so that the load does not pull VOUT below ground before the regulator runs
Rload vout 0 {1.8/max(iload, 1e-9)}

* Newton needs a start near regulation; the start-up itself is judged by the startup bench
.nodeset v(vout)=1.8 v(xdut.xloop.vfb)=1.06 v(xdut.xloop.kick)=0 v(xdut.xloop.xcore.xbgea.tail)=0 v(xdut.xloop.ena)={vramp} v(xdut.xloop.enb)=0 v(xdut.xloop.xenable.x)=0 v(xdut.xloop.xenable.n1)={vramp} v(xdut.xloop.xenable.d)=0 v(xdut.xloop.enh)={vramp} v(xdut.xloop.det)=0 v(xdut.xloop.xstartup.run)={vramp}

* The reference is the operating point of this deck at the final VIN and load
.control
op
let settled = v(vout)
set settled_v = "$&settled"
echo "vout_op_v = $settled_v"
reset
tran 50n 1m
meas tran vout_peak_v max v(vout)
let deviation = abs(v(vout) - $settled_v)
meas tran deviation_v max deviation from=300u to=1m
let settle_pct = 100*deviation_v/$settled_v
print settle_pct vout_peak_v

* VIN and VOUT against time for the datasheet
let vin_v = v(vin)
let vout_v = v(vout)
set wr_singlescale
set wr_vecnames
wrdata curve_startup.txt vin_v vout_v

* Largest collector-emitter voltage of the Brokaw pair
let vce_q1 = v(xdut.xloop.xcore.xbgea.x) - v(xdut.xloop.xcore.xbgea.e1)
let vce_q2 = v(xdut.xloop.xcore.xbgea.y) - v(xdut.xloop.xcore.xbgea.ve)
meas tran vce_q1_v max vce_q1
meas tran vce_q2_v max vce_q2
echo "vce_max_v = $&vce_q1_v"
echo "vce_max_v = $&vce_q2_v"
.endc
.end
