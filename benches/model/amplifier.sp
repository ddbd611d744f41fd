Model fit: Brokaw amplifier of the core, DC output current and AC responses

vin vin 0 {vdd}
ven en 0 {vdd}
venb enb 0 0
vkick kick 0 0
vfb vfb 0 1.04 ac 0
vsns vsns 0 1.76 ac 0

xcore vin 0 vfb vsns gate isns pb kick enb en det ldo_core

* pass gate as a plain capacitor and the sense current of a light load
cgate gate 0 5p
isense vin isns 0.05u

* EAOUT held through an inductor: a DC level that is open at every AC frequency
veo hold 0 {vdd - 0.6}
lhold hold xcore.eaout 1e9

.control
set wr_singlescale
set wr_vecnames
op
set vtop = "$&v(vin)"

* output current against VFB at five depths of EAOUT below VIN, the span the loop uses from no load to
* 20 mA; deeper, MCLAMP conducts from PB and doubled the fitted output conductance at ff_hot
foreach depth 0.3 0.5 0.7 0.9 1.1
  let level = $vtop - $depth
  alter veo dc = $&level
  dc vfb 0.98 1.12 0.001
  let iout = i(veo)
  wrdata ea_$depth iout
end

* the AC point sits near balance; the hold takes whatever DC current is left
let level = $vtop - 0.6
alter veo dc = $&level
alter vfb dc = 1.045
op
let ibase = i(vfb)
echo "base_current = $&ibase"

* VFB to EAOUT, VSNS still
alter vfb ac = 1
ac dec 20 1 100meg
let eaout = v(xcore.eaout)
let re_gm = real(eaout)
let im_gm = imag(eaout)
wrdata ac_gm re_gm im_gm

* VSNS to EAOUT through Cc, VFB still
alter vfb ac = 0
alter vsns ac = 1
ac dec 20 1 100meg
let eaout = v(xcore.eaout)
let re_cc = real(eaout)
let im_cc = imag(eaout)
wrdata ac_cc re_cc im_cc
.endc
.end
