LDO pass current against string current with the loop driven high, no load
.include "../spice/ldo.spice"

* VSNS 2% high drives the EA to its top, so GATE sits as high as the buffer can lift it.
* VOUT is held at 1.8 V, and MP must then pass less than the string draws.
Vsup vsup 0 {vdd}
Rsup vsup vin 0.5
xdut vin vout vsns 0 vin vin 0 0 0 0 ldo_loop
Vout vout 0 dc 1.8
Vsense vsns 0 dc 1.836

* Newton needs a start near regulation; the start-up itself is judged by the startup bench
.nodeset v(xdut.vfb)=1.09 v(xdut.kick)=0 v(xdut.xcore.xbgea.tail)=0 v(xdut.ena)={vdd} v(xdut.enb)=0 v(xdut.xenable.x)=0 v(xdut.xenable.n1)={vdd} v(xdut.xenable.d)=0 v(xdut.enh)={vdd} v(xdut.det)=0

.control
op
let string_ua = -1e6*i(vsense)
let pass_ua = 1e6*i(vout)
let string_margin_ua = string_ua - pass_ua
print string_ua pass_ua string_margin_ua
.endc
.end
