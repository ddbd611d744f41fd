LDO release from 20 mA to an open output, 1 us edges
.include "../spice/ldo.spice"
.include "board.spice"

Vsup vsup 0 {vdd}
xboard vsup vin vout board esr=0.05
xdut vin vout 0 vin vin 0 0 0 0 ldo

* The load is a current source and nothing else, so the output is open before 20 us and after 121 us.
* The transient starts from the no-load operating point and loads VOUT itself: an operating point with
* 20 mA drawn by a current source fell back to a transient at ff_hot and on mismatch samples at tt.
Iload vout 0 dc 0 pwl(0 0 20u 0 21u 20m 120u 20m 121u 0)

* Newton needs a start near regulation; the start-up itself is judged by the startup bench
.nodeset v(vout)=1.8 v(xdut.xloop.vfb)=1.06 v(xdut.xloop.kick)=0 v(xdut.xloop.xcore.xbgea.tail)=0 v(xdut.xloop.ena)={vdd} v(xdut.xloop.enb)=0 v(xdut.xloop.xenable.x)=0 v(xdut.xloop.xenable.n1)={vdd} v(xdut.xloop.xenable.d)=0 v(xdut.xloop.enh)={vdd} v(xdut.xloop.det)=0

* The error is read 300 us after the release, against the no-load operating point
.control
op
let settled = v(vout)
set settled_v = "$&settled"
echo "vout_op_v = $settled_v"
reset
tran 20n 430u
meas tran vout_start_v find v(vout) at=0
meas tran vout_load_v avg v(vout) from=110u to=120u
meas tran vout_peak_v max v(vout) from=120u to=430u
meas tran after_v find v(vout) at=421u
let error_pct = 100*abs(after_v - $settled_v)/$settled_v
print vout_start_v vout_load_v vout_peak_v error_pct
.endc
.end
