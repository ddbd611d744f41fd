core_gain: EA gain of the core from VFB to EAOUT, with the buffer on EAOUT

vsup vsup 0 {vdd}
rsup vsup vin 0.5
ven en 0 {vdd}
venb enb 0 0
vkick kick 0 0

* sense current of a 1 mA load, and the pass gate as a plain capacitor
isense vin isns 0.5u
cgate gate 0 5p

* VSNS follows VFB through the divider ratio. Cc adds nothing to the gain at 1 Hz.
vfb vfb 0 1.04 ac 1
evsns vsns 0 vfb 0 {1/0.594}

xdut vin 0 vfb vsns gate isns pb kick enb en 0 ldo_core

.control
dc vfb 0.95 1.15 100u
meas dc vb find v(vfb) when v(xdut.eaout)=v(pb) cross=last
alter vfb dc = $&vb
op
let eaout_v = v(xdut.eaout)
let pb_v = v(pb)
print eaout_v pb_v
ac dec 10 1 10
meas ac ea_gain_db find vdb(xdut.eaout) at=1
.endc
.end
