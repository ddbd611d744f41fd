LDO EN steps at 3.3 V, from VOUT of 0 and of 1.8 V
.include "../spice/ldo.spice"
.include "board.spice"

* Two macros in one run: a cold one enabled at 20 us, and a running one disabled for 200 us
Vsup vsup 0 dc 3.3
xcold_board vsup vin_cold vout_cold board esr=0.05
xwarm_board vsup vin_warm vout_warm board esr=0.05
Ven_cold en_cold 0 dc 3.3 pwl(0 0 20u 0 21u 3.3)
Ven_warm en_warm 0 dc 3.3 pwl(0 3.3 20u 3.3 21u 0 220u 0 221u 3.3)
xcold vin_cold vout_cold 0 en_cold vin_cold 0 0 0 0 ldo
xwarm vin_warm vout_warm 0 en_warm vin_warm 0 0 0 0 ldo

* Newton needs a start near regulation; the start-up itself is judged by the startup bench
.nodeset v(xcold.xloop.xenable.x)=3.3 v(xcold.xloop.xenable.n1)=0 v(xcold.xloop.enb)=3.3 v(xcold.xloop.ena)=0 v(xcold.xloop.xenable.d)=3.3 v(xcold.xloop.enh)=0 v(vout_warm)=1.8 v(xwarm.xloop.vfb)=1.06 v(xwarm.xloop.kick)=0 v(xwarm.xloop.xcore.xbgea.tail)=0 v(xwarm.xloop.ena)=3.3 v(xwarm.xloop.enb)=0 v(xwarm.xloop.xenable.x)=0 v(xwarm.xloop.xenable.n1)=3.3 v(xwarm.xloop.xenable.d)=0 v(xwarm.xloop.enh)=3.3 v(xwarm.xloop.det)=0

.control
tran 100n 500u
meas tran vout_op_v find v(vout_warm) at=0
meas tran cold_peak_v max v(vout_cold)
meas tran warm_peak_v max v(vout_warm) from=200u to=500u
echo "vout_peak_v = $&cold_peak_v"
echo "vout_peak_v = $&warm_peak_v"

* Largest collector-emitter voltage of the Brokaw pair
let vce_q1_cold = v(xcold.xloop.xcore.xbgea.x) - v(xcold.xloop.xcore.xbgea.e1)
let vce_q2_cold = v(xcold.xloop.xcore.xbgea.y) - v(xcold.xloop.xcore.xbgea.ve)
meas tran vce_q1_cold_v max vce_q1_cold
meas tran vce_q2_cold_v max vce_q2_cold
echo "vce_max_v = $&vce_q1_cold_v"
echo "vce_max_v = $&vce_q2_cold_v"
let vce_q1_warm = v(xwarm.xloop.xcore.xbgea.x) - v(xwarm.xloop.xcore.xbgea.e1)
let vce_q2_warm = v(xwarm.xloop.xcore.xbgea.y) - v(xwarm.xloop.xcore.xbgea.ve)
meas tran vce_q1_warm_v max vce_q1_warm
meas tran vce_q2_warm_v max vce_q2_warm
echo "vce_max_v = $&vce_q1_warm_v"
echo "vce_max_v = $&vce_q2_warm_v"
.endc
.end
