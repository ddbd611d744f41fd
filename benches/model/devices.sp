Model fit: DC curves of the pass device, the buffer and the sense path

* VIN held without the board, so that each curve is the device's own
vin vin 0 {vdd}
ven en 0 {vdd}
venb enb 0 0
vkick kick 0 0
vfb vfb 0 1.04
vsns vsns 0 1.75

xcore vin 0 vfb vsns gate isns pb kick enb en det ldo_core
xpass vin vout gate isns en 0 pb enb det ldo_pass

* EAOUT is no port of the core, so its net is held from here by name
veo xcore.eaout 0 {vdd}
vg gate 0 1
vout vout 0 1.8
iisns vin isns 0

.control
set wr_singlescale
set wr_vecnames
save all @n.xpass.xmp.nsg13_hv_pmos[ids] @n.xpass.xms.nsg13_hv_pmos[ids]
op
set vtop = "$&v(vin)"

* pass device and sense copy against VSG, at six VSD
foreach vsd 0.1 0.2 0.4 0.7 1.0 1.5
  let vdrain = $vtop - $vsd
  alter vout dc = $&vdrain
  dc vg 0 $vtop 0.01
  let vsg = $vtop - v(gate)
  let imp = @n.xpass.xmp.nsg13_hv_pmos[ids]
  let isense = @n.xpass.xms.nsg13_hv_pmos[ids]
  wrdata pass_$vsd vsg imp isense
end
alter vout dc = 1.8

* gate pull-up of the diode MD with every sink off (ENB high) and EAOUT at 0
alter venb dc = $vtop
alter veo dc = 0
dc vg 0 $vtop 0.01
let vsg = $vtop - v(gate)
let ipull = i(vg)
wrdata diode vsg ipull

* follower MF at three gate levels, sinks off
foreach level 0.5 1.0 1.5
  alter vg dc = $level
  dc veo 0 $vtop 0.01
  let ifollow = i(vg)
  wrdata follower_$level ifollow
end

* buffer sink against EAOUT with the gate high, where the follower is off
alter venb dc = 0
let vhigh = $vtop - 0.5
alter vg dc = $&vhigh
dc veo $vtop 0 -0.005
let isink = -i(vg)
let isink_out = -i(vout)
wrdata sink isink isink_out

* load-tracking sink and current limit against the sense current, EAOUT at VIN
alter veo dc = $vtop
dc iisns 0 60u 0.5u
let itrack = -i(vg)
wrdata track itrack
.endc
.end
