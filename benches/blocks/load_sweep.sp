LDO DC load sweep: EA output, gate and follower current
.include "../../spice/ldo.spice"
.include "../board.spice"
.param iload=1m

Vsup vsup 0 {vdd}
xboard vsup vin vout board esr=0.05
xdut vin vout 0 vin vin 0 0 0 0 ldo
Rload vout 0 {1.8/max(iload, 1e-9)}

* Newton needs a start near regulation
.nodeset v(vout)=1.8 v(xdut.xloop.vfb)=1.06 v(xdut.xloop.kick)=0 v(xdut.xloop.xcore.xbgea.tail)=0 v(xdut.xloop.ena)={vdd} v(xdut.xloop.enb)=0 v(xdut.xloop.xenable.x)=0 v(xdut.xloop.xenable.n1)={vdd} v(xdut.xloop.xenable.d)=0 v(xdut.xloop.enh)={vdd} v(xdut.xloop.det)=0

.control
op
let eaout_v = v(xdut.xloop.xcore.eaout)
let gate_v = v(xdut.xloop.gate)
* The extraction numbers its devices, so MF is found by its nets in this run's netlist and its own ids read
set mf = ( `python3 $ROOT/benches/blocks/find_device.py cells.spice ldo_core sg13_hv_nmos VIN EAOUT GATE` )
let follower_na = 1e9*$mf[2]*@n.xdut.xloop.xcore.{$mf[1]}.nsg13_hv_nmos[ids]
let vout_v = v(vout)
print vout_v eaout_v gate_v follower_na
.endc
.end
