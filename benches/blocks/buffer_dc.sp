* ldo_buffer and ldo_pass, operating point and gate impedance per load

.param vdd=2.5

* supply through the pin resistance; meters for the buffer and pass currents
vin VDD 0 {vdd}
rin VDD VIN 0.5
vmb VIN VINB 0
vmp VIN VINP 0

xbuf VINB 0 EAOUT GATE ISNSB NB ENB ldo_buffer
xpass VINP VOUTP GATE ISNSP EN 0 pbr ENB DETP ldo_pass

* Sense loop break. The inductor closes ISNS at DC and opens it in .ac, and the sense drain
* returns its current into vret. Altered to 1 nH and 1 aF to close the loop for the gate pole.
lbrk ISNSP ISNSB 1e9
cbrk ISNSP NRET 1
vret NRET 0 0
iinj 0 ISNSB dc 0 ac 0
igate 0 GATE dc 0 ac 0

* NB line as in ldo_bgea: 0.25 uA into an NMOS diode
inb VIN NB 0.25u
xnb NB NB 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
ven EN 0 {vdd}
venb ENB 0 0
veo EAOUT 0 1.8

* Copy of the Brokaw mirror output XMP2, its drain at EAOUT. The branch current is ln(8) VT
* across a copy of R1, as in the cell, so the copy runs where the cell does at this corner.
ebr r1top 0 value = {log(8)*1.380649e-23*(temper + 273.15)/1.602176634e-19}
vbr r1top r1a 0
xr1 r1a 0 0 rppd w=0.5e-6 l=104e-6 m=1 b=0
fbr pbr 0 vbr 1
xmp1r pbr pbr VIN VIN sg13_hv_pmos w=64u l=1u ng=8 m=1
xmp2r mirror_d pbr VIN VIN sg13_hv_pmos w=64u l=1u ng=8 m=1
vmir mirror_d EAOUT 0

* output held at 1.8 V, load and string
vmo VOUTP VOUT 0
rho VOUT VH 0.1
vho VH 0 1.8
iload VOUT 0 0
xstr VOUT 0 0 rhigh w=0.5u l=540u m=1 b=0

.control
set noaskquit

* Sweeps start at VIN and run down. A first point with EAOUT above VIN (or at 0, in the
* current limit) fails to converge cold and falls back to a transient op.
op
set vtop_s = "$&v(VDD)"

foreach load 0 10e-6 100e-6 1e-3 20e-3
  alter iload dc = $load
  alter lbrk = 1e9
  alter cbrk = 1

  * EAOUT where the hold source carries no current
  dc veo $vtop_s 0 -0.001
  let ihold = i(vho)
  meas dc eo when ihold=0 cross=1
  let gain_curve = deriv(v(GATE))
  meas dc gg find gain_curve at=$&eo
  set eo_s = "$&eo"
  set gg_s = "$&gg"
  alter veo dc = $eo_s

  op
  let iload_ma = $load * 1e3
  echo "iload_ma = $&iload_ma"
  echo "eaout_v = $eo_s"
  echo "gate_v = $&v(GATE)"
  let vsg = v(VIN) - v(GATE)
  echo "vsg_mp_v = $&vsg"
  echo "gate_gain = $gg_s"
  let imp = i(vmo) * 1e3
  echo "mp_ma = $&imp"
  let isns = i(lbrk) * 1e6
  echo "isns_ua = $&isns"
  let margin = @n.xmp2r.nsg13_hv_pmos[vds] - @n.xmp2r.nsg13_hv_pmos[vdss]
  echo "mirror_margin_v = $&margin"
  let ifol = @n.xbuf.xmf.nsg13_hv_nmos[ids] * 1e9
  echo "follower_na = $&ifol"
  let ibuf = (i(vmb) + i(lbrk) - i(veo)) * 1e6
  echo "ibuf_ua = $&ibuf"
  if $load = 0
    echo "ibuf_noload_ua = $&ibuf"
  end
  let gm_mp = @n.xpass.xmp.nsg13_hv_pmos[gm]
  let gm_mp_ms = gm_mp * 1e3
  * crossover estimate with beta 0.59, EA gain 100 and 1 uF
  let fcross = 59 * $gg_s * gm_mp / (2 * pi * 1e-6)
  set fcross_s = "$&fcross"
  echo "gm_mp_ms = $&gm_mp_ms"

  * gate resistance with the sense loop open
  alter @igate[acmag] = 1
  alter @iinj[acmag] = 0
  ac dec 10 1 1e9
  let zg = mag(v(GATE))
  meas ac rgate find zg at=1
  echo "r_gate_ohm = $&rgate"

  * sense loop gain, positive when regenerative
  alter @igate[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 10 1 1e9
  let tret = real(i(vret))
  meas ac tsense find tret at=1
  echo "sense_loop_gain = $&tsense"

  * gate pole with the loop closed
  alter lbrk = 1e-9
  alter cbrk = 1e-18
  alter @igate[acmag] = 1
  alter @iinj[acmag] = 0
  ac dec 20 1 1e9
  let zc = mag(v(GATE))
  meas ac rclosed find zc at=1
  let zpole = rclosed / sqrt(2)
  meas ac fpole when zc=zpole cross=1
  echo "r_gate_closed_ohm = $&rclosed"
  echo "gate_pole_hz = $&fpole"
  let cgate = 1e12 / (2 * pi * fpole * rclosed)
  echo "c_gate_pf = $&cgate"
  echo "crossover_est_hz = $fcross_s"
  let ratio = fpole / $fcross_s
  echo "pole_ratio = $&ratio"
  alter @igate[acmag] = 0
end

* gate as high as the buffer lifts it (EAOUT at VIN less 0.1 V), no load
alter iload dc = 0
op
let vtop = v(VDD) - 0.1
alter veo dc = $&vtop
op
let imp = i(vmo) * 1e6
echo "mp_top_ua = $&imp"
let vsg = v(VIN) - v(GATE)
echo "vsg_top_v = $&vsg"

* current limit, EAOUT at 0 with VOUT at 1.8 V and shorted
alter veo dc = 0
op
let ilim = i(vmo) * 1e3
echo "ilimit_ma = $&ilim"
let isns = i(lbrk) * 1e6
echo "isns_limit_ua = $&isns"
alter vho dc = 0
op
let ilim = i(vmo) * 1e3
echo "ishort_ma = $&ilim"
let isns = i(lbrk) * 1e6
echo "isns_short_ua = $&isns"

* EAOUT against VIN at 20 mA
alter vho dc = 1.8
alter iload dc = 20e-3
alter vin dc = 2.5
dc veo 2.5 0 -0.001
let ihold = i(vho)
meas dc eo_low when ihold=0 cross=1
set eo_low_s = "$&eo_low"
alter vin dc = 3.3
dc veo 3.3 0 -0.001
let ihold = i(vho)
meas dc eo_high when ihold=0 cross=1
let slope = (eo_high - $eo_low_s) / 0.8
echo "eaout_at_2v5_v = $eo_low_s"
echo "eaout_at_3v3_v = $&eo_high"
echo "deaout_dvin = $&slope"
.endc

.end
