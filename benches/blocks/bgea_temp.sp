bgea_temp: base voltage at balance, branch currents, Q1 unit and block current

* supply through 0.5 ohm, enabled
vsup vsup 0 {vdd}
rsup vsup vin 0.5
ven en 0 {vdd}
venb enb 0 0

* VFB is swept, VSNS sits near 1.75 V
vfb vfb 0 1.04
vsns vsns 0 1.75

* buffer input stand-in, and a light load from EAOUT to PB that carries no current
* at balance, so it leaves VB where it is and only tames the sweep
cload eaout 0 50f
rload eaout pb 5meg

xdut vin 0 vfb vsns eaout pb nb kick enb en 0 ldo_bgea

* single-unit copies of Q1 and Q2, set to the VBE and VCE of the DUT at balance
vbq1 bq1 0 0.5
vcq1 cq1 0 0.5
xq1 cq1 bq1 0 0 npn13G2 Nx=1
vbq2 bq2 0 0.5
vcq2 cq2 0 0.5
xq2 cq2 bq2 0 0 npn13G2 Nx=1

.control
dc vfb 0.9 1.2 100u
meas dc vb find v(vfb) when v(eaout)=v(pb) cross=last

let vb_v = vb
print vb_v

* operating point at balance
alter vfb dc = $&vb
op
let vbe_q1_v = v(vfb) - v(xdut.e1)
let vce_q1_v = v(xdut.x) - v(xdut.e1)
let vbe_q2_v = v(vfb) - v(xdut.ve)
let vce_q2_v = v(xdut.y) - v(xdut.ve)
let vnc_v = v(xdut.nc)
let iq_ua = -i(vsup)*1e6
let ibase_na = -i(vfb)*1e9
let vbq1 = vbe_q1_v
let vcq1 = vce_q1_v
let vbq2 = vbe_q2_v
let vcq2 = vce_q2_v
print vbe_q1_v vce_q1_v vbe_q2_v vce_q2_v vnc_v ibase_na iq_ua

* unit currents from the copies, with a finer abstol for base currents of tens of pA
option abstol=1e-16
alter vbq1 dc = $&vbq1
alter vcq1 dc = $&vcq1
alter vbq2 dc = $&vbq2
alter vcq2 dc = $&vcq2
op
let ic_q1_na = -i(vcq1)*1e9
let beta_q1 = i(vcq1)/i(vbq1)
let i1_ua = 32*ic_q1_na/1000
let i2_ua = -4*i(vcq2)*1e6
let beta_q2 = i(vcq2)/i(vbq2)

print i1_ua i2_ua ic_q1_na beta_q1 beta_q2
.endc
.end
