divider_codes: trim string ratio at codes 0, 16 and 31

* Trim bits, 1 = VIN level; start at code 16
.param b4=1 b3=0 b2=0 b1=0 b0=0

Vsns VSNS 0 1.8
VT4 TRIM4 0 {b4*vdd}
VT3 TRIM3 0 {b3*vdd}
VT2 TRIM2 0 {b2*vdd}
VT1 TRIM1 0 {b1*vdd}
VT0 TRIM0 0 {b0*vdd}

xdut VSNS VFB 0 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ldo_divider

.control
op
let gain = v(vsns) / v(vfb)
echo "gain_c16 = $&gain"
let istring = -i(vsns) * 1e6
echo "istring_ua = $&istring"

alterparam b4=0
reset
op
let gain = v(vsns) / v(vfb)
echo "gain_c0 = $&gain"
let istring = -i(vsns) * 1e6
echo "istring_c0_ua = $&istring"

alterparam b4=1
alterparam b3=1
alterparam b2=1
alterparam b1=1
alterparam b0=1
reset
op
let gain = v(vsns) / v(vfb)
echo "gain_c31 = $&gain"
let istring = -i(vsns) * 1e6
echo "istring_c31_ua = $&istring"

* With every switch on, T0 to ground is the five switches in series
let ron = v(xdut.t0) / (-i(vsns))
echo "ron_sum_ohm = $&ron"
let ron_share = v(xdut.t0) / v(vfb) * 100
echo "ron_share_pct = $&ron_share"
.endc

.end
