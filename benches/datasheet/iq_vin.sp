LDO no-load current over VIN, 2.0 to 3.6 V
.include "../../spice/ldo.spice"
.include "../board.spice"
.param vsupply=2.5 ena_start=2.5

Vsup vsup 0 {vsupply}
xboard vsup vin vout board esr=0.05
xdut vin vout 0 vin vin 0 0 0 0 ldo
.save v(vout) i(vsup)

* Newton needs a start near regulation; the start-up itself is judged by the startup bench
.nodeset v(vout)=1.8 v(xdut.xloop.vfb)=1.06 v(xdut.xloop.kick)=0 v(xdut.xloop.xcore.xbgea.tail)=0 v(xdut.xloop.ena)={ena_start} v(xdut.xloop.enb)=0 v(xdut.xloop.xenable.x)=0 v(xdut.xloop.xenable.n1)={ena_start} v(xdut.xloop.xenable.d)=0 v(xdut.xloop.enh)={ena_start} v(xdut.xloop.det)=0

* Each supply gets its own operating point and a transient from it, as in the iq bench, because
* the self-biased core must start where it settles. Index 2 of the list is 2.5 V.
* ENA starts at 2.5 V as in the other benches. Started at VIN, Newton failed at tt, 85 C and 3.0 V
* and the transient fallback left VOUT at 0.46 V, so that start is kept for a point whose VOUT is off.
.control
set supplies = ( )
set currents = ( )
foreach supply 2.0 2.25 2.5 2.75 3.0 3.3 3.6
  alterparam vsupply = $supply
  alterparam ena_start = 2.5
  reset
  tran 1u 200u
  meas tran start_v find v(vout) at=0
  if ((start_v lt 1.7) or (start_v gt 1.9))
    echo "note: VIN $supply V fell back to a transient operating point, started again with ENA at VIN"
    alterparam ena_start = $supply
    reset
    tran 1u 200u
  end
  meas tran vout_op_v find v(vout) at=0
  meas tran iq_a avg i(vsup) from=100u to=200u
  let iq = -1e6*iq_a
  echo "iq_ua = $&iq"
  set supplies = ( $supplies $supply )
  set currents = ( $currents "$&iq" )
end

setplot new
compose vin_v values $supplies
compose iq_ua values $currents
let iq_2v5_ua = iq_ua[2]
print iq_2v5_ua
set wr_singlescale
set wr_vecnames
wrdata curve_iq_vin.txt iq_ua
.endc
.end
