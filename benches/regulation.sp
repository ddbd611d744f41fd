LDO untrimmed output at mid-code
.include "../spice/ldo.spice"
.include "board.spice"
.param iload=1m esr=0.05

Vsup vsup 0 {vdd}
xboard vsup vin vout board esr={esr}
* EN high, code 16 (TRIM4 high)
xdut vin vout 0 vin vin 0 0 0 0 ldo
Iload vout 0 {iload}

.control
op
let error_pct = 100*abs(v(vout)/1.8 - 1)
print v(vout) error_pct
.endc
.end
