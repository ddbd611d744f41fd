Model fit: supply current of each block at no load

* the blocks of ldo_loop, each on a meter of its own
vsup vsup 0 {vdd}
rsup vsup vin 0.5
vmenable vin vin_enable 0
vmstart vin vin_start 0
vmcore vin vin_core 0
vmpass vin vin_pass 0

xenable vin_enable 0 vin enb ena enh ldo_enable
xstartup vin_start 0 pb vfb kick enb ldo_startup
xcore vin_core 0 vfb vout gate isns pb kick enb ena det ldo_core
xpass vin_pass vout gate isns enh 0 pb enb det ldo_pass
xdivider vout vfb 0 vin 0 0 0 0 ldo_divider
cout vout 0 1u

.nodeset v(vout)=1.8 v(vfb)=1.06 v(kick)=0 v(xcore.xbgea.tail)=0 v(ena)={vdd} v(enb)=0 v(xenable.x)=0 v(xenable.n1)={vdd} v(xenable.d)=0 v(enh)={vdd} v(det)=0

.control
save all @n.xpass.xmp.nsg13_hv_pmos[ids]
foreach supply 2.5 3.3
alter vsup dc = $supply
foreach celsius -40 27 85
  option temp=$celsius
  op
  let core = i(vmcore)
  let start = i(vmstart)
  let enable = i(vmenable)
  let pass = i(vmpass) - @n.xpass.xmp.nsg13_hv_pmos[ids]
  let vout = v(vout)
  echo "block_current $celsius $&v(vin) $&core $&start $&enable $&pass $&vout"
end
end
.endc
.end
