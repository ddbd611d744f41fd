Model fit: divider and feed-forward capacitor, VFB loaded by the core

vin vin 0 {vdd}
ven en 0 {vdd}
venb enb 0 0
vkick kick 0 0
vsns vsns 0 1.8 ac 1

xcore vin 0 vfb vsns gate isns pb kick enb en det ldo_core
xdivider vsns vfb 0 trim4 trim3 trim2 trim1 trim0 ldo_divider

* mid-code, TRIM4 high
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* the core held where it regulates
cgate gate 0 5p
isense vin isns 0.05u
veo xcore.eaout 0 1.9

.control
set wr_singlescale
set wr_vecnames
op
let ratio = v(vfb) / v(vsns)
let current = -i(vsns)
echo "divider_ratio = $&ratio"
echo "divider_current = $&current"

ac dec 20 1 100meg
let re_div = real(v(vfb))
let im_div = imag(v(vfb))
wrdata divider re_div im_div
.endc
.end
