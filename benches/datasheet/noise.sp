LDO output noise, 10 Hz to 100 kHz
.include "../../spice/ldo.spice"
.include "../board.spice"
.param iload=1m esr=0.05

* .noise needs an AC value on its input source
Vsup vsup 0 dc {vdd} ac 1
xboard vsup vin vout board esr={esr}
* EN high, code 16 (TRIM4 high)
xdut vin vout 0 vin vin 0 0 0 0 ldo
Rload vout 0 {1.8/max(iload, 1e-9)}

* Newton needs a start near regulation; the start-up itself is judged by the startup bench
.nodeset v(vout)=1.8 v(xdut.xloop.vfb)=1.06 v(xdut.xloop.kick)=0 v(xdut.xloop.xcore.xbgea.tail)=0 v(xdut.xloop.ena)={vdd} v(xdut.xloop.enb)=0 v(xdut.xloop.xenable.x)=0 v(xdut.xloop.xenable.n1)={vdd} v(xdut.xloop.xenable.d)=0 v(xdut.xloop.enh)={vdd} v(xdut.xloop.det)=0

* The figures are an estimate from the small-signal .noise analysis around the operating point.
* The sparse solver is named here, because ngspice refuses .noise under KLU.
.option sparse

.control
op
let vout_op_v = v(vout)
print vout_op_v

* A fresh start for the noise operating point, as in the loop bench
reset
noise v(vout) vsup dec 20 10 100k

* onoise_total is already the root of the integral from 10 Hz to 100 kHz
let noise_uvrms = 1e6*noise2.onoise_total
print noise_uvrms

* At 20 points a decade from 10 Hz, 1 kHz is point 40 and 10 kHz is point 60
setplot noise1
let noise_nv_per_rthz = 1e9*onoise_spectrum
let nv_per_rthz_1khz = noise_nv_per_rthz[40]
let nv_per_rthz_10khz = noise_nv_per_rthz[60]
print nv_per_rthz_1khz nv_per_rthz_10khz

set wr_singlescale
set wr_vecnames
wrdata curve_noise.txt noise_nv_per_rthz
.endc
.end
