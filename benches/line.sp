LDO line regulation at 20 mA
.include "../spice/ldo.spice"
.include "board.spice"

Vsup vsup 0 dc 2.5
xboard vsup vin vout board esr=0.05
xdut vin vout 0 vin vin 0 0 0 0 ldo
Iload vout 0 20m

.control
dc vsup 2.5 3.3 0.4
let dvout_mv = 1000*abs(v(vout)[2] - v(vout)[0])
print v(vout) dvout_mv
.endc
.end
