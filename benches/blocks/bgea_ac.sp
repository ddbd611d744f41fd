bgea_ac: EA response from VSNS to EAOUT with VFB = 0.594 VSNS

vsup vsup 0 {vdd}
rsup vsup vin 0.5
ven en 0 {vdd}
venb enb 0 0

* VFB follows 0.594 of VSNS in AC, and both DC levels come from the balance
vfb vfb 0 1.04 ac 0.594
vsns vsns 0 1.75 ac 1

* buffer input stand-in, and a 5 Mohm load that helps the balance sweep and is lifted for AC
cload eaout 0 50f
rload eaout pb 5meg
iout 0 eaout dc 0 ac 0

xdut vin 0 vfb vsns eaout pb nb kick enb en 0 ldo_bgea

.control
* Figures pass between analyses as variables, because each analysis starts a new plot.
dc vfb 0.9 1.2 100u
meas dc vb find v(vfb) when v(eaout)=v(pb) cross=last
let vb_v = vb
let vs = vb/0.594
print vb_v
alter vfb dc = $&vb
alter vsns dc = $&vs
alter rload 1e12
op
let eaout_v = v(eaout)
let pb_v = v(pb)
print eaout_v pb_v

* gm path alone: A_EA and p_EA
alter vsns ac = 0
ac dec 40 1 100meg
let hgm = db(v(eaout)/0.594)
meas ac ea_gain_db find hgm at=1
let h3 = ea_gain_db - 3
meas ac p_ea_hz when hgm=h3 fall=1
set gain = "$&ea_gain_db"
set pea = "$&p_ea_hz"

* output resistance, so that gm_EA = A_EA / Rout
alter vfb ac = 0
alter iout ac = 1
ac lin 1 1 1
let rout_mohm = mag(v(eaout))/1e6
let gm_ea_us = 10^($gain/20)/rout_mohm
print rout_mohm gm_ea_us

* whole path from VSNS: the zero and the phase climb above it
alter iout ac = 0
alter vfb ac = 0.594
alter vsns ac = 1
ac dec 40 1 100meg
let h = v(eaout)
let hdb = db(h)
let ph = 180/pi*cph(h)
meas ac ph_lf_deg find ph at=1
let dph = deriv(ph)
meas ac f_min_hz when dph=0 cross=1 from=$pea
meas ac ph_min_deg find ph at=$&f_min_hz
let f_top = 20*f_min_hz
meas ac ph_top_deg max ph from=$&f_min_hz to=$&f_top
let z_hz = f_min_hz^2/$pea
let r = z_hz/$pea
let phi = -ph_min_deg*pi/180
let r_phase = (tan(phi) + 1/cos(phi))^2
let climb_deg = ph_top_deg - ph_min_deg
let pm_pair_deg = 90 + ph_min_deg
print z_hz r r_phase climb_deg pm_pair_deg
meas ac x_db max hdb from=$&z_hz to=1meg

* cascode node pole: EAOUT held at AC ground, X driven from VSNS through Cc
alter vfb ac = 0
alter cload 1
ac dec 40 1k 100meg
let hx = mag(v(xdut.x))
meas ac hx_hf find hx at=100meg
let hx_c = 0.7071*hx_hf
meas ac f_casc_hz when hx=hx_c rise=1
.endc
.end
