startup_kick: kick current of ldo_startup in its four states

* State: core current in the PB diode, VFB, EN, and the ramps that find the release points
.param icore=0 vfb=0 en=1 iramp=0 vramp_fb=0

Vsup SUP 0 {vdd}
Rsup SUP VIN 0.5
Vblock VIN VBLOCK 0

* EN rises at 10 us, so every state starts from shutdown as it does on the chip
Ven EN_SRC 0 PULSE(0 {en*vdd} 10u 1u 1u 1 2)
Ren EN_SRC EN 1k
Venable VIN VENABLE 0
xenable VENABLE 0 EN ENB ENA ENH ldo_enable

Vvfb VFB_SRC 0 PWL(0 {vfb} 100u {vfb} 2.1m {vfb + vramp_fb})
Rvfb VFB_SRC VFB 400k

* PB diode of the Brokaw mirror, the size drawn in ldo_bgea (four times the sense device)
XPB PB PB VIN VIN sg13_hv_pmos w=64u l=1u ng=8 m=1
Icore PB 0 PWL(0 {icore} 100u {icore} 2.1m {icore + iramp})

* NB diode stand-in, 0.25 uA bias leg size
Vkick KICK NB 0
XNB NB NB 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1

xdut VBLOCK 0 PB VFB KICK ENB ldo_startup

.control
* An operating point with EN high can land on the unstable middle of the
* release latch, so each state is read at the end of a transient from shutdown.
tran 0.2u 200u
meas tran ikick avg i(vkick) from=150u to=200u
let kick = ikick * 1e6
echo "ikick_ua = $&kick"
meas tran iblock avg i(vblock) from=150u to=200u
let block = iblock * 1e6
echo "istartup_kick_ua = $&block"

alterparam vfb=1.0
reset
tran 0.2u 200u
meas tran ikick avg i(vkick) from=150u to=200u
let kick = abs(ikick) * 1e6
echo "ikick_vfb_ua = $&kick"

alterparam vfb=0
alterparam icore=1u
reset
tran 0.2u 200u
meas tran ikick avg i(vkick) from=150u to=200u
let kick = abs(ikick) * 1e6
echo "ikick_on_ua = $&kick"

alterparam vfb=1.07
reset
tran 0.2u 200u
meas tran iblock avg i(vblock) from=150u to=200u
let block = iblock * 1e6
echo "istartup_ua = $&block"
meas tran ienable avg i(venable) from=150u to=200u
let enable = abs(ienable) * 1e6
echo "ienable_ua = $&enable"

alterparam icore=0
alterparam vfb=0
alterparam en=0
reset
tran 0.2u 200u
meas tran ikick avg i(vkick) from=150u to=200u
let kick = abs(ikick) * 1e6
echo "ikick_off_ua = $&kick"
meas tran iblock avg i(vblock) from=150u to=200u
let block = abs(iblock) * 1e6
echo "istartup_off_ua = $&block"
meas tran ienable avg i(venable) from=150u to=200u
let enable = abs(ienable) * 1e6
echo "ienable_off_ua = $&enable"

* Release points: VFB from 0.5 to 1.1 V with the core off, then the core
* current from 0 to 1 uA with VFB at 0, each over 2 ms
alterparam en=1
alterparam vfb=0.5
alterparam vramp_fb=0.6
reset
tran 1u 2.1m 0 0.5u
meas tran kick_start find i(vkick) at=90u
let kick_half = kick_start / 2
meas tran vfb_half find v(vfb) when i(vkick)=kick_half fall=1
echo "vfb_release_v = $&vfb_half"

alterparam vfb=0
alterparam vramp_fb=0
alterparam iramp=1u
reset
tran 1u 2.1m 0 0.5u
meas tran kick_start find i(vkick) at=90u
let kick_half = kick_start / 2
meas tran t_half when i(vkick)=kick_half fall=1
let core_share = (t_half - 100u) / 2m
echo "pb_release_share = $&core_share"
.endc

.end
