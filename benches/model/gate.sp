Model fit: capacitance at the pass gate, and the pole of the buffer's sink mirror

vin vin 0 {vdd}
ven en 0 {vdd}
venb enb 0 0
vkick kick 0 0
vfb vfb 0 1.04
vsns vsns 0 1.76

xcore vin 0 vfb vsns gate isns pb kick enb en det ldo_core
xpass vin vout gate isns en 0 pb enb det ldo_pass

veo xcore.eaout 0 {vdd} ac 0
vg gate 0 1 ac 0
vout vout 0 1.8

.control
set wr_singlescale
set wr_vecnames
op
set vtop = "$&v(vin)"

* gate capacitance from the admittance at 100 kHz, the gate held at each level
alter vg ac = 1
foreach level 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.7 1.8 1.9 2.0 2.1 2.2 2.3 2.4 2.5 2.6 2.7 2.8 2.9 3.0 3.1 3.2 3.3
  alter vg dc = $level
  ac lin 1 100k 100k
  let cgate = -imag(i(vg)) / (2 * pi * 1e5)
  echo "gate_cap $level $&cgate"
end

* sink current from EAOUT into the gate node against frequency, at two depths of EAOUT below VIN
alter vg ac = 0
alter veo ac = 1
let vhigh = $vtop - 0.5
alter vg dc = $&vhigh
foreach depth 0.6 0.9
  let level = $vtop - $depth
  alter veo dc = $&level
  op
  let isink = -i(vg)
  echo "mirror_point $depth $&isink"
  ac dec 20 1k 1g
  let re_sink = real(i(vg))
  let im_sink = imag(i(vg))
  wrdata mirror_$depth re_sink im_sink
end
.endc
.end
